* range: input offset that the injectors take up, either sign
* ------------------------------------------------------------------------------
* range.sp                 offset range of the injectors
* ------------------------------------------------------------------------------
.include blocks/pc_core.spice
.include benches/small_signal.inc

* No specification row sets cload on this bench, so it carries its own.
.param cload = 2p

* ---- sequence ------------------------------------------------------------------
* Normal mode at rest, then the servo tails raised to the reset current and
* settled, then the offset ramped fast to 20 mV and at 2 mV/ms to 80 mV.
.param t_rest   = 100u
.param t_ramp   = {t_rest + 300u}
.param t_stop   = {t_ramp + 31e-3}
.param sign     = 1

* ---- input: 1.6 V common mode, offset split over both sides ------------------
VCM    cm    0       1.6
VOS    offset 0      pwl(0 0 {t_ramp} 0 {t_ramp + 1e-3} {20e-3 * sign} {t_stop} {80e-3 * sign})
EIP    sp    cm      offset 0  0.5
EIN    sn    cm      offset 0  -0.5
RSP    sp    inp     1k
RSN    sn    inn     1k

* ---- servo tails raised to the reset current -----------------------------------
* The range is a dc property of the injectors and the servo's output swing.
* With the 1 uA reset tails the loops follow a ramp of 2 mV/ms. A dc sweep is
* no substitute, because optran does not serve it, and without optran its
* first point failed to converge in some mismatch samples.
IRESET vdd   ndiv    pwl(0 0 {t_rest} 0 {t_rest + 10u} 1u)

* ---- device under test, loops closed -------------------------------------------
XCORE  inp inn outp outn ctlp ctln ctlp ctln vcm vcasn vcasp vbp vtail vbn
+      itail1 itail2 vdd vdd vss  pc_core

.csparam t_rest={t_rest} t_ramp={t_ramp} t_stop={t_stop}

.control
set num_threads=1

* ---- one ramp from the operating point for each sign ---------------------------
let side = 0
foreach sign 1 -1
  alterparam sign = $sign
  reset

  * The servo nodes need a long pseudo-transient for their operating point,
  * with gear and 0.1 pS to ground as in the ac, loop and psrr benches.
  option method=gear rshunt=1e13
  optran 0 0 0 10u 100m 0
  tran 1u $&t_stop 0 10u

  * A servo output still settling would move at up to its normal-mode slew of
  * tens of volts a second.
  meas tran servop_start find v(ctlp) at=0
  meas tran servop_end   find v(ctlp) at=$&t_rest
  meas tran servon_start find v(ctln) at=0
  meas tran servon_end   find v(ctln) at=$&t_rest
  let rate = max(abs(servop_end - servop_start), abs(servon_end - servon_start)) / t_rest
  set rate_$&side = "$&rate"

  * ---- operating point against rest, as in the ac bench ------------------------
  * The drift is read from 10 us to 30 us, and the outputs against vcm at the
  * start, each as a movement from the start, since meas keeps seven digits.
  let ctlp_moved = v(ctlp) - v(ctlp)[0]
  let ctln_moved = v(ctln) - v(ctln)[0]
  meas tran ctlp_moved_10us_v find ctlp_moved at=10u
  meas tran ctlp_moved_30us_v find ctlp_moved at=30u
  meas tran ctln_moved_10us_v find ctln_moved at=10u
  meas tran ctln_moved_30us_v find ctln_moved at=30u
  let drift = max(abs(ctlp_moved_30us_v - ctlp_moved_10us_v), abs(ctln_moved_30us_v - ctln_moved_10us_v)) / 20u
  let out_vcm = max(abs(v(outp)[0] - v(vcm)[0]), abs(v(outn)[0] - v(vcm)[0]))
  set drift_$&side = "$&drift"
  set out_vcm_$&side = "$&out_vcm"

  * The limit is the offset at which either output first lies 10 mV from its
  * level in reset at zero offset. Past the point where a servo output meets
  * the end of its injector's range, an output moves by about gm1 R/2 over two,
  * 0.13 V per mV, so 10 mV lies within 0.1 mV of that point. The level at
  * zero offset, not vcm, is the reference, because it carries the servo's own
  * offset. A ramp that never leaves the band leaves the limit unmeasured, and
  * the run fails.
  meas tran outp_zero find v(outp) at=$&t_ramp
  meas tran outn_zero find v(outn) at=$&t_ramp
  let move_p = abs(v(outp) - outp_zero)
  let move_n = abs(v(outn) - outn_zero)
  let move = (move_p + move_n + abs(move_p - move_n)) / 2
  * The search starts at the ramp. With 0.1 pS shunts the fast corner's outputs
  * moved 10 mV for a moment as the tails rose to the reset current.
  meas tran limit find v(offset) when move=10e-3 rise=1 td=$&t_ramp
  set limit_$&side = "$&limit"
  let side = side + 1
end

* ---- figures -------------------------------------------------------------------
let servo_rate_v_s = max($rate_0, $rate_1)
let servo_drift_v_per_s = max($drift_0, $drift_1)
let out_vcm_mv = 1e3 * max($out_vcm_0, $out_vcm_1)
let range_pos_mv = 1e3 * ($limit_0)
let range_neg_mv = -1e3 * ($limit_1)
let range_mv = min(range_pos_mv, range_neg_mv)
print servo_rate_v_s servo_drift_v_per_s out_vcm_mv range_pos_mv range_neg_mv range_mv
.endc
.end
