* tester: power-up through reset, test-mode offset, normal-mode gain
* ------------------------------------------------------------------------------
* tester.sp                tester sequence on the whole circuit
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple.spice
.include blocks/pc_core.spice

* ---- sequence ------------------------------------------------------------------
* rst_n rises at the end of the supply ramp and the logic holds the pulse for
* 150 us more, so reset lasts until t_release. Test is raised before reset
* ends, so the test-mode pulses start at release together with the offset step,
* and is dropped when the offset has been read. The pre-check reads the outputs
* at rest in reset, 1 us before the step, since test-mode pulses hold most of
* the run's time points. The 10 kHz supply sine starts with the tone, so the
* normal-mode window holds two periods of it and four of the tone.
.param t_ramp    = 10u
.param t_release = 160u
.param t_step    = 160u
.param t_read    = 660u
.param t_tone    = 660u
.param t_end     = 910u
.param edge      = 100n
.param tone      = 0.5m
.param ripple    = 10m

.include benches/whole_circuit.inc
.include benches/tester_sequence.inc
.end
