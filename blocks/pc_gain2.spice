* ------------------------------------------------------------------------------
* pc_gain2.spice           second gain stage at half current
* ------------------------------------------------------------------------------
.subckt pc_gain2 inp inn outp outn ctlp ctln vcm vcasn vcasp vbp vtail vdd vss

* ---- tail ----------------------------------------------------------------------
XMT    tail  vtail  vss   vss   sg13_hv_nmos  w=90u   l=2u  ng=45     $ 45 uA, 45 fingers of the 1 uA tail unit

* ---- input pair, cross-quad ----------------------------------------------------
* The pair sits at vcm, 1.8 to 2.16 V, since stage 1's outputs drive it.
XMA1   dp    inp    tail  vss   sg13_hv_nmos  w=25u   l=1u  ng=5      $ gm/ID 18.7 at 22.5 uA a side, 0.42 mS
XMB1   dn    inn    tail  vss   sg13_hv_nmos  w=25u   l=1u  ng=5
XMB2   dn    inn    tail  vss   sg13_hv_nmos  w=25u   l=1u  ng=5
XMA2   dp    inp    tail  vss   sg13_hv_nmos  w=25u   l=1u  ng=5
XMB3   dn    inn    tail  vss   sg13_hv_nmos  w=25u   l=1u  ng=5
XMA3   dp    inp    tail  vss   sg13_hv_nmos  w=25u   l=1u  ng=5
XMA4   dp    inp    tail  vss   sg13_hv_nmos  w=25u   l=1u  ng=5
XMB4   dn    inn    tail  vss   sg13_hv_nmos  w=25u   l=1u  ng=5

* ---- nmos cascodes -------------------------------------------------------------
* vcasn follows vcm by about 0.38 V (pc_bias2), so the pair keeps its VDS at 3.6 V.
XMCP   outn  vcasn  dp    vss   sg13_hv_nmos  w=50u   l=1u  ng=5      $ gm/ID 15 at 22.5 uA
XMCN   outp  vcasn  dn    vss   sg13_hv_nmos  w=50u   l=1u  ng=5

* ---- cascoded pmos loads -------------------------------------------------------
XMLP   lp    vbp    vdd   vdd   sg13_hv_pmos  w=130u  l=2u  ng=13     $ 13 uA, 13 fingers of the bias diode finger
XMLN   ln    vbp    vdd   vdd   sg13_hv_pmos  w=130u  l=2u  ng=13
XMKP   outp  vcasp  lp    lp    sg13_hv_pmos  w=100u  l=1u  ng=10     $ gm/ID 15, stage 1's density on vcasp
XMKN   outn  vcasp  ln    ln    sg13_hv_pmos  w=100u  l=1u  ng=10

* ---- injectors -----------------------------------------------------------------
* Half the tail less the loads leaves 9.5 uA for each injector. k R/2 is
* about 3.8, 0.28 of stage 1's, which puts f_hp2 near 0.28 f_hp1.
XRDP   vdd   sp     vss   rppd  w=2u  l=268u  b=0                  $ 34.8 kOhm, 134 squares, 0.66 V at 19 uA
XRDN   vdd   sn     vss   rppd  w=2u  l=268u  b=0
XMIP   outp  ctlp   sp    sp    sg13_hv_pmos  w=100u  l=2u  ng=10     $ gm/ID 13 at 9.5 uA, long for Rout
XMIN   outn  ctln   sn    sn    sg13_hv_pmos  w=100u  l=2u  ng=10

* ---- shunt ---------------------------------------------------------------------
XRSP   outp  vcm    vss   rppd  w=1u  l=635u  b=0                  $ R/2 = 165 kOhm, 635 squares
XRSN   outn  vcm    vss   rppd  w=1u  l=635u  b=0

* ---- wire load estimates -------------------------------------------------------
CWT    tail  vss  15f
CWDP   dp    vss  15f
CWDN   dn    vss  15f
CWLP   lp    vss  10f
CWLN   ln    vss  10f
CWSP   sp    vss  5f
CWSN   sn    vss  5f
CWOP   outp  vss  50f
CWON   outn  vss  50f
.ends pc_gain2
