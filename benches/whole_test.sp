* whole_test: the whole circuit in test mode with a 20 mV input offset
* ------------------------------------------------------------------------------
* whole_test.sp            whole circuit in test mode
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple.spice
.include blocks/pc_core.spice

* Test-mode pulses hold most of the time points, and the test-mode servo
* settles within tens of microseconds, so the tone starts 100 us after release.
.param t_release  = 160u
.param tone       = 0.5m
.param test_level = 1
.param t_tone     = 260u
.param t_end      = 500u

.include benches/whole_circuit.inc
.include benches/whole_sequence.inc
.end
