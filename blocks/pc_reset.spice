* ------------------------------------------------------------------------------
* pc_reset.spice           reset detector and integrator preset window
* ------------------------------------------------------------------------------
.subckt pc_reset phi phib vbp holdb vdd vss

* ---- detect timer --------------------------------------------------------------
* Each timer's current source runs all the time and is steered into its
* node while phi is high and to vss while it is low, so its drain stays near
* one threshold above vss in test and normal mode. A source switched off and
* on would swing its drain by vdd at every pulse and kick vbp, the gain
* stage's load bias. A 20 ns test-mode pulse lifts the detect node by 20 to
* 30 mV, so only reset carries it past the inverter.
XPA    na    vbp    vdd   vdd   sg13_hv_pmos  w=1u   l=10u   ng=1     $ 20 nA, 1/50 of a 10u/2u load finger
XSA    fa    phib   na    vdd   sg13_hv_pmos  w=1u   l=0.4u  ng=1     $ shortest hv switch, least charge into fa
XDA    vss   phi    na    vdd   sg13_hv_pmos  w=1u   l=0.4u  ng=1     $ as XSA, so na sits alike in both states
XRA    fa    phib   vss   vss   sg13_hv_nmos  w=1u   l=0.45u ng=1     $ empties fa within the pulse gap
XCA    fa    vss    cap_cmim  w=5.2u  l=5.2u                          $ 40 fF, about 4 us to vdd/2

* ---- window timer --------------------------------------------------------------
* The window closes about 40 us after the pulse goes high, so the servos
* have 100 us of their own reset loop left before the 150 us release.
* The slower discharge of fb keeps holdb high at reset release, when both
* timers empty at once.
XPB    nb    vbp    vdd   vdd   sg13_hv_pmos  w=1u   l=20u   ng=1     $ 10 nA, 1/100 of a load finger
XSB    fb    phib   nb    vdd   sg13_hv_pmos  w=1u   l=0.4u  ng=1     $ as XSA
XDB    vss   phi    nb    vdd   sg13_hv_pmos  w=1u   l=0.4u  ng=1     $ as XDA
XRB    fb    phib   vss   vss   sg13_hv_nmos  w=1u   l=2u    ng=1     $ slower than XRA
XCB    fb    vss    cap_cmim  w=12.5u  l=12.5u                        $ 0.23 pF, about 40 us to vdd/2

* ---- window logic --------------------------------------------------------------
* holdb is low from the detect time until the window time.
XN1    fan   fa     vss   vss   sg13_hv_nmos  w=1u   l=0.45u ng=1     $ minimum inverter, trips near vdd/2
XP1    fan   fa     vdd   vdd   sg13_hv_pmos  w=2u   l=0.4u  ng=1     $ twice XN1 for the lower hole mobility
XN2    a     fan    vss   vss   sg13_hv_nmos  w=1u   l=0.45u ng=1
XP2    a     fan    vdd   vdd   sg13_hv_pmos  w=2u   l=0.4u  ng=1
XN3    fbn   fb     vss   vss   sg13_hv_nmos  w=1u   l=0.45u ng=1
XP3    fbn   fb     vdd   vdd   sg13_hv_pmos  w=2u   l=0.4u  ng=1
XN4    holdb a      nm    vss   sg13_hv_nmos  w=1u   l=0.45u ng=1     $ minimum gate, holdb drives two 1u/1u gates
XN5    nm    fbn    vss   vss   sg13_hv_nmos  w=1u   l=0.45u ng=1
XP4    holdb a      vdd   vdd   sg13_hv_pmos  w=2u   l=0.4u  ng=1
XP5    holdb fbn    vdd   vdd   sg13_hv_pmos  w=2u   l=0.4u  ng=1

* ---- wire load estimates -------------------------------------------------------
CWA    fa    vss  3f
CWB    fb    vss  3f
CWN    fan   vss  2f
CWL    a     vss  2f
CWF    fbn   vss  2f
.ends pc_reset
