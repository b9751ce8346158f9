* ------------------------------------------------------------------------------
* pc_divider.spice         duty-cycle divider of the 1 uA copy
* ------------------------------------------------------------------------------
.subckt pc_divider iin phi phib itail1 itail2 vdd vss

* ---- switch pair ---------------------------------------------------------------
XSF    sf    phi    iin   vss   sg13_hv_nmos  w=1u   l=0.45u  ng=1    $ 1 uA to the filter
XSD    sd    phib   iin   vss   sg13_hv_nmos  w=1u   l=0.45u  ng=1    $ 1 uA to the dump

* ---- common-gate pair ----------------------------------------------------------
* Both sources sit one matched VSG above vss while they carry the 1 uA, so iin
* stays put whichever side conducts and whatever the filter node does.
XCF    filt  vss    sf    vdd   sg13_hv_pmos  w=2u   l=1u     ng=1    $ VSG 1.48 V at 1 uA
XCD    vss   vss    sd    vdd   sg13_hv_pmos  w=2u   l=1u     ng=1

* ---- averaging node ------------------------------------------------------------
* The pulses land on XC1 and the drain of XMD only. A follower drives the mirror
* gates, so neither their capacitance nor the ripple filter's is discharged by
* the 3.9 nA through XMD after reset release.
XC1    filt  vss    cap_cmim  w=16u  l=16u                            $ 0.38 pF, 46 mV a pulse
XMD    filt  buf    vss   vss   sg13_hv_nmos  w=10u  l=12u    ng=1    $ 120 um2, matched to XM1, XM2

* ---- gate follower -------------------------------------------------------------
* XS carries about 35 times the XMD current so that buf keeps up with filt as
* the tail falls after reset. With XS half as wide the normal-mode tail
* undershoots by a third and settles twice as late. The pair draws 34 uA
* in reset, 2.3 uA in test mode and 0.16 uA in normal mode.
XF     vdd   filt   buf   vss   sg13_hv_nmos  w=10u  l=1u     ng=1
XS     buf   buf    vss   vss   sg13_hv_nmos  w=26u  l=1u     ng=1

* ---- ripple filter -------------------------------------------------------------
* The filter sits outside the loop, whose speed scales with the mode's current,
* so it cannot ring in test mode or reset.
XRM1   buf   vdd    mid   vss   sg13_hv_nmos  w=0.3u l=100u   ng=1    $ 1.3 MOhm
XC2    mid   vss    cap_cmim  w=22u  l=22u                            $ 0.73 pF
XRM2   mid   vdd    nr    vss   sg13_hv_nmos  w=0.3u l=100u   ng=1    $ 2.7 MOhm in two
XRM3   nr    vdd    gate  vss   sg13_hv_nmos  w=0.3u l=100u   ng=1

* ---- output mirror -------------------------------------------------------------
XM1    itail1 gate  vss   vss   sg13_hv_nmos  w=10u  l=12u    ng=1    $ 120 um2
XM2    itail2 gate  vss   vss   sg13_hv_nmos  w=10u  l=12u    ng=1

* ---- wire load estimates -------------------------------------------------------
CWI    iin   vss  5f
CWF    sf    vss  3f
CWD    sd    vss  3f
CWL    filt  vss  20f
CWB    buf   vss  10f
CWM    mid   vss  10f
CWG    gate  vss  20f
.ends pc_divider
