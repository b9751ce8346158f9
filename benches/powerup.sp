* powerup: power-up through reset to release, whole circuit with its logic
* ------------------------------------------------------------------------------
* powerup.sp               power-up and reset of the whole circuit
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple.spice
.include blocks/pc_core.spice

* ---- sequence ------------------------------------------------------------------
* No offset, tone or ripple, and no test mode: the outputs settle at vcm in
* reset, as before the tester's offset step. The run ends 5 us after release.
.param t_ramp    = 10u
.param t_release = 160u
.param t_end     = 165u
.param t_tone    = 1
.param tone      = 0
.param ripple    = 0

VOSP   op        cm   dc 0
VOSN   on        cm   dc 0
VTST   test_a    0    dc 0

.include benches/whole_circuit.inc

.csparam t_release={t_release} t_end={t_end} supply={vdd}
.csparam t_rest={t_release-1u} t_before={t_release-21u}

.control
set num_threads=1

* As in the tester (Design failures, section 3).
option method=gear xtrtol=7 rshunt=1e13
save outp outn xtop.vcm xtop.phi vdd

* d_cosim can't step back, so the step stays under the logic's output delay.
tran 100n $&t_end 0 10n uic

* ---- level shifter in reset through the ramp -----------------------------------
* From vdd at 1.2 V on, phi must follow vdd. A latch that powers up the other
* way flips in the middle of the ramp (Design failures, section 18).
meas tran t_supply when v(vdd)=1.2 rise=1
let phi_share = v(xtop.phi) / v(vdd)
meas tran phi_low min phi_share from=$&t_supply to=$&t_release
let phi_ramp_pct = phi_low * 100

* ---- settling in reset ---------------------------------------------------------
* Each output against its own level at rest 1 us before release, as the
* tester's start-up figures, since under mismatch that level carries its
* servo's offset (Design failures, section 19). A run whose outputs rest more
* than the pre-check's 15 mV from vcm, or still move by 1 mV over the last
* 20 us before release, prints no settling time.
meas tran outp_rest find v(outp) at=$&t_rest
meas tran outn_rest find v(outn) at=$&t_rest
meas tran outp_before find v(outp) at=$&t_before
meas tran outn_before find v(outn) at=$&t_before
meas tran vcm_rest find v(xtop.vcm) at=$&t_rest
let errp = abs(v(outp) - outp_rest)
let errn = abs(v(outn) - outn_rest)
let moved = max(abs(outp_rest - outp_before), abs(outn_rest - outn_before))
let rest = max(abs(outp_rest - vcm_rest), abs(outn_rest - vcm_rest))
let release_err_mv = rest * 1e3
if moved < 1m & rest < 15m
  meas tran settle_p when errp=5m cross=last from=0 to=$&t_release
  meas tran settle_n when errn=5m cross=last from=0 to=$&t_release
  let settle_outp_us = settle_p * 1e6
  let settle_outn_us = settle_n * 1e6
  let settle_us = (settle_outp_us + settle_outn_us + abs(settle_outp_us - settle_outn_us)) / 2
  print settle_outp_us settle_outn_us settle_us
end

* ---- release -------------------------------------------------------------------
let phi_half = v(xtop.phi) - v(vdd) / 2
meas tran t_phi_fall when phi_half=0 fall=1 from=$&t_release
let release_us = t_phi_fall * 1e6
print phi_ramp_pct release_err_mv release_us
rusage totiter tranpoints trantime
.endc
.end
