* window: thresholds, pass path and hold time of pc_window
* ------------------------------------------------------------------------------
* window.sp                thresholds and hold time of pc_window
* ------------------------------------------------------------------------------

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_src 0     {vdd}
RDD    vdd_src vdd   1
VSS    vss   0       0
IREF   vdd   iref    1u
RREF   vdd   iref    1g

* ---- biases --------------------------------------------------------------------
XBIAS  iref vcm vcasn vcasp vbp vtail vbn iout vdd vss                pc_bias
XBIAS2 vbp vcasp vcm vcasn2 vtail2 iout2 vdd vss                      pc_bias2
XCF    vss   vss     iout2 vdd   sg13_hv_pmos  w=2u  l=1u  ng=1       $ divider's steered node

* ---- stage 1 outputs -----------------------------------------------------------
* Each output is driven through the 300 kOhm half shunt, with 0.5 pF for
* stage 2's input and the wiring. Ramps run at 0.2 mV/us from inside the
* window to past it and back, differential first, then common mode. Steps of
* 60 mV differential and 80 mV common mode, 10 mV past the rows' limits,
* time the hold.
VDM    dm    0       PWL(0 0  10u 0  10.01u 20m  20u 20m  220u 60m  230u 60m  430u 20m
+                        440u 20m  440.01u 0  450u 0  450.01u -20m  460u -20m  660u -60m
+                        670u -60m  870u -20m  880u -20m  880.01u 0
+                        2000u 0  2000.01u 60m  2030u 60m  2030.01u 0)
VCM1   cm    0       PWL(0 0  890u 0  890.01u 30m  900u 30m  1150u 80m  1160u 80m  1410u 30m
+                        1420u 30m  1420.01u 0  1430u 0  1430.01u -30m  1440u -30m  1690u -80m
+                        1700u -80m  1950u -30m  1960u -30m  1960.01u 0
+                        2060u 0  2060.01u -80m  2090u -80m  2090.01u 0)
BOP    o1p_drive 0   V = v(vcm) + v(cm) + v(dm) / 2
BON    o1n_drive 0   V = v(vcm) + v(cm) - v(dm) / 2
ROP    o1p_drive o1p 300k
RON    o1n_drive o1n 300k
COP    o1p   vss     0.5p
CON    o1n   vss     0.5p

* ---- second divider's outputs at the normal-mode tail --------------------------
IDIV   vdd   gdiv    3.90625n
XMD    gdiv  gdiv    vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
VMA    ia    da      0
VMB    ib    db      0
XMA    da    gdiv    vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMB    db    gdiv    vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
CWG    gdiv  vss     20f

* ---- servo pairs at balance as the tail loads ----------------------------------
VTA    vdd   drain_a 0
VTB    vdd   drain_b 0
XSPA   drain_a vcm   oa    vss   sg13_hv_nmos  w=40u  l=5u  ng=4
XSPB   drain_b vcm   ob    vss   sg13_hv_nmos  w=40u  l=5u  ng=4

* ---- device under test ---------------------------------------------------------
VWIN   vdd   vdd_win 0
XWIN   o1p o1n vcm ia ib oa ob vbp vdd_win vss                        pc_window

.control
set num_threads=1
* The default abstol of 1 pA would hide the pass path's leakage.
option method=gear reltol=1e-4 abstol=1e-15
save v(o1p) v(o1n) v(vcm) v(vdd) v(ia) v(oa) v(ib) v(ob) v(xwin.pass)
+    i(vma) i(vmb) i(vta) i(vtb) i(vwin)
tran 10n 2120u 0 0.5u

let vdiff = v(o1p) - v(o1n)
let vcom  = (v(o1p) + v(o1n)) / 2 - v(vcm)
let pass  = v(xwin.pass) / v(vdd)

* ---- pass path at rest ---------------------------------------------------------
let drop_a = v(oa) - v(ia)
let drop_b = v(ob) - v(ib)
meas tran mirror_a avg i(vma)  from=4u to=10u
meas tran mirror_b avg i(vmb)  from=4u to=10u
meas tran pair_a   avg i(vta)  from=4u to=10u
meas tran pair_b   avg i(vtb)  from=4u to=10u
meas tran drop_a_v avg drop_a  from=4u to=10u
meas tran drop_b_v avg drop_b  from=4u to=10u
meas tran rest_pass min pass   from=4u to=10u
meas tran supply_a avg i(vwin) from=4u to=10u

* ---- thresholds on the way out, releases on the way back -----------------------
meas tran t_pos     when pass=0.5 fall=1 from=20u   to=230u
meas tran t_pos_rel when pass=0.5 rise=1 from=230u  to=440u
meas tran t_neg     when pass=0.5 fall=1 from=460u  to=670u
meas tran t_neg_rel when pass=0.5 rise=1 from=670u  to=880u
meas tran t_cmp     when pass=0.5 fall=1 from=900u  to=1160u
meas tran t_cmp_rel when pass=0.5 rise=1 from=1160u to=1420u
meas tran t_cmn     when pass=0.5 fall=1 from=1440u to=1700u
meas tran t_cmn_rel when pass=0.5 rise=1 from=1700u to=1960u
meas tran v_pos     find vdiff at=t_pos
meas tran v_pos_rel find vdiff at=t_pos_rel
meas tran v_neg     find vdiff at=t_neg
meas tran v_neg_rel find vdiff at=t_neg_rel
meas tran v_cmp     find vcom  at=t_cmp
meas tran v_cmp_rel find vcom  at=t_cmp_rel
meas tran v_cmn     find vcom  at=t_cmn
meas tran v_cmn_rel find vcom  at=t_cmn_rel

* ---- hold and release after a step ---------------------------------------------
meas tran t_hold    when pass=0.5 fall=1 from=2000u to=2030u
meas tran t_free    when pass=0.5 rise=1 from=2030u to=2060u
meas tran t_hold_cm when pass=0.5 fall=1 from=2060u to=2090u
meas tran oa_held   avg i(vta) from=2020u to=2030u

* ---- figures -------------------------------------------------------------------
let threshold_pos_mv   = 1000 * v_pos
let threshold_neg_mv   = -1000 * v_neg
let release_pos_mv     = 1000 * v_pos_rel
let release_neg_mv     = -1000 * v_neg_rel
let cm_pos_mv          = 1000 * v_cmp
let cm_neg_mv          = -1000 * v_cmn
let cm_release_pos_mv  = 1000 * v_cmp_rel
let cm_release_neg_mv  = -1000 * v_cmn_rel
let hold_us            = 1e6 * (t_hold - 2000u)
let release_us         = 1e6 * (t_free - 2030u)
let hold_cm_us         = 1e6 * (t_hold_cm - 2060u)
let tail_na            = 1e9 * mirror_a
let leak_pa            = 1e12 * max(abs(mirror_a - pair_a), abs(mirror_b - pair_b))
let drop_uv            = 1e6 * max(abs(drop_a_v), abs(drop_b_v))
let held_tail_pa       = 1e12 * oa_held
let rest_pass_pct      = 100 * rest_pass
let window_ua          = 1e6 * supply_a
echo "threshold_pos_mv = $&threshold_pos_mv"
echo "threshold_neg_mv = $&threshold_neg_mv"
echo "release_pos_mv = $&release_pos_mv"
echo "release_neg_mv = $&release_neg_mv"
echo "cm_pos_mv = $&cm_pos_mv"
echo "cm_neg_mv = $&cm_neg_mv"
echo "cm_release_pos_mv = $&cm_release_pos_mv"
echo "cm_release_neg_mv = $&cm_release_neg_mv"
echo "hold_us = $&hold_us"
echo "release_us = $&release_us"
echo "hold_cm_us = $&hold_cm_us"
echo "tail_na = $&tail_na"
echo "leak_pa = $&leak_pa"
echo "drop_uv = $&drop_uv"
echo "held_tail_pa = $&held_tail_pa"
echo "rest_pass_pct = $&rest_pass_pct"
echo "window_ua = $&window_ua"
.endc
.end
