* reset: preset window of pc_reset through power-up, test, normal mode and reset
* ------------------------------------------------------------------------------
* reset.sp                 preset window of the reset detector
* ------------------------------------------------------------------------------
.include blocks/pc_bias.spice
.include blocks/pc_reset.spice

* ---- sequence ------------------------------------------------------------------
* Power-up with reset for 160 us, test mode to 320 us, normal mode to 400 us,
* a second reset to 480 us and normal mode again to the end.
.param t_ramp     = 10u
.param t_release  = 160u
.param t_normal   = 320u
.param t_reset    = 400u
.param t_again    = 480u
.param t_stop     = 560u
.param t_step_max = 10n

* ---- supplies and reference ----------------------------------------------------
VDD    vdd       0    pwl(0 0 {t_ramp} {vdd})
VSS    vss       0    0
IREF   vdd       iref pwl(0 0 {t_ramp} 1u)
RREF   vdd       iref 1g

* ---- bias ----------------------------------------------------------------------
XBIAS  iref vcm vcasn vcasp vbp vtail vbn iout vdd vss                pc_bias
XMI    vss   vss     iout  vdd   sg13_hv_pmos  w=2u   l=1u   ng=1

* ---- pulse -----------------------------------------------------------------------
* Mode gates change only between pulses, so phi has the pulses' 0.15 ns edges.
VRST   held      0    pwl(0 1 {t_release} 1 {t_release+1n} 0 {t_reset} 0 {t_reset+1n} 1
+                         {t_again} 1 {t_again+1n} 0)
VTEST  test      0    pwl(0 0 {t_release+100n} 0 {t_release+101n} 1 {t_normal+100n} 1
+                         {t_normal+101n} 0)
VNORM  normal    0    pwl(0 0 {t_normal+100n} 0 {t_normal+101n} 1 {t_reset-100n} 1
+                         {t_reset-99n} 0 {t_again+100n} 0 {t_again+101n} 1)
VPT    pulse_t   0    pulse(0 1 {t_release+200n} 0.15n 0.15n 20n 320n)
VPN    pulse_n   0    pulse(0 1 {t_normal+200n} 0.15n 0.15n 20n 5.12u)
BPHI   phi       0    v = v(vdd) * max(v(held), max(v(test) * v(pulse_t), v(normal) * v(pulse_n)))
BPHIB  phib      0    v = v(vdd) - v(phi)

* ---- device under test ---------------------------------------------------------
XRST   phi phib vbp holdb vdd vss  pc_reset
CWH    holdb     vss  60f

.csparam t_stop={t_stop} t_step_max={t_step_max} t_release={t_release}
.csparam t_normal={t_normal} t_reset={t_reset} t_again={t_again}

.control
set num_threads=1
option method=gear
save vdd holdb xrst.fa xrst.fb
tran $&t_step_max $&t_stop 0 $&t_step_max uic

* ---- window at power-up and in the second reset --------------------------------
* holdb follows vdd up the ramp before the detect timer pulls it low. The
* window's length is the time holdb spends low in the second reset, and its
* end the last rise of holdb in each reset.
let level = v(holdb) / (v(vdd) + 1m)
let low = level lt 0.5
meas tran window integ low from=$&t_reset to=$&t_again
meas tran close  when level=0.5 rise=last from=0 to=$&t_release
meas tran close2 when level=0.5 rise=last from=$&t_reset to=$&t_again
let window_us = window * 1e6
let close_us = close * 1e6
let close_again_us = (close2 - $&t_reset) * 1e6
let closes = vector(2)
let closes[0] = close_us
let closes[1] = close_again_us
let close_worst_us = vecmax(closes)

* ---- holdb outside the window ----------------------------------------------------
* From well after the first window to the second reset, and after it again,
* release edges included. The second reset itself is left out.
meas tran high_first  min level from=100u to=$&t_reset
meas tran high_second min level from=$&t_again to=$&t_stop
let lows = vector(2)
let lows[0] = high_first
let lows[1] = high_second
let holdb_low_pct = vecmin(lows) * 100

* ---- detect node in test mode --------------------------------------------------
meas tran fa_test_max max v(xrst.fa) from=200u to=$&t_normal
meas tran vdd_test find v(vdd) at=200u
let fa_test_pct = fa_test_max / vdd_test * 100

print close_us close_again_us window_us close_worst_us
print holdb_low_pct fa_test_pct
rusage totiter tranpoints trantime
.endc
.end
