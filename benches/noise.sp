* noise: input-referred noise estimate, 1 kHz to 100 kHz
* ------------------------------------------------------------------------------
* noise.sp                 input-referred noise estimate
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
VIP    sp    cm      dc 0 ac 1
VIN    sn    cm      dc 0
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

* The servo nodes need a long pseudo-transient for their operating point.
optran 0 0 0 10u 100m 0

* The pulses that clock the servo tails are absent here, so this is the
* small-signal estimate of a clocked circuit. It includes the 1 kOhm source
* resistances.
noise v(outp, outn) vip dec 20 1k 100k
setplot noise2
let vn_uv = inoise_total * 1e6
let vn_out_uv = onoise_total * 1e6
print vn_uv vn_out_uv
.endc
.end
