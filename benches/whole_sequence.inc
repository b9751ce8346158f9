* ------------------------------------------------------------------------------
* whole_sequence.inc       whole circuit after reset, offset from power-up
* ------------------------------------------------------------------------------
* The deck includes the stdcell netlists, the blocks and the circuit include,
* and sets test_level, the release t_release, the tone's amplitude tone and
* start t_tone, and the end of the run t_end.

* ---- sequence ------------------------------------------------------------------
* The offset is there from power-up, so the reset-mode servos remove it before
* release. The test input stays at test_level for the whole run.
.param t_ramp    = 10u
.param ripple    = 0

* ---- offset and test level ----------------------------------------------------
VOSP   op        cm   pwl(0 0 {t_ramp} {vos/2})
VOSN   on        cm   pwl(0 0 {t_ramp} {-vos/2})
VTST   test_a    0    dc {test_level}

.csparam t_rest={t_release-1u} t_release={t_release} t_end={t_end} t_gain={t_tone+40u}
.csparam t_quiet={t_tone-40u} t_tone={t_tone}

.control
set num_threads=1

* As in the tester (Design failures, section 3).
option method=gear xtrtol=7 rshunt=1e13
save outp outn xtop.vcm inp inn vdd#branch

* d_cosim can't step back. Steps longer than the logic's output delay let the
* analog solver retreat past the logic after a pulse edge, and Icarus stops
* with a time reversal.
tran 100n $&t_end 0 10n uic

* ---- start-up -------------------------------------------------------------------
* Each output settles to its own level at rest 1 us before release, which
* under mismatch carries its servo's offset, so settling is read against that
* level and not against vcm (Design failures, section 19).
meas tran outp_rest find v(outp) at=$&t_rest
meas tran outn_rest find v(outn) at=$&t_rest
let errp = abs(v(outp) - outp_rest)
let errn = abs(v(outn) - outn_rest)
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
