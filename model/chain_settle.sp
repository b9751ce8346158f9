* model chain settle: both stages settled from rest for chain.sp's nodesets
* ------------------------------------------------------------------------------
* chain_settle.sp          starting point of the chain's operating point
* ------------------------------------------------------------------------------
* model/blocks.py fills the fields between at signs and runs it in $SIGNOFF_DIR.
.include @HEADER@
.include @NETLIST@
.include @CORE2@
.include chain_circuit.inc

* ---- window held open ----------------------------------------------------------
* From rest, stage 1's outputs start near ground, so the window holds stage 2's
* tails, and the held tails float. The runs that let it hold stopped with a
* time step too small at tt, as did the pseudo-transient of the core deck on
* this circuit. chain.sp solves the operating point without this source.
VOPEN  xwin.clr 0    {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 rshunt=1e12

* ---- test-mode tails, 10 ms from rest ------------------------------------------
* The test-mode servos slew at about 0.8 V/ms, so both stages rest within a few
* milliseconds. The last points of every node go to chain_nodes.txt.
alter idiv1 dc = @TEST1@
alter idiv2 dc = @TEST2@
alter idiv3 dc = @TEST3@
alter idiv4 dc = @TEST4@
tran 10u 10m 9.98m 10u uic
wrdata chain_nodes.txt all
.endc
.end
