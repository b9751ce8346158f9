* tester: power-up through reset, test-mode offset, normal-mode gain
* ------------------------------------------------------------------------------
* tester.sp                tester sequence on the whole circuit
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple.spice
.include blocks/pc_core.spice

.param t_end     = 910u

.include benches/tester_sequence.inc
.end
