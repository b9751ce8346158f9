* whole: the whole circuit at 20 kHz after reset with a 20 mV input offset
* ------------------------------------------------------------------------------
* whole.sp                 whole circuit in normal or test mode
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple.spice
.include blocks/pc_core.spice

* ---- sequence ------------------------------------------------------------------
* The offset is there from power-up, so the reset-mode servos remove it before
* release. The test input stays at test_mode for the whole run.
.param t_ramp    = 10u
.param t_release = 160u
.param t_tone    = 960u
.param t_end     = 1200u
.param tone      = 0.5m
.param ripple    = 0

* ---- offset and test level ----------------------------------------------------
VOSP   op        cm   pwl(0 0 {t_ramp} {vos/2})
VOSN   on        cm   pwl(0 0 {t_ramp} {-vos/2})
VTST   test_a    0    dc {test_mode}

* ---- circuit, logic and loads -------------------------------------------------
.include benches/whole_circuit.inc

.csparam t_release={t_release} t_end={t_end} t_gain={t_tone+40u}
.csparam t_quiet={t_tone-40u} t_tone={t_tone}

.control
set num_threads=1

* reltol stays at its default. At 1e-4 the first edge out of the dac bridge
* ends the run with a timestep too small inside pc_lshift.
* XSPICE cuts trtol to 1, which doubles the run for no change in the figures.
* As in the tester: gear damps the ringing of trap on the internal gate nodes
* of the kit buffer and the level shifter (Design failures, section 3).
option method=gear xtrtol=7 rshunt=1e12
save outp outn xtop.vcm inp inn vdd#branch

* d_cosim can't step back. Steps above 10 ns let the analog solver retreat past
* the logic after a pulse edge, and Icarus stops with a time reversal.
tran 100n $&t_end 0 10n uic

* ---- start-up and pre-check ----------------------------------------------------
let errp = abs(v(outp) - v(xtop.vcm))
let errn = abs(v(outn) - v(xtop.vcm))
meas tran settle_p when errp=5m cross=last from=0 to=$&t_release
meas tran settle_n when errn=5m cross=last from=0 to=$&t_release

* ---- output offset before the tone ---------------------------------------------
let vout = v(outp) - v(outn)
meas tran offset_avg avg vout from=$&t_quiet to=$&t_tone
let offset_mv = abs(offset_avg) * 1e3

* ---- supply current ------------------------------------------------------------
meas tran idd_avg avg vdd#branch from=$&t_gain to=$&t_end
let idd_ua = -idd_avg * 1e6
let startup_outp_us = settle_p * 1e6
let startup_outn_us = settle_n * 1e6
print startup_outp_us startup_outn_us offset_mv idd_ua

set wr_singlescale
set wr_vecnames
wrdata tester.dat v(outp) v(outn) v(xtop.vcm) v(inp) v(inn)
rusage totiter tranpoints trantime
.endc
.end
