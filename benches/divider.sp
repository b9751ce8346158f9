* ------------------------------------------------------------------------------
* divider.sp               tail currents of pc_divider in each mode
* ------------------------------------------------------------------------------

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_src 0     {vdd}
RDD    vdd_src vdd   1
VSS    vss   0       0
IREF   vdd   iref    1u
RREF   vdd   iref    50meg

* ---- mode sequence -------------------------------------------------------------
* Reset to 10 us, test pulses every 320 ns to 49.95 us, reset from 50 us to
* 70 us, then normal pulses every 5.12 us. Each pulse is 20 ns at half height.
VRST   rst   0       PWL(0 1  10u 1  10.0002u 0  50u 0  50.0002u 1  70u 1  70.0002u 0)
VTP    tpul  0       PULSE(0 1 10.32u 0.2n 0.2n 19.8n 320n)
VTW    twin  0       PWL(0 1  49.95u 1  49.9502u 0)
VNP    npul  0       PULSE(0 1 75.12u 0.2n 0.2n 19.8n 5.12u)
BPHI   phis  0       V = {vdd} * min(1, v(rst) + v(tpul) * v(twin) + v(npul))
BPHB   phbs  0       V = {vdd} - v(phis)
RPHI   phis  phi     1k
RPHB   phbs  phib    1k

* ---- device under test ---------------------------------------------------------
XBIAS  iref vcm vcasn vcasp vbp vtail vbn iout vdd vss                pc_bias
VIIN   iout  iin     0
XDIV   iin phi phib itail1 itail2 vdd vss                             pc_divider

* ---- servo tail nodes ----------------------------------------------------------
VT1    itail1 0      1.4
VT2    itail2 0      1.4

* ---- level shifter load estimate -----------------------------------------------
CPHI   phi   vss     10f
CPHB   phib  vss     10f

.control
set num_threads=1
option method=gear reltol=1e-4
save i(viin) i(vt1) i(vt2)
tran 0.1n 275u 0 20n

let it1 = -i(vt1)
let it2 = -i(vt2)
let iin = i(viin)

* ---- reset ---------------------------------------------------------------------
meas tran it1_reset_a  avg it1 from=8u to=10u
meas tran it2_reset_a  avg it2 from=8u to=10u

* ---- test mode, 64 periods ending at the last test pulse -----------------------
meas tran iin_test_a   avg iin from=29.2u to=49.68u
meas tran it1_test_a   avg it1 from=29.2u to=49.68u
meas tran it2_test_a   avg it2 from=29.2u to=49.68u
meas tran it1_test_max_a max it1 from=48.4u to=49.68u
meas tran it1_test_min_a min it1 from=48.4u to=49.68u
meas tran it2_test_max_a max it2 from=48.4u to=49.68u
meas tran it2_test_min_a min it2 from=48.4u to=49.68u

* ---- normal mode, 10 periods from 29 periods after release ---------------------
meas tran iin_normal_a avg iin from=223.6u to=274.8u
meas tran it1_normal_a avg it1 from=223.6u to=274.8u
meas tran it2_normal_a avg it2 from=223.6u to=274.8u
meas tran it1_normal_max_a max it1 from=264.56u to=274.8u
meas tran it1_normal_min_a min it1 from=264.56u to=274.8u
meas tran it2_normal_max_a max it2 from=264.56u to=274.8u
meas tran it2_normal_min_a min it2 from=264.56u to=274.8u

* ---- settling to within 10% after reset release --------------------------------
let thr_test = 1.1 * it1_test_a
let thr_normal = 1.1 * it1_normal_a
meas tran t_test_s   when it1=thr_test   fall=1 from=10u
meas tran t_normal_s when it1=thr_normal fall=1 from=70u

* ---- figures -------------------------------------------------------------------
let d_test = 20n / 320n
let d_normal = 20n / 5.12u
let e1t = 100 * (it1_test_a / (d_test * iin_test_a) - 1)
let e2t = 100 * (it2_test_a / (d_test * iin_test_a) - 1)
let e1n = 100 * (it1_normal_a / (d_normal * iin_normal_a) - 1)
let e2n = 100 * (it2_normal_a / (d_normal * iin_normal_a) - 1)
let error_test_pct = e1t
if abs(e2t) > abs(e1t)
  let error_test_pct = e2t
end
let error_normal_pct = e1n
if abs(e2n) > abs(e1n)
  let error_normal_pct = e2n
end
let r1t = max(it1_test_max_a - it1_test_a, it1_test_a - it1_test_min_a) / it1_test_a
let r2t = max(it2_test_max_a - it2_test_a, it2_test_a - it2_test_min_a) / it2_test_a
let r1n = max(it1_normal_max_a - it1_normal_a, it1_normal_a - it1_normal_min_a) / it1_normal_a
let r2n = max(it2_normal_max_a - it2_normal_a, it2_normal_a - it2_normal_min_a) / it2_normal_a
let ripple_test_pct = 100 * max(r1t, r2t)
let ripple_normal_pct = 100 * max(r1n, r2n)
let iin_ua = 1e6 * iin_normal_a
let itail1_reset_na = 1e9 * it1_reset_a
let itail2_reset_na = 1e9 * it2_reset_a
let itail1_test_na = 1e9 * it1_test_a
let itail2_test_na = 1e9 * it2_test_a
let itail1_normal_na = 1e9 * it1_normal_a
let itail2_normal_na = 1e9 * it2_normal_a
let settle_test_us = 1e6 * (t_test_s - 10u)
let settle_normal_us = 1e6 * (t_normal_s - 70u)
echo "iin_ua = $&iin_ua"
echo "itail1_reset_na = $&itail1_reset_na"
echo "itail2_reset_na = $&itail2_reset_na"
echo "itail1_test_na = $&itail1_test_na"
echo "itail2_test_na = $&itail2_test_na"
echo "error_test_pct = $&error_test_pct"
echo "ripple_test_pct = $&ripple_test_pct"
echo "settle_test_us = $&settle_test_us"
echo "itail1_normal_na = $&itail1_normal_na"
echo "itail2_normal_na = $&itail2_normal_na"
echo "error_normal_pct = $&error_normal_pct"
echo "ripple_normal_pct = $&ripple_normal_pct"
echo "settle_normal_us = $&settle_normal_us"
.endc
.end
