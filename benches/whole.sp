* whole: the whole circuit in normal mode with a 20 mV input offset
* ------------------------------------------------------------------------------
* whole.sp                 whole circuit in normal mode
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple.spice
.include blocks/pc_core.spice

* The normal-mode servo settles with a time constant near 100 us, so the tone
* starts 800 us after release.
.param t_release  = 160u
.param tone       = 0.5m
.param test_level = 0
.param t_tone     = 960u
.param t_end      = 1200u

.include benches/whole_circuit.inc
.include benches/whole_sequence.inc
.end
