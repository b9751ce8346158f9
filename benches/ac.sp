* ac: differential gain and upper -3 dB frequency of the core
* ------------------------------------------------------------------------------
* ac.sp                    gain and bandwidth of the core
* ------------------------------------------------------------------------------
.include blocks/pc_core.spice

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_src 0     {vdd}
RDD    vdd_src vdd   1
VSS    vss   0       0
IREF   vdd   iref    1u
RREF   vdd   iref    1g

* ---- input, 1.6 V common mode through the sensor resistance --------------------
VCM    cm    0       1.6
VIP    sp    cm      dc 0 ac 0.5
VIN    sn    cm      dc 0 ac -0.5
RSP    sp    inp     1k
RSN    sn    inn     1k

* ---- servo tails at the divider's normal-mode current --------------------------
* A copy of the divider's output mirror sets the tails' source impedance.
IDIV   vdd   ndiv    3.906n
XMD    ndiv  ndiv    vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT1   itail1 ndiv   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT2   itail2 ndiv   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1

* ---- device under test ---------------------------------------------------------
XBIAS  iref vcm vcasn vcasp vbp vtail vbn iout vdd vss                pc_bias
XCORE  inp inn outp outn vcm vcasn vcasp vbp vtail vbn itail1 itail2 vdd vss  pc_core
XMI    vss   vss     iout  vdd   sg13_hv_pmos  w=2u   l=1u   ng=1   $ the divider's dump path

* ---- loads ---------------------------------------------------------------------
CLP    outp  vss     {cload}
CLN    outn  vss     {cload}

.control
set num_threads=1

* Newton and stepping fail on the nanoamp servo nodes, and the default
* 10 us transient operating point stops long before the servos settle, which
* left the slow corner railed. A 100 ms pseudo-transient lets them settle.
optran 0 0 0 10u 100m 0

ac dec 40 10 10meg
let vd = db(v(outp) - v(outn))
meas ac gain_db find vd at=20e3
meas ac gain_peak max vd
let g3 = gain_peak - 3
meas ac f3db_hz when vd=g3 fall=last
meas ac fhp_hz when vd=g3 rise=1
.endc
.end
