* ------------------------------------------------------------------------------
* tester_sequence.inc      tester sequence and its measurements
* ------------------------------------------------------------------------------
* The deck includes the stdcell netlists, the blocks and the circuit include,
* and sets the times below and the end of the run t_end.

* ---- offset and test level ----------------------------------------------------
VOSP   op        cm   pwl(0 0 {t_step} 0 {t_step+edge} {vos/2})
VOSN   on        cm   pwl(0 0 {t_step} 0 {t_step+edge} {-vos/2})
VTST   test_a    0    pwl(0 1 {t_read} 1 {t_read+1n} 0)

.csparam t_rest={t_release-1u} t_release={t_release} t_read={t_read} t_tone={t_tone} t_end={t_end}
.csparam t_read0={t_read-5u} t_gain={t_tone+50u}

.control
set num_threads=1

* reltol stays at its default. At 1e-4 the first bridge edge ended the pulse
* bench with a time step too small inside pc_lshift. XSPICE cuts trtol to 1,
* which doubles the run for no change in the figures. Gear damps the ringing of
* trap on the internal gate nodes of the kit buffer and the level shifter, and
* 1 pS from each node to ground goes with it, as in the loop bench.
option method=gear xtrtol=7 rshunt=1e13
save outp outn xtop.vcm inp inn vdd vdd#branch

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

* ---- output offset, averaged over test-mode pulses ------------------------------
let vout = v(outp) - v(outn)
meas tran offset_avg avg vout from=$&t_read0 to=$&t_read
let offset_mv = abs(offset_avg) * 1e3

* ---- normal-mode supply current ------------------------------------------------
meas tran idd_avg avg vdd#branch from=$&t_gain to=$&t_end
let idd_ua = -idd_avg * 1e6
let startup_outp_us = settle_p * 1e6
let startup_outn_us = settle_n * 1e6
print startup_outp_us startup_outn_us offset_mv idd_ua

set wr_singlescale
set wr_vecnames
wrdata tester.dat v(outp) v(outn) v(xtop.vcm) v(inp) v(inn) v(vdd)
rusage totiter tranpoints trantime
.endc
