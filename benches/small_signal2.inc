* ------------------------------------------------------------------------------
* small_signal2.inc        supplies, servo tails, biases and loads of stage 2
* ------------------------------------------------------------------------------
* The deck sets the input sources and the pc_core2 instance XCORE.
.include blocks/pc_bias.spice
.include blocks/pc_bias2.spice

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_src 0     dc {vdd} ac 0
RDD    vdd_src vdd   1
VSS    vss   0       0
IREF   vdd   iref    1u
RREF   vdd   iref    1g

* ---- servo tails at the divider's normal-mode current --------------------------
* A copy of the divider's output mirror sets the tails' source impedance.
IDIV   vdd   ndiv    3.906n
XMD    ndiv  ndiv    vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT1   itail1 ndiv   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT2   itail2 ndiv   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1

* ---- biases and the dividers' dump paths ---------------------------------------
XBIAS  iref vcm vcasn vcasp vbp vtail vbn iout vdd vss                pc_bias
XBIAS2 vbp vcasp vcm vcasn2 vtail2 iout2 vdd vss                     pc_bias2
XMI    vss   vss     iout  vdd   sg13_hv_pmos  w=2u   l=1u   ng=1
XMI2   vss   vss     iout2 vdd   sg13_hv_pmos  w=2u   l=1u   ng=1

* ---- loads ---------------------------------------------------------------------
CLP    outp  vss     {cload}
CLN    outn  vss     {cload}
