* noise: input-referred noise estimate, 1 kHz to 100 kHz
* ------------------------------------------------------------------------------
* noise.sp                 input-referred noise estimate
* ------------------------------------------------------------------------------
.include blocks/pc_core.spice
.include benches/small_signal.inc

* ---- input, 1.6 V common mode through the sensor resistance --------------------
VCM    cm    0       1.6
VIP    sp    cm      dc 0 ac 1
VIN    sn    cm      dc 0
RSP    sp    inp     1k
RSN    sn    inn     1k

* ---- device under test, loops closed -------------------------------------------
XCORE  inp inn outp outn ctlp ctln ctlp ctln vcm vcasn vcasp vbp vtail vbn
+      itail1 itail2 vdd vdd vss  pc_core

.control
set num_threads=1

* The servo nodes need a long pseudo-transient for their operating point.
optran 0 0 0 10u 100m 0

* The pulses that clock the servo tails are absent here, so this is the
* small-signal estimate of a clocked circuit. It includes the 1 kOhm source
* resistances.
noise v(outp, outn) vip dec 20 1k 100k
setplot noise2
let vn_uv = inoise_total * 1e6
let vn_out_uv = onoise_total * 1e6
print vn_uv vn_out_uv

* ---- operating point against rest ----------------------------------------------
* As in the ac bench: a 30 us transient from the operating point, without uic.
save outp outn vcm ctlp ctln
option noinit
tran 0.5u 30u 0 0.5u
let ctlp_moved = v(ctlp) - v(ctlp)[0]
let ctln_moved = v(ctln) - v(ctln)[0]
meas tran ctlp_moved_10us_v find ctlp_moved at=10u
meas tran ctlp_moved_30us_v find ctlp_moved at=30u
meas tran ctln_moved_10us_v find ctln_moved at=10u
meas tran ctln_moved_30us_v find ctln_moved at=30u
let out_vcm_v = max(abs(v(outp)[0] - v(vcm)[0]), abs(v(outn)[0] - v(vcm)[0]))
let drift_v = max(abs(ctlp_moved_30us_v - ctlp_moved_10us_v), abs(ctln_moved_30us_v - ctln_moved_10us_v))
let out_vcm_mv = 1000 * out_vcm_v
let servo_drift_v_per_s = drift_v / 20u
print out_vcm_mv servo_drift_v_per_s
.endc
.end
