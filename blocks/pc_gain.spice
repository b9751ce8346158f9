* ------------------------------------------------------------------------------
* pc_gain.spice            telescopic cascode gain stage with injectors
* ------------------------------------------------------------------------------
.subckt pc_gain inp inn outp outn ctlp ctln vcm vcasn vcasp vbp vtail vdd vss

* ---- tail ----------------------------------------------------------------------
XMT    tail  vtail  vss   vss   sg13_hv_nmos  w=180u  l=2u  ng=90     $ 90 uA, 90 fingers of the 1 uA bias diode

* ---- input pair, cross-quad ----------------------------------------------------
* Units are placed A1 B1 B2 A2 over B3 A3 A4 B4, so each side shares one centroid.
XMA1   dp    inp    tail  vss   sg13_hv_nmos  w=50u   l=1u  ng=10     $ gm/ID 18.5 at 45 uA a side
XMB1   dn    inn    tail  vss   sg13_hv_nmos  w=50u   l=1u  ng=10
XMB2   dn    inn    tail  vss   sg13_hv_nmos  w=50u   l=1u  ng=10
XMA2   dp    inp    tail  vss   sg13_hv_nmos  w=50u   l=1u  ng=10
XMB3   dn    inn    tail  vss   sg13_hv_nmos  w=50u   l=1u  ng=10
XMA3   dp    inp    tail  vss   sg13_hv_nmos  w=50u   l=1u  ng=10
XMA4   dp    inp    tail  vss   sg13_hv_nmos  w=50u   l=1u  ng=10
XMB4   dn    inn    tail  vss   sg13_hv_nmos  w=50u   l=1u  ng=10

* ---- nmos cascodes -------------------------------------------------------------
XMCP   outn  vcasn  dp    vss   sg13_hv_nmos  w=100u  l=1u  ng=10     $ gm/ID 15, holds dp 0.3 V above the tail
XMCN   outp  vcasn  dn    vss   sg13_hv_nmos  w=100u  l=1u  ng=10

* ---- cascoded pmos loads -------------------------------------------------------
XMLP   lp    vbp    vdd   vdd   sg13_hv_pmos  w=270u  l=2u  ng=27     $ 27 uA, 27 fingers of the bias diode finger
XMLN   ln    vbp    vdd   vdd   sg13_hv_pmos  w=270u  l=2u  ng=27
XMKP   outp  vcasp  lp    lp    sg13_hv_pmos  w=200u  l=1u  ng=20     $ gm/ID 12, own well against body effect
XMKN   outn  vcasp  ln    ln    sg13_hv_pmos  w=200u  l=1u  ng=20

* ---- injectors -----------------------------------------------------------------
* Rdeg is 17.5 kOhm typical, so 34 uA drops 0.65 V at wcs and 0 C.
XRDP   vdd   sp     vss   rppd  w=2u  l=134u  b=0                  $ 17.5 kOhm, 67 squares
XRDN   vdd   sn     vss   rppd  w=2u  l=134u  b=0
XMIP   outp  ctlp   sp    sp    sg13_hv_pmos  w=200u  l=2u  ng=20     $ gm/ID 13 at 18 uA, long for Rout
XMIN   outn  ctln   sn    sn    sg13_hv_pmos  w=200u  l=2u  ng=20

* ---- shunt ---------------------------------------------------------------------
XRSP   outp  vcm    vss   rppd  w=1u  l=1155u  b=0                 $ R/2 = 300 kOhm, 1155 squares
XRSN   outn  vcm    vss   rppd  w=1u  l=1155u  b=0
.ends pc_gain
