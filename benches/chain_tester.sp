* chain_tester: power-up through reset, test-mode offset, normal-mode gain
* ------------------------------------------------------------------------------
* chain_tester.sp          tester sequence on the whole chain
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple_chain.spice
.include blocks/pc_core.spice
.include blocks/pc_core2.spice

* ---- sequence ------------------------------------------------------------------
* As in purecouple's tester, with the 250 us that the chain's logic holds the
* pulse after rst_n rises. 80 dB turns the 20 uV tone into 0.2 V at the output.
* The supply stays clean, since the chain's supply rejection has its own bench.
.param t_ramp    = 10u
.param t_release = 260u
.param t_step    = 260u
.param t_read    = 760u
.param t_tone    = 760u
.param t_end     = 1010u
.param edge      = 100n
.param tone      = 20u
.param ripple    = 0

.include benches/chain_circuit.inc
.include benches/tester_sequence.inc
.end
