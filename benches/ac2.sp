* ac2: differential gain and upper -3 dB frequency of stage 2
* ------------------------------------------------------------------------------
* ac2.sp                   gain and bandwidth of stage 2
* ------------------------------------------------------------------------------
.include blocks/pc_core2.spice
.include benches/small_signal2.inc

* ---- input at vcm through stage 1's output -------------------------------------
* Stage 1's outputs sit at vcm. The source resistance is kept small so that
* stage 1's own output pole stays out of this figure.
VIP    sp    vcm     dc 0 ac 0.5
VIN    sn    vcm     dc 0 ac -0.5
RSP    sp    inp     1k
RSN    sn    inn     1k

* ---- device under test, loops closed -------------------------------------------
* VSUP carries stage 2's supply current alone.
VSUP   vdd   vdd2    0
XCORE  inp inn outp outn ctlp ctln ctlp ctln vcm vcasn2 vcasp vbp vtail2 vbn
+      itail1 itail2 vdd2 vdd2 vss  pc_core2

.control
set num_threads=1

* Operating point by a 100 ms pseudo-transient with gear and 0.1 pS node
* shunts, as in the ac bench of stage 1.
option method=gear rshunt=1e13
optran 0 0 0 10u 100m 0

ac dec 40 10 10meg
let vd = db(v(outp) - v(outn))
meas ac gain_db find vd at=20e3
meas ac gain_peak max vd
let g3 = gain_peak - 3
meas ac f3db_hz when vd=g3 fall=last
meas ac fhp_hz when vd=g3 rise=1

* ---- passband peak over the 20 kHz gain ----------------------------------------
let peak_db = gain_peak - gain_db
print peak_db

* ---- operating point against rest ----------------------------------------------
* As in the ac bench of stage 1: 30 us of transient from the operating point,
* outputs against vcm at its start, servo drift over its last 20 us.
save outp outn vcm ctlp ctln vsup#branch xcore.xgain.dp xcore.xgain.dn xcore.xgain.tail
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

* ---- supply current ------------------------------------------------------------
meas tran supply_a avg i(vsup) from=10u to=30u
let supply_ua = 1e6 * supply_a
print supply_ua

* ---- downward swing ------------------------------------------------------------
* An output can fall until its NMOS cascode reaches VDSAT, and the pair must
* stay above its own. Read at the end of the transient, where the devices'
* state is kept. VDSAT is read by the schematic's device names, which a drawn
* pc_gain2 will not keep.
let last = length(time) - 1
let vds_cp = v(outn)[last] - v(xcore.xgain.dp)[last]
let vds_cn = v(outp)[last] - v(xcore.xgain.dn)[last]
let vds_ap = v(xcore.xgain.dp)[last] - v(xcore.xgain.tail)[last]
let vds_an = v(xcore.xgain.dn)[last] - v(xcore.xgain.tail)[last]
let swing_cp = vds_cp - @n.xcore.xgain.xmcp.nsg13_hv_nmos[vdss]
let swing_cn = vds_cn - @n.xcore.xgain.xmcn.nsg13_hv_nmos[vdss]
let pair_ap = vds_ap - @n.xcore.xgain.xma1.nsg13_hv_nmos[vdss]
let pair_an = vds_an - @n.xcore.xgain.xmb1.nsg13_hv_nmos[vdss]
let swing_down_mv = 1000 * min(swing_cp, swing_cn)
let pair_margin_mv = 1000 * min(pair_ap, pair_an)
print swing_down_mv pair_margin_mv
.endc
.end
