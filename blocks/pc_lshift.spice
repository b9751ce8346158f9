* ------------------------------------------------------------------------------
* pc_lshift.spice          1.2 V to 3.3 V level shifter, complementary
* ------------------------------------------------------------------------------
.subckt pc_lshift in phi phib vdd_logic vdd vss

* ---- complement on vdd_logic ---------------------------------------------------
XINV   inb   in     vdd_logic vss  sg13g2_inv_2

* ---- cross-coupled latch -------------------------------------------------------
* The pull-downs see only the logic swing, 1.08 V at the slow corner, and must
* still beat a fully-on pmos held at 3.6 V, so they are wide and short.
XMN1   a     in     vss   vss   sg13_hv_nmos  w=12u   l=0.45u  ng=3   $ 330 uA at 1.08 V gate, ss 0 C
XMN2   b     inb    vss   vss   sg13_hv_nmos  w=12u   l=0.45u  ng=3   $ as XMN1
XMP1   a     b      vdd   vdd   sg13_hv_pmos  w=1u    l=0.4u   ng=1   $ 205 uA from 3.6 V, ss 0 C
XMP2   b     a      vdd   vdd   sg13_hv_pmos  w=1u    l=0.4u   ng=1   $ as XMP1

* ---- power-up state ------------------------------------------------------------
* The logic's pulse has no hold on the latch below the hv nmos threshold, so
* the latch is made to power up in reset, as the pulse then stands. b rises
* with vdd and a stays low before the pmos conduct. Left to mismatch, it came
* up either way and flipped in the middle of the supply ramp.
XCB    b     vdd    cap_cmim  w=2.6u  l=2.6u                          $ 10 fF, b at 0.6 vdd before the pmos conduct
XCA    a     vss    cap_cmim  w=2.6u  l=2.6u                          $ 10 fF, loads a as XCB loads b

* ---- first inverters -----------------------------------------------------------
XMN3   c     b      vss   vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1   $ light load on the latch
XMP3   c     b      vdd   vdd   sg13_hv_pmos  w=2u    l=0.4u   ng=1
XMN4   d     a      vss   vss   sg13_hv_nmos  w=1u    l=0.45u  ng=1
XMP4   d     a      vdd   vdd   sg13_hv_pmos  w=2u    l=0.4u   ng=1

* ---- edge aligner --------------------------------------------------------------
* The latch node that falls moves ahead of the one that rises, so phib leaves ahead of
* phi. Cross-coupled inverters at 60 % of the drivers pull c and d toward one
* crossing time.
XMN7   c     d      vss   vss   sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XMP7   c     d      vdd   vdd   sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XMN8   d     c      vss   vss   sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XMP8   d     c      vdd   vdd   sg13_hv_pmos  w=1.2u  l=0.4u   ng=1

* ---- output drivers ------------------------------------------------------------
XMN5   phi   c      vss   vss   sg13_hv_nmos  w=4u    l=0.45u  ng=2   $ 0.15 ns edges into 30 fF
XMP5   phi   c      vdd   vdd   sg13_hv_pmos  w=8u    l=0.4u   ng=2
XMN6   phib  d      vss   vss   sg13_hv_nmos  w=4u    l=0.45u  ng=2
XMP6   phib  d      vdd   vdd   sg13_hv_pmos  w=8u    l=0.4u   ng=2

* ---- wire load estimates -------------------------------------------------------
CWI    inb   vss  3f
CWA    a     vss  3f
CWB    b     vss  3f
CWC    c     vss  3f
CWD    d     vss  3f

.ends pc_lshift
