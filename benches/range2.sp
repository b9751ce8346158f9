* range2: input offset that stage 2's injectors take up, either sign
* ------------------------------------------------------------------------------
* range2.sp                offset range of stage 2's injectors
* ------------------------------------------------------------------------------
.include blocks/pc_core2.spice
.include benches/small_signal2.inc

* No row sets cload on this bench, so it carries its own.
.param cload = 2p

* ---- sequence ------------------------------------------------------------------
* Normal mode at rest, then the servo tails raised to the reset current and
* settled, then the offset ramped fast to 20 mV and at 2 mV/ms to 80 mV.
.param t_rest   = 100u
.param t_ramp   = {t_rest + 300u}
.param t_stop   = {t_ramp + 31e-3}
.param sign     = 1

* ---- input at vcm through stage 1's output, offset split over both sides ------
VOS    offset 0      pwl(0 0 {t_ramp} 0 {t_ramp + 1e-3} {20e-3 * sign} {t_stop} {80e-3 * sign})
EIP    sp    vcm     offset 0  0.5
EIN    sn    vcm     offset 0  -0.5
RSP    sp    inp     1k
RSN    sn    inn     1k

* ---- servo tails raised to the reset current -----------------------------------
* As in the range bench of stage 1: the range is a dc property, and the
* reset-mode loops follow the 2 mV/ms ramp.
IRESET vdd   ndiv    pwl(0 0 {t_rest} 0 {t_rest + 10u} 1u)

* ---- device under test, loops closed -------------------------------------------
XCORE  inp inn outp outn ctlp ctln ctlp ctln vcm vcasn2 vcasp vbp vtail2 vbn
+      itail1 itail2 vdd vdd vss  pc_core2

.csparam t_rest={t_rest} t_ramp={t_ramp} t_stop={t_stop}

.control
set num_threads=1

* ---- one ramp from the operating point for each sign ---------------------------
let side = 0
foreach sign 1 -1
  alterparam sign = $sign
  reset

  * Operating point by a 100 ms pseudo-transient with gear and 1 pS node
  * shunts, as in the range bench of stage 1.
  option method=gear rshunt=1e12
  optran 0 0 0 10u 100m 0
  save outp outn vcm ctlp ctln offset
  tran 1u $&t_stop 0 10u

  * ---- operating point against rest --------------------------------------------
  * The first 30 us lie in normal mode at rest: outputs against vcm at the
  * start, servo drift from 10 to 30 us, as in the ac bench.
  let ctlp_moved = v(ctlp) - v(ctlp)[0]
  let ctln_moved = v(ctln) - v(ctln)[0]
  meas tran ctlp_moved_10us_v find ctlp_moved at=10u
  meas tran ctlp_moved_30us_v find ctlp_moved at=30u
  meas tran ctln_moved_10us_v find ctln_moved at=10u
  meas tran ctln_moved_30us_v find ctln_moved at=30u
  let out_vcm = 1000 * max(abs(v(outp)[0] - v(vcm)[0]), abs(v(outn)[0] - v(vcm)[0]))
  let drift = max(abs(ctlp_moved_30us_v - ctlp_moved_10us_v), abs(ctln_moved_30us_v - ctln_moved_10us_v))
  let drift = drift / 20u
  set out_vcm_$&side = "$&out_vcm"
  set drift_$&side = "$&drift"

  * ---- offset limit ------------------------------------------------------------
  * The limit is the offset at which either output first lies 10 mV from its
  * level in reset at zero offset. Past the end of an injector's range an
  * output moves by about gm1 R/2 over two, 35 mV per mV, so 10 mV lies within
  * 0.3 mV of that point. A ramp that never leaves the band leaves the limit
  * unmeasured, and the run fails.
  meas tran outp_zero find v(outp) at=$&t_ramp
  meas tran outn_zero find v(outn) at=$&t_ramp
  let move_p = abs(v(outp) - outp_zero)
  let move_n = abs(v(outn) - outn_zero)
  let move = (move_p + move_n + abs(move_p - move_n)) / 2
  meas tran limit find v(offset) when move=10e-3 rise=1
  set limit_$&side = "$&limit"
  let side = side + 1
end

* ---- figures -------------------------------------------------------------------
let range_pos_mv = 1e3 * ($limit_0)
let range_neg_mv = -1e3 * ($limit_1)
let range_mv = min(range_pos_mv, range_neg_mv)
let out_vcm_mv = max($out_vcm_0, $out_vcm_1)
let servo_drift_v_per_s = max($drift_0, $drift_1)
print range_pos_mv range_neg_mv range_mv
print out_vcm_mv servo_drift_v_per_s
.endc
.end
