* ------------------------------------------------------------------------------
* pc_reset.spice           reset detector and integrator preset window
* ------------------------------------------------------------------------------
.subckt pc_reset phib vbp holdb vdd vss

* ---- detect timer --------------------------------------------------------------
* Each timer charges its node from a copy of the 1 uA load bias while phi is
* high and is emptied while phi is low. A 20 ns test-mode pulse lifts the
* detect node by about 10 mV, so only reset carries it past the inverter.
XPA    na    vbp    vdd   vdd   sg13_hv_pmos  w=1u   l=2u    ng=1     $ 0.1 uA, a tenth of a 10u/2u load finger
XSA    fa    phib   na    vdd   sg13_hv_pmos  w=1u   l=0.4u  ng=1
XRA    fa    phib   vss   vss   sg13_hv_nmos  w=1u   l=0.45u ng=1     $ empties 0.2 pF in a few ns
XCA    fa    vss    cap_cmim  w=11.5u  l=11.5u                        $ 0.2 pF, about 3 us to vdd/2

* ---- window timer --------------------------------------------------------------
* The window closes about 35 us after the pulse goes high, so the servos
* have 100 us of their own reset loop left before the 150 us release.
* The slower discharge of fb keeps holdb high at reset release, when both
* timers empty at once.
XPB    nb    vbp    vdd   vdd   sg13_hv_pmos  w=1u   l=4u    ng=1     $ 0.05 uA
XSB    fb    phib   nb    vdd   sg13_hv_pmos  w=1u   l=0.4u  ng=1
XRB    fb    phib   vss   vss   sg13_hv_nmos  w=1u   l=2u    ng=1     $ 1.2 pF emptied in tens of ns
XCB    fb    vss    cap_cmim  w=28.6u  l=28.6u                        $ 1.2 pF, about 35 us to vdd/2

* ---- window logic --------------------------------------------------------------
* holdb is low from the detect time until the window time.
XN1    fan   fa     vss   vss   sg13_hv_nmos  w=1u   l=0.45u ng=1
XP1    fan   fa     vdd   vdd   sg13_hv_pmos  w=2u   l=0.4u  ng=1
XN2    a     fan    vss   vss   sg13_hv_nmos  w=1u   l=0.45u ng=1
XP2    a     fan    vdd   vdd   sg13_hv_pmos  w=2u   l=0.4u  ng=1
XN3    fbn   fb     vss   vss   sg13_hv_nmos  w=1u   l=0.45u ng=1
XP3    fbn   fb     vdd   vdd   sg13_hv_pmos  w=2u   l=0.4u  ng=1
XN4    holdb a      nm    vss   sg13_hv_nmos  w=1u   l=0.45u ng=1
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
