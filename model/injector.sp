* model injector: injector current against gate voltage and servo output swing
* ------------------------------------------------------------------------------
* injector.sp              injector range and servo swing for the model
* ------------------------------------------------------------------------------
* model/blocks.py fills the fields between at signs and runs it in $SIGNOFF_DIR.
.include @HEADER@
.include @NETLIST@

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_src 0     {vdd}
RDD    vdd_src vdd   1
VSS    vss   0       0
IREF   vdd   iref    1u
RREF   vdd   iref    1g

* ---- servo tails at the divider's normal-mode currents --------------------------
IDIV1  vdd   ndiv1   @TAIL1@
IDIV2  vdd   ndiv2   @TAIL2@
XMD1   ndiv1 ndiv1   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMD2   ndiv2 ndiv2   vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT1   itail1 ndiv1  vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1
XMT2   itail2 ndiv2  vss   vss   sg13_hv_nmos  w=10u  l=12u  ng=1

* ---- bias ----------------------------------------------------------------------
XBIAS  iref vcm vcasn vcasp vbp vtail vbn iout vdd vss                pc_bias
XMI    vss   vss     iout  vdd   sg13_hv_pmos  w=2u   l=1u   ng=1

* ---- input at its common mode --------------------------------------------------
VCM    cm    0       1.6
RSP    cm    inp     1k
RSN    cm    inn     1k

* ---- outputs held at their closed-loop values, both gates from one source ------
VHOLDP outp  0       @OUTP@
VHOLDN outn  0       @OUTN@
VGATE  gate  0       @GATE@
XCORE  inp inn outp outn gate gate servop servon vcm vcasn vcasp vbp vtail vbn
+      itail1 itail2 vdd vdd vss  pc_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- injector current against its gate -----------------------------------------
dc vgate 0 @VDD@ 0.02
let holdp = i(vholdp)
let holdn = i(vholdn)
wrdata injector_sweep.txt holdp holdn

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
