* chain_whole: the whole chain in normal mode with a 20 mV input offset
* ------------------------------------------------------------------------------
* chain_whole.sp           whole chain in normal mode
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple_chain.spice
.include blocks/pc_core.spice
.include blocks/pc_core2.spice

* Stage 2's normal-mode servo settles with a time constant near 340 us, and
* the chain leaves reset settled, so the tone starts 800 us after release as
* in purecouple's deck.
.param t_release  = 260u
.param tone       = 20u
.param test_level = 0
.param t_tone     = 1060u
.param t_end      = 1300u

.include benches/chain_circuit.inc
.include benches/whole_sequence.inc
.end
