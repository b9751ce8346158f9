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

* ---- filter diode --------------------------------------------------------------
* The cap sits on the diode node itself, so a pulse moves it by 9 mV and the
* diode averages charge rather than gate voltage.
XMD    filt  filt   vss   vss   sg13_hv_nmos  w=10u  l=12u    ng=1    $ 120 um2, 3.9 nA to 1 uA
XC1    filt  vss    cap_cmim  w=38u  l=38u                            $ 2.17 pF, 9 mV a pulse

* ---- ripple filter -------------------------------------------------------------
* The second section's capacitance is the mirror gates alone, 0.32 pF.
XRM1   filt  vdd    mid   vss   sg13_hv_nmos  w=0.3u l=90u    ng=1    $ 1.2 MOhm
XC2    mid   vss    cap_cmim  w=16u  l=16u                            $ 0.38 pF
XRM2   mid   vdd    nr    vss   sg13_hv_nmos  w=0.3u l=90u    ng=1    $ 2.4 MOhm in two
XRM3   nr    vdd    gate  vss   sg13_hv_nmos  w=0.3u l=90u    ng=1

* ---- output mirror -------------------------------------------------------------
XM1    itail1 gate  vss   vss   sg13_hv_nmos  w=10u  l=12u    ng=1    $ 120 um2
XM2    itail2 gate  vss   vss   sg13_hv_nmos  w=10u  l=12u    ng=1

* ---- wire load estimates -------------------------------------------------------
CWI    iin   vss  5f
CWF    sf    vss  3f
CWD    sd    vss  3f
CWL    filt  vss  20f
CWM    mid   vss  10f
CWG    gate  vss  20f
.ends pc_divider
