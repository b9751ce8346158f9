* model injector 2: stage 2 injector current and servo output swing
* ------------------------------------------------------------------------------
* injector2.sp             stage 2 injector range and servo swing for the model
* ------------------------------------------------------------------------------
* model/blocks.py fills the fields between at signs and runs it in $SIGNOFF_DIR.
.include @HEADER@
.include @NETLIST@
.include @CORE2@

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_src 0     {vdd}
RDD    vdd_src vdd   1
VSS    vss   0       0
IREF   vdd   iref    1u
RREF   vdd   iref    1g

* ---- servo tails at the divider's normal-mode currents, through the window -----
IDIV3  vdd   ndiv3   @TAIL3@
IDIV4  vdd   ndiv4   @TAIL4@
XMD3   ndiv3 ndiv3   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMD4   ndiv4 ndiv4   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT3   idiv3 ndiv3   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT4   idiv4 ndiv4   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XWIN   o1p o1n vcm idiv3 idiv4 itail3 itail4 vbp vdd vss             pc_window

* ---- biases --------------------------------------------------------------------
XBIAS  iref vcm vcasn vcasp vbp vtail vbn iout vdd vss                pc_bias
XBIAS2 vbp vcasp vcm vcasn2 vtail2 iout2 vdd vss                     pc_bias2
XMI    vss   vss     iout  vdd   sg13_hv_pmos  w=2u   l=1u   ng=1
XMI2   vss   vss     iout2 vdd   sg13_hv_pmos  w=2u   l=1u   ng=1

* ---- input at stage 1's closed-loop outputs ------------------------------------
VO1P   o1p   0       @INP@
VO1N   o1n   0       @INN@

* ---- outputs held at their closed-loop values, both gates from one source ------
VHOLDP outp  0       @OUTP@
VHOLDN outn  0       @OUTN@
VGATE  gate  0       @GATE@
XCORE2 o1p o1n outp outn gate gate servop servon vcm vcasn2 vcasp vbp vtail2 vbn
+      itail3 itail4 vdd vdd vss  pc_core2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- injector current against its gate -----------------------------------------
dc vgate 0 @VDD@ 0.02
let holdp = i(vholdp)
let holdn = i(vholdn)
wrdata stage2_injector_sweep.txt holdp holdn

* ---- servo outputs driven to either end ----------------------------------------
alter vholdp dc = @OUTP_HIGH@
alter vholdn dc = @OUTN_LOW@
op
let servop_high = v(servop)
let servon_low  = v(servon)
print servop_high
print servon_low
alter vholdp dc = @OUTP_LOW@
alter vholdn dc = @OUTN_HIGH@
op
let servop_low  = v(servop)
let servon_high = v(servon)
print servop_low
print servon_high
.endc
.end
