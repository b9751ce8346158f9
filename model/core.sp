* model core: operating point and ac of the gain stage and both servos
* ------------------------------------------------------------------------------
* core.sp                  gain stage and servo blocks for the model
* ------------------------------------------------------------------------------
* model/blocks.py fills the fields between at signs and runs it in $SIGNOFF_DIR.
.include @HEADER@
.include @NETLIST@

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_src 0     dc {vdd} ac 0
RDD    vdd_src vdd   1
VSS    vss   0       0
IREF   vdd   iref    1u
RREF   vdd   iref    1g

* ---- servo tails at the divider's measured currents ----------------------------
* Each tail comes through a copy of the divider's output mirror, as in the ac
* bench, but at the current that the divider block gave at this corner.
IDIV1  vdd   ndiv1   @TAIL1@
IDIV2  vdd   ndiv2   @TAIL2@
XMD1   ndiv1 ndiv1   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMD2   ndiv2 ndiv2   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT1   itail1 ndiv1  vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT2   itail2 ndiv2  vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1

* ---- bias, with the shunt current read at vcm ----------------------------------
XBIAS  iref vcmbias vcasn vcasp vbp vtail vbn iout vdd vss            pc_bias
VSHUNT vcm   vcmbias 0
XMI    vss   vss     iout  vdd   sg13_hv_pmos  w=2u   l=1u   ng=1

* ---- input through the sensor resistance ---------------------------------------
VCM    cm    0       1.6
VIP    sp    cm      dc 0 ac 0.5
VIN    sn    cm      dc 0 ac 0.5 180
RSP    sp    inp     1k
RSN    sn    inn     1k

* ---- loads and the test current at outp ----------------------------------------
CLP    outp  vss     {cload}
CLN    outn  vss     {cload}
ITEST  vss   outp    dc 0 ac 0

* ---- core, each loop closed through a 0 V break --------------------------------
XCORE  inp inn outp outn gatep gaten servop servon vcm vcasn vcasp vbp vtail vbn
+      itail1 itail2 vdd vdd vss  pc_core
VBRKP  gatep servop  dc 0 ac 0
VBRKN  gaten servon  dc 0 ac 0 180

* ---- compensation capacitor alone ----------------------------------------------
VCC    cc    0       dc 0 ac 1
@CAPACITOR@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A pseudo-transient with trap ends in a ringing state, not at rest: at tt the
* pair currents summed to 0.25 uA less than the tail. Gear ends at rest, and
* 1 pS from each node carries it through on the extracted core, as in the loop
* bench.
option method=gear rshunt=1e12
optran 0 0 0 10u 100m 0

* ---- operating point, normal tail ----------------------------------------------
op
let outp_v  = v(outp)
let outn_v  = v(outn)
let vcm_v   = v(vcm)
let gatep_v = v(gatep)
let gaten_v = v(gaten)
print outp_v
print outn_v
print vcm_v
print gatep_v
print gaten_v
@PROBES_NORMAL@

* ---- input drive, loops closed -------------------------------------------------
ac dec 20 2 20meg
let vod = v(outp) - v(outn)
let vgd = v(gatep) - v(gaten)
wrdata normal_input.txt vod vgd

* ---- drive at the breaks, input at rest ----------------------------------------
alter vip acmag = 0
alter vin acmag = 0
alter vbrkp acmag = 0.5
alter vbrkn acmag = 0.5
ac dec 20 2 20meg
let vod = v(outp) - v(outn)
let vgd = v(gatep) - v(gaten)
wrdata normal_gate.txt vod vgd

* ---- current into outp alone ---------------------------------------------------
* One-sided, so the difference of the outputs gives the differential impedance
* and the shunt current at vcm gives R/2.
alter vbrkp acmag = 0
alter vbrkn acmag = 0
alter itest acmag = 1
ac dec 20 2 20meg
let vod = v(outp) - v(outn)
let vgd = v(gatep) - v(gaten)
let vcmo = (v(outp) + v(outn)) / 2 - v(vcm)
let ishunt = i(vshunt)
let icc = i(vcc)
wrdata normal_current.txt vod vgd vcmo ishunt icc

* ---- test-mode tail, input drive -----------------------------------------------
alter itest acmag = 0
alter vip acmag = 0.5
alter vin acmag = 0.5
alter idiv1 dc = @TEST1@
alter idiv2 dc = @TEST2@
ac dec 20 2 20meg
let vod = v(outp) - v(outn)
let vgd = v(gatep) - v(gaten)
wrdata test_input.txt vod vgd
@PROBES_TEST@
.endc
.end
