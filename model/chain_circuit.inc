* ------------------------------------------------------------------------------
* chain_circuit.inc        both stages, biases, window and tails of the chain
* ------------------------------------------------------------------------------
* model/blocks.py fills the fields between at signs and writes it into
* $SIGNOFF_DIR beside chain_op.sp and chain.sp, which include it.

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_src 0     dc {vdd} ac 0
RDD    vdd_src vdd   1
VSS    vss   0       0
IREF   vdd   iref    1u
RREF   vdd   iref    1g

* ---- servo tails at the dividers' measured currents ----------------------------
* Each tail comes through a copy of the divider's output mirror, as in the ac
* bench, and stage 2's pass the window as in the chain.
IDIV1  vdd   ndiv1   @TAIL1@
IDIV2  vdd   ndiv2   @TAIL2@
IDIV3  vdd   ndiv3   @TAIL3@
IDIV4  vdd   ndiv4   @TAIL4@
XMD1   ndiv1 ndiv1   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMD2   ndiv2 ndiv2   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMD3   ndiv3 ndiv3   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMD4   ndiv4 ndiv4   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT1   itail1 ndiv1  vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT2   itail2 ndiv2  vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT3   idiv3 ndiv3   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT4   idiv4 ndiv4   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1

* ---- biases, with each stage's shunt current read at its vcm port --------------
XBIAS  iref vcm vcasn vcasp vbp vtail vbn iout vdd vss                pc_bias
XBIAS2 vbp vcasp vcm vcasn2 vtail2 iout2 vdd vss                     pc_bias2
VSHNT1 vcm1  vcm     0
VSHNT2 vcm2  vcm     0
XMI    vss   vss     iout  vdd   sg13_hv_pmos  w=2u   l=1u   ng=1
XMI2   vss   vss     iout2 vdd   sg13_hv_pmos  w=2u   l=1u   ng=1

* ---- input through the sensor resistance ---------------------------------------
VCM    cm    0       1.6
VIP    sp    cm      dc 0 ac 0.5
VIN    sn    cm      dc 0 ac 0.5 180
RSP    sp    inp     1k
RSN    sn    inn     1k

* ---- stage 1, each loop closed through a 0 V break -----------------------------
XCORE  inp inn o1p o1n gate1p gate1n servo1p servo1n vcm1 vcasn vcasp vbp vtail vbn
+      itail1 itail2 vdd vdd vss  pc_core
VBRK1P gate1p servo1p dc 0 ac 0
VBRK1N gate1n servo1n dc 0 ac 0 180
ITEST1 vss   o1p     dc 0 ac 0

* ---- stage 1's load in the chain -----------------------------------------------
XCO1P  o1p   vss     cap_cmim  w=31.6u  l=31.6u
XCO1N  o1n   vss     cap_cmim  w=31.6u  l=31.6u
CWO1P  o1p   vss     60f
CWO1N  o1n   vss     60f
XWIN   o1p o1n vcm idiv3 idiv4 itail3 itail4 vbp vdd vss             pc_window

* ---- stage 2, loops closed likewise --------------------------------------------
XCORE2 o1p o1n outp outn gate2p gate2n servo2p servo2n vcm2 vcasn2 vcasp vbp vtail2 vbn
+      itail3 itail4 vdd vdd vss  pc_core2
VBRK2P gate2p servo2p dc 0 ac 0
VBRK2N gate2n servo2n dc 0 ac 0 180
ITEST2 vss   outp    dc 0 ac 0
CLP    outp  vss     {cload}
CLN    outn  vss     {cload}
