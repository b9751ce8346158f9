* chain_whole_test: the whole chain in test mode with a 20 mV input offset
* ------------------------------------------------------------------------------
* chain_whole_test.sp      whole chain in test mode
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple_chain.spice
.include blocks/pc_core.spice
.include blocks/pc_core2.spice

* Test-mode pulses hold most of the time points, so the tone starts 100 us
* after release as in purecouple's deck.
.param t_release  = 260u
.param tone       = 20u
.param test_level = 1
.param t_tone     = 360u
.param t_end      = 600u

.include benches/chain_circuit.inc
.include benches/whole_sequence.inc
.end
