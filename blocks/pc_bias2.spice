* ------------------------------------------------------------------------------
* pc_bias2.spice           stage 2 tail, cascode and divider biases
* ------------------------------------------------------------------------------
.subckt pc_bias2 vbp vcasp vcm vcasn2 vtail2 iout vdd vss

* ---- tail reference ------------------------------------------------------------
* Stage 2's tail copies XMN1 in 45 units of the same 2u/2u, and its loads are
* cascoded fingers of vbp. XMP1C holds these fingers near the loads' drain
* voltage, so the injector's standing current, half the tail less a load,
* rests on unit matching alone. Six units give about 1.7% of tail sigma.
XMP1   nt     vbp    vdd   vdd   sg13_hv_pmos  w=60u  l=2u   ng=6   $ six load fingers, 6 uA
XMP1C  vtail2 vcasp  nt    nt    sg13_hv_pmos  w=60u  l=1u   ng=6   $ as the load cascodes, own well
XMN1   vtail2 vtail2 vss   vss   sg13_hv_nmos  w=12u  l=2u   ng=6   $ six tail units, 1:7.5 to the 45 uA tail

* ---- cascode bias that follows vcm ---------------------------------------------
* XMN3 runs at the current density of stage 2's pair, so rt sits at the
* pair's common source over supply, process and temperature. vcasn2 is one
* strongly inverted VGS above it, 0.38 V above vcm at tt. Lower, the pair
* leaves saturation at the fast corner; higher, the cascode does at 0.2 V
* below vcm.
XMP2   vcasn2 vbp    vdd   vdd   sg13_hv_pmos  w=10u  l=2u   ng=1   $ 1 uA, one load finger
XMN2   vcasn2 vcasn2 rt    vss   sg13_hv_nmos  w=1u   l=7u   ng=1   $ gm/ID 5, VGS 0.38 V over XMN3's
XMN3   vdd    vcm    rt    vss   sg13_hv_nmos  w=4.5u l=1u   ng=1   $ 1 uA, 0.22 uA/um as stage 2's pair
XMN4   rt     vtail2 vss   vss   sg13_hv_nmos  w=4u   l=2u   ng=2   $ two tail units, 2 uA

* ---- cascoded 1 uA copy for the second divider ---------------------------------
XMP4   ncp    vbp    vdd   vdd   sg13_hv_pmos  w=10u  l=2u   ng=1   $ 1 uA, one load finger
XMP4C  iout   vcasp  ncp   ncp   sg13_hv_pmos  w=10u  l=1u   ng=1   $ keeps the steered node a few fF

* ---- wire load estimates -------------------------------------------------------
CWT    vtail2 vss  20f
CWN    vcasn2 vss  20f
CWR    rt     vss  5f
CWP    nt     vss  5f
CWI    ncp    vss  5f
.ends pc_bias2
