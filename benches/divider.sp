* divider: tail currents of pc_divider in normal, test and reset
* ------------------------------------------------------------------------------
* divider.sp               tail currents of pc_divider in each mode
* ------------------------------------------------------------------------------

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_src 0     {vdd}
RDD    vdd_src vdd   1
VSS    vss   0       0
IREF   vdd   iref    1u
RREF   vdd   iref    1g

* ---- mode sequence -------------------------------------------------------------
* Reset to 10 us, test pulses every 320 ns to 69.95 us, reset from 70 us to
* 90 us, then normal pulses every 5.12 us. Each pulse is 20 ns at half height.
VRST   reset      0           PWL(0 1  10u 1  10.0002u 0  70u 0  70.0002u 1  90u 1  90.0002u 0)
VTP    test       0           PULSE(0 1 10.32u 0.2n 0.2n 19.8n 320n)
VTW    window     0           PWL(0 1  69.95u 1  69.9502u 0)
VNP    normal     0           PULSE(0 1 95.12u 0.2n 0.2n 19.8n 5.12u)
BPHI   phi_drive  0           V = {vdd} * min(1, v(reset) + v(test) * v(window) + v(normal))
BPHB   phib_drive 0           V = {vdd} - v(phi_drive)
RPHI   phi_drive  phi         1k
RPHB   phib_drive phib        1k

* ---- device under test ---------------------------------------------------------
XBIAS  iref vcm vcasn vcasp vbp vtail vbn iout vdd vss                pc_bias
VIIN   iout  iin     0
XDIV   iin phi phib itail1 itail2 vdd vss                             pc_divider

* ---- servo pairs at balance as the tail loads ----------------------------------
* Each stand-in is one servo's input pair with both gates at vcm, so the tail
* node moves as it does in pc_servo. VT1 and VT2 only read the current.
VREF   vref   0      {0.6*vdd}
VT1    vdd    drain1 0
VT2    vdd    drain2 0
XSP1   drain1 vref   itail1 vss  sg13_hv_nmos  w=40u  l=5u  ng=4
XSP2   drain2 vref   itail2 vss  sg13_hv_nmos  w=40u  l=5u  ng=4
CWT1   itail1 vss    10f
CWT2   itail2 vss    10f

* ---- level shifter load estimate -----------------------------------------------
CPHI   phi   vss     10f
CPHB   phib  vss     10f

.control
set num_threads=1
option method=gear reltol=1e-4
save i(viin) i(vt1) i(vt2) v(iin)
tran 0.1n 295u 0 20n

let tail1 = i(vt1)
let tail2 = i(vt2)
let source = i(viin)

* ---- reset ---------------------------------------------------------------------
meas tran tail1_reset_a  avg tail1 from=8u to=10u
meas tran tail2_reset_a  avg tail2 from=8u to=10u

* ---- test mode, 64 periods ending at the last test pulse -----------------------
* Ripple windows skip the 20 ns pulse and 10 ns after it, where the edges put
* spikes of a few aC through the tail loads.
meas tran iin_test_a        avg source from=49.36u to=69.84u
meas tran tail1_test_a      avg tail1  from=49.36u to=69.84u
meas tran tail2_test_a      avg tail2  from=49.36u to=69.84u
meas tran tail1_test_max_a  max tail1  from=69.55u to=69.838u
meas tran tail1_test_min_a  min tail1  from=69.55u to=69.838u
meas tran tail2_test_max_a  max tail2  from=69.55u to=69.838u
meas tran tail2_test_min_a  min tail2  from=69.55u to=69.838u

* ---- normal mode, 10 periods from 29 periods after release ---------------------
meas tran iin_normal_a       avg source from=243.6u to=294.8u
meas tran tail1_normal_a     avg tail1  from=243.6u to=294.8u
meas tran tail2_normal_a     avg tail2  from=243.6u to=294.8u
meas tran tail1_normal_max_a max tail1  from=289.71u to=294.798u
meas tran tail1_normal_min_a min tail1  from=289.71u to=294.798u
meas tran tail2_normal_max_a max tail2  from=289.71u to=294.798u
meas tran tail2_normal_min_a min tail2  from=289.71u to=294.798u

* ---- steered node at the end of each switch state -----------------------------
meas tran filter_test_v   find v(iin) at=69.538u
meas tran dump_test_v     find v(iin) at=69.838u
meas tran filter_normal_v find v(iin) at=289.698u
meas tran dump_normal_v   find v(iin) at=294.798u

* ---- settling to within 10% after reset release --------------------------------
* Settled is the last time a tail lies outside 10% of its mean, on either side.
* The edges put spikes of a few aC through the tail loads, so the 20 ns pulse,
* 40 ns after it and 10 ns before it are left out, as in the ripple windows.
let phase_test   = time - 10.32u - 320n * floor((time - 10.32u) / 320n)
let phase_normal = time - 95.12u - 5.12u * floor((time - 95.12u) / 5.12u)
let clear_test   = (phase_test gt 60n) * (phase_test lt 310n)
let clear_normal = (phase_normal gt 60n) * (phase_normal lt 5.11u)
let off1_test    = clear_test * abs(tail1 / tail1_test_a - 1)
let off2_test    = clear_test * abs(tail2 / tail2_test_a - 1)
let off1_normal  = clear_normal * abs(tail1 / tail1_normal_a - 1)
let off2_normal  = clear_normal * abs(tail2 / tail2_normal_a - 1)
let off_test     = max(off1_test, off2_test)
let off_normal   = max(off1_normal, off2_normal)
meas tran settled_test_s   when off_test=0.1   cross=last from=10u to=69.95u
meas tran settled_normal_s when off_normal=0.1 cross=last from=90u to=294.8u

* ---- errors against the duty cycle times the measured source -------------------
let duty_test   = 20n / 320n
let duty_normal = 20n / 5.12u
let error1_test   = 100 * (tail1_test_a / (duty_test * iin_test_a) - 1)
let error2_test   = 100 * (tail2_test_a / (duty_test * iin_test_a) - 1)
let error1_normal = 100 * (tail1_normal_a / (duty_normal * iin_normal_a) - 1)
let error2_normal = 100 * (tail2_normal_a / (duty_normal * iin_normal_a) - 1)
let error_test_pct = error1_test
if abs(error2_test) > abs(error1_test)
  let error_test_pct = error2_test
end
let error_normal_pct = error1_normal
if abs(error2_normal) > abs(error1_normal)
  let error_normal_pct = error2_normal
end

* ---- totals against the duty cycle times the 1 uA reference ---------------------
let total1_test   = 100 * (tail1_test_a / (duty_test * 1u) - 1)
let total2_test   = 100 * (tail2_test_a / (duty_test * 1u) - 1)
let total1_normal = 100 * (tail1_normal_a / (duty_normal * 1u) - 1)
let total2_normal = 100 * (tail2_normal_a / (duty_normal * 1u) - 1)
let total_test_pct = total1_test
if abs(total2_test) > abs(total1_test)
  let total_test_pct = total2_test
end
let total_normal_pct = total1_normal
if abs(total2_normal) > abs(total1_normal)
  let total_normal_pct = total2_normal
end

* ---- ripple, peak against the mean ---------------------------------------------
let ripple1_test   = max(tail1_test_max_a - tail1_test_a, tail1_test_a - tail1_test_min_a) / tail1_test_a
let ripple2_test   = max(tail2_test_max_a - tail2_test_a, tail2_test_a - tail2_test_min_a) / tail2_test_a
let ripple1_normal = max(tail1_normal_max_a - tail1_normal_a, tail1_normal_a - tail1_normal_min_a) / tail1_normal_a
let ripple2_normal = max(tail2_normal_max_a - tail2_normal_a, tail2_normal_a - tail2_normal_min_a) / tail2_normal_a
let ripple_test_pct   = 100 * max(ripple1_test, ripple2_test)
let ripple_normal_pct = 100 * max(ripple1_normal, ripple2_normal)

* ---- figures -------------------------------------------------------------------
let shift_test   = abs(filter_test_v - dump_normal_v)
let shift_normal = abs(filter_normal_v - dump_normal_v)
let shift_dump   = abs(dump_test_v - dump_normal_v)
let iin_shift_mv = 1000 * max(max(shift_test, shift_normal), shift_dump)
let iin_ua           = 1e6 * iin_normal_a
let itail1_reset_na  = 1e9 * tail1_reset_a
let itail2_reset_na  = 1e9 * tail2_reset_a
let itail1_test_na   = 1e9 * tail1_test_a
let itail2_test_na   = 1e9 * tail2_test_a
let itail1_normal_na = 1e9 * tail1_normal_a
let itail2_normal_na = 1e9 * tail2_normal_a
let settle_test_us   = 1e6 * (settled_test_s - 10u)
let settle_normal_us = 1e6 * (settled_normal_s - 90u)
echo "iin_ua = $&iin_ua"
echo "iin_shift_mv = $&iin_shift_mv"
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
echo "total_test_pct = $&total_test_pct"
echo "total_normal_pct = $&total_normal_pct"
.endc
.end
