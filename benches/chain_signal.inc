* ------------------------------------------------------------------------------
* chain_signal.inc         both stages with biases, window, tails and loads
* ------------------------------------------------------------------------------
* The deck sets the input sources on inp and inn. Stage 1's outputs are o1p
* and o1n, the chain's outp and outn, and the four servo outputs ctl1p, ctl1n,
* ctl2p and ctl2n.

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_src 0     dc {vdd} ac 0
RDD    vdd_src vdd   1
VSS    vss   0       0
IREF   vdd   iref    1u
RREF   vdd   iref    1g

* ---- servo tails at the divider's normal-mode current --------------------------
* Copies of the divider's output mirror set the tails' source impedance.
* Stage 2's pass the window.
IDIV   vdd   ndiv    3.906n
XMD    ndiv  ndiv    vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT1   itail1 ndiv   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT2   itail2 ndiv   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT3   idiv3 ndiv    vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT4   idiv4 ndiv    vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1

* ---- biases and the dividers' dump paths ---------------------------------------
XBIAS  iref vcm vcasn vcasp vbp vtail vbn iout vdd vss                pc_bias
XBIAS2 vbp vcasp vcm vcasn2 vtail2 iout2 vdd vss                     pc_bias2
XMI    vss   vss     iout  vdd   sg13_hv_pmos  w=2u   l=1u   ng=1
XMI2   vss   vss     iout2 vdd   sg13_hv_pmos  w=2u   l=1u   ng=1

* ---- both stages and the window ------------------------------------------------
XCORE  inp inn o1p o1n ctl1p ctl1n ctl1p ctl1n vcm vcasn vcasp vbp vtail vbn
+      itail1 itail2 vdd vdd vss                                     pc_core
XCORE2 o1p o1n outp outn ctl2p ctl2n ctl2p ctl2n vcm vcasn2 vcasp vbp vtail2 vbn
+      itail3 itail4 vdd vdd vss                                     pc_core2
XWIN   o1p o1n vcm idiv3 idiv4 itail3 itail4 vbp vdd vss             pc_window

* ---- loads, stage 1's load and wiring -------------------------------------------
CLP    outp  vss     {cload}
CLN    outn  vss     {cload}
XCO1P  o1p   vss     cap_cmim  w=31.6u  l=31.6u
XCO1N  o1n   vss     cap_cmim  w=31.6u  l=31.6u
CWO1P  o1p   vss     60f
CWO1N  o1n   vss     60f
