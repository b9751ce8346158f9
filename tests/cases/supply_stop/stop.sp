* supply_stop: the 1 ohm supply run that stops at a test-mode pulse
* ------------------------------------------------------------------------------
* stop.sp                  power-up, reset and test mode through 1 ohm
* ------------------------------------------------------------------------------
* With trap and a dac bridge for the pulse, mismatch samples 1, 2 and 4 at tt
* stopped with a time step too small at the start of a bridge edge, at 220.2,
* 282.3 and 168.3 us (Design failures, section 3). The whole-circuit include
* now has the bidi bridge and the 1 ohm feed with 1 nF. make supply-stop runs
* this deck through tools/supply_stop.toml.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple.spice
.include blocks/pc_core.spice

* ---- sequence, as in the tester to 300 us --------------------------------------
.param t_ramp    = 10u
.param t_release = 160u
.param t_step    = 260u
.param t_tone    = 760u
.param edge      = 100n
.param tone      = 0.5m
.param ripple    = 10m

VOSP   op        cm   pwl(0 0 {t_step} 0 {t_step+edge} {vos/2})
VOSN   on        cm   pwl(0 0 {t_step} 0 {t_step+edge} {-vos/2})
VTST   test_a    0    dc 1

.include benches/whole_circuit.inc

.control
set num_threads=1
option method=trap xtrtol=7
save vdd outp outn
tran 100n 300u 0 10n uic
let reached_us = time[length(time) - 1] * 1e6
let vout = v(outp) - v(outn)
let offset_end_mv = vout[length(time) - 1] * 1e3
print reached_us offset_end_mv
.endc
.end
