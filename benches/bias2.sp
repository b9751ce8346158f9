* bias2: stage 2 biases and the supply current of pc_bias2 and pc_window
* ------------------------------------------------------------------------------
* bias2.sp                 stage 2 biases and their supply current
* ------------------------------------------------------------------------------

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_src 0     {vdd}
RDD    vdd_src vdd   1
VSS    vss   0       0
IREF   vdd   iref    1u
RREF   vdd   iref    1g

* ---- biases --------------------------------------------------------------------
XBIAS  iref vcm vcasn vcasp vbp vtail vbn iout vdd vss                pc_bias
VB2    vdd   vdd_b2  0
XBIAS2 vbp vcasp vcm vcasn2 vtail2 iout2 vdd_b2 vss                   pc_bias2

* ---- second divider's steered node ---------------------------------------------
VIO    iout2 iin2    0
XCF    vss   vss     iin2  vdd   sg13_hv_pmos  w=2u   l=1u   ng=1     $ as the divider's common-gate device

* ---- stage 2 pair and cascodes -------------------------------------------------
* pc_gain's devices at half the current: 45 tail units, a 100u/1u pair side
* and a 50u/1u cascode, with each output held 0.2 V below vcm, the downward
* swing that stage 2 must keep.
XT2    tail2 vtail2  vss   vss   sg13_hv_nmos  w=90u  l=2u   ng=45
XP2A   dp2   vcm     tail2 vss   sg13_hv_nmos  w=100u l=1u   ng=10
XP2B   dn2   vcm     tail2 vss   sg13_hv_nmos  w=100u l=1u   ng=10
XC2A   out2a vcasn2  dp2   vss   sg13_hv_nmos  w=50u  l=1u   ng=5
XC2B   out2b vcasn2  dn2   vss   sg13_hv_nmos  w=50u  l=1u   ng=5
BOUT   out2  0       V = v(vcm) - 0.2
VOA    out2  out2a   0
VOB    out2  out2b   0

* ---- window at rest ------------------------------------------------------------
* Stage 1's outputs sit at vcm through the half shunts, and the window passes
* normal-mode tails to two servo pairs.
ROP    vcm   o1p     300k
RON    vcm   o1n     300k
IDIV   vdd   gdiv    3.90625n
XMD    gdiv  gdiv    vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMA    ia    gdiv    vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMB    ib    gdiv    vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XSPA   vdd   vcm     oa    vss   sg13_hv_nmos  w=40u  l=5u   ng=4
XSPB   vdd   vcm     ob    vss   sg13_hv_nmos  w=40u  l=5u   ng=4
VWIN   vdd   vdd_win 0
XWIN   o1p o1n vcm ia ib oa ob vbp vdd_win vss                        pc_window

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vcm) v(vcasn2) v(tail2) v(dp2) v(out2a) i(voa) i(vob) i(vio) i(vb2) i(vwin)
tran 10n 20u 0 0.2u

meas tran vcm_v     avg v(vcm)    from=10u to=20u
meas tran vcasn2_v  avg v(vcasn2) from=10u to=20u
meas tran tail2_v   avg v(tail2)  from=10u to=20u
meas tran dp2_v     avg v(dp2)    from=10u to=20u
meas tran out2_v    avg v(out2a)  from=10u to=20u
meas tran half_a    avg i(voa)    from=10u to=20u
meas tran half_b    avg i(vob)    from=10u to=20u
meas tran iout2_a   avg i(vio)    from=10u to=20u
meas tran bias2_a   avg i(vb2)    from=10u to=20u
meas tran window_a  avg i(vwin)   from=10u to=20u

* ---- figures -------------------------------------------------------------------
let vcasn2_vcm_mv     = 1000 * (vcasn2_v - vcm_v)
let pair_vds_mv       = 1000 * (dp2_v - tail2_v)
let cascode_vds_mv    = 1000 * (out2_v - dp2_v)
let pair_margin_mv    = pair_vds_mv - 1000 * @n.xp2a.nsg13_hv_nmos[vdss]
let cascode_margin_mv = cascode_vds_mv - 1000 * @n.xc2a.nsg13_hv_nmos[vdss]
let itail2_ua         = 1e6 * (half_a + half_b)
let iout2_ua          = 1e6 * iout2_a
let bias2_ua          = 1e6 * bias2_a
let window_ua         = 1e6 * window_a
let added_ua          = bias2_ua + window_ua
echo "vcasn2_vcm_mv = $&vcasn2_vcm_mv"
echo "pair_vds_mv = $&pair_vds_mv"
echo "cascode_vds_mv = $&cascode_vds_mv"
echo "pair_margin_mv = $&pair_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "itail2_ua = $&itail2_ua"
echo "iout2_ua = $&iout2_ua"
echo "bias2_ua = $&bias2_ua"
echo "window_ua = $&window_ua"
echo "added_ua = $&added_ua"
.endc
.end
