* ------------------------------------------------------------------------------
* pc_window.spice          window comparator that holds stage 2's servos
* ------------------------------------------------------------------------------
.subckt pc_window inp inn vcm ia ib oa ob vbp vdd vss

* Each comparator is a PMOS pair whose NMOS mirror load is 7:3 (10:3 for the
* common mode), so its output rises once one side carries that much more
* current. With the pairs in weak inversion the threshold is n UT ln(7/3),
* about 36 mV, and follows temperature as n UT does. The tails are copies of
* vbp, the gain stage's load bias, which is why vbp is a port.
*
* While holding, one unit of each mirror's output side is switched out, which
* lowers the threshold by about 6 mV. Stage 1's outputs carry about 1.5 mV
* rms of noise up to 100 kHz, and a tripping output kicks about 2 mV back
* onto them through the pair's drain overlap, against the trip. Without the
* hysteresis a slow crossing could hold and release several times.

* ---- differential, inp above inn -----------------------------------------------
XTP    sp     vbp    vdd   vdd   sg13_hv_pmos  w=5u   l=2u   ng=1   $ 0.5 uA, half a load finger
XAP    dap    inp    sp    sp    sg13_hv_pmos  w=60u  l=2u   ng=6   $ gm/ID 24, 120 um2, 0.41 mV sigma
XBP    op     inn    sp    sp    sg13_hv_pmos  w=60u  l=2u   ng=6
XDP    dap    dap    vss   vss   sg13_hv_nmos  w=3u   l=30u  ng=3   $ 3 units, gm/ID 9 at 50 nA, counts 9/24
XCP    op     dap    vss   vss   sg13_hv_nmos  w=6u   l=30u  ng=6   $ 6 units
XCPH   op     dap    hp    vss   sg13_hv_nmos  w=1u   l=30u  ng=1   $ seventh unit, off while holding
XSPH   hp     clr    vss   vss   sg13_hv_nmos  w=1u   l=1u   ng=1

* ---- differential, inn above inp -----------------------------------------------
XTN    sn     vbp    vdd   vdd   sg13_hv_pmos  w=5u   l=2u   ng=1   $ as XTP
XAN    dan    inn    sn    sn    sg13_hv_pmos  w=60u  l=2u   ng=6
XBN    on     inp    sn    sn    sg13_hv_pmos  w=60u  l=2u   ng=6
XDN    dan    dan    vss   vss   sg13_hv_nmos  w=3u   l=30u  ng=3
XCN    on     dan    vss   vss   sg13_hv_nmos  w=6u   l=30u  ng=6
XCNH   on     dan    hn    vss   sg13_hv_nmos  w=1u   l=30u  ng=1
XSNH   hn     clr    vss   vss   sg13_hv_nmos  w=1u   l=1u   ng=1

* ---- common mode above vcm ------------------------------------------------------
* Outputs and vcm sit on opposite sides, so each input sees one gate of each
* common-mode pair. The check is looser than the differential one and its
* devices are a sixth of the size.
XTH    sh     vbp    vdd   vdd   sg13_hv_pmos  w=2.5u l=2u   ng=1   $ 0.25 uA
XAHP   dah    inp    sh    sh    sg13_hv_pmos  w=10u  l=2u   ng=1   $ 20 um2, 1 mV sigma
XAHN   dah    inn    sh    sh    sg13_hv_pmos  w=10u  l=2u   ng=1
XBH    oh     vcm    sh    sh    sg13_hv_pmos  w=20u  l=2u   ng=2
XDH    dah    dah    vss   vss   sg13_hv_nmos  w=3u   l=30u  ng=3   $ 3 units
XCH    oh     dah    vss   vss   sg13_hv_nmos  w=9u   l=30u  ng=9   $ 9 units
XCHH   oh     dah    hh    vss   sg13_hv_nmos  w=1u   l=30u  ng=1   $ tenth unit, off while holding
XSHH   hh     clr    vss   vss   sg13_hv_nmos  w=1u   l=1u   ng=1

* ---- common mode below vcm ------------------------------------------------------
XTL    sl     vbp    vdd   vdd   sg13_hv_pmos  w=2.5u l=2u   ng=1   $ as XTH
XAL    dal    vcm    sl    sl    sg13_hv_pmos  w=20u  l=2u   ng=2
XBLP   ol     inp    sl    sl    sg13_hv_pmos  w=10u  l=2u   ng=1
XBLN   ol     inn    sl    sl    sg13_hv_pmos  w=10u  l=2u   ng=1
XDL    dal    dal    vss   vss   sg13_hv_nmos  w=3u   l=30u  ng=3
XCL    ol     dal    vss   vss   sg13_hv_nmos  w=9u   l=30u  ng=9
XCLH   ol     dal    hl    vss   sg13_hv_nmos  w=1u   l=30u  ng=1
XSLH   hl     clr    vss   vss   sg13_hv_nmos  w=1u   l=1u   ng=1

* ---- any comparator holds ------------------------------------------------------
* clr is high while every comparator output is low. It draws current only
* while holding.
XPU    clr    vbp    vdd   vdd   sg13_hv_pmos  w=1u   l=2u   ng=1   $ 0.1 uA
XNP    clr    op     vss   vss   sg13_hv_nmos  w=1u   l=1u   ng=1
XNN    clr    on     vss   vss   sg13_hv_nmos  w=1u   l=1u   ng=1
XNH    clr    oh     vss   vss   sg13_hv_nmos  w=1u   l=1u   ng=1
XNL    clr    ol     vss   vss   sg13_hv_nmos  w=1u   l=1u   ng=1

* ---- switch drivers ------------------------------------------------------------
XI1P   hold   clr    vdd   vdd   sg13_hv_pmos  w=1u   l=1u   ng=1
XI1N   hold   clr    vss   vss   sg13_hv_nmos  w=1u   l=1u   ng=1
XI2P   pass   hold   vdd   vdd   sg13_hv_pmos  w=1u   l=1u   ng=1
XI2N   pass   hold   vss   vss   sg13_hv_nmos  w=1u   l=1u   ng=1

* ---- tail steering -------------------------------------------------------------
* The dummies follow vcm as the servo pairs' sources do, so ia and ib stay
* within about 10 mV whichever way they are steered, and the divider's
* mirrors never leave saturation. A held servo tail floats up until its pair
* carries nothing. The switch edges and that rise move about 9 fC through a
* servo pair, about 2 us of normal-mode tail.
XRA    vdd    vcm    dma   vss   sg13_hv_nmos  w=8u   l=1u   ng=1   $ W/L of a servo pair, 40u/5u
XRB    vdd    vcm    dmb   vss   sg13_hv_nmos  w=8u   l=1u   ng=1
XSA    oa     pass   ia    vss   sg13_hv_nmos  w=1u   l=0.45u ng=1  $ 2.5 kOhm, 10 uV at 3.9 nA
XSB    ob     pass   ib    vss   sg13_hv_nmos  w=1u   l=0.45u ng=1
XHA    dma    hold   ia    vss   sg13_hv_nmos  w=1u   l=0.45u ng=1
XHB    dmb    hold   ib    vss   sg13_hv_nmos  w=1u   l=0.45u ng=1

* ---- wire load estimates -------------------------------------------------------
CWIP   inp    vss  10f
CWIN   inn    vss  10f
CWV    vcm    vss  10f
CWB    vbp    vss  10f
CWDP   dap    vss  5f
CWDN   dan    vss  5f
CWDH   dah    vss  5f
CWDL   dal    vss  5f
CWOP   op     vss  5f
CWON   on     vss  5f
CWOH   oh     vss  5f
CWOL   ol     vss  5f
CWC    clr    vss  10f
CWH    hold   vss  10f
CWP    pass   vss  10f
CWA    ia     vss  10f
CWBB   ib     vss  10f
CWOA   oa     vss  20f
CWOB   ob     vss  20f
.ends pc_window
