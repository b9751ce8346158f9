* ------------------------------------------------------------------------------
* whole_circuit.inc        purecouple with its logic, supplies and loads
* ------------------------------------------------------------------------------
* The deck sets t_ramp, t_release, t_tone, tone and ripple, and drives op, on
* and test_a.

* ---- logic ---------------------------------------------------------------------
* Icarus runs only over accepted steps, and an output that it makes more than
* the delay before the end of a step makes d_cosim cut the step short. A cut
* step that the solver then rejects leaves Icarus ahead of it, so the delay
* exceeds the decks' 10 ns step limit, and it stays off the clock's 10 ns grid.
* The limit stays under the 20 ns pulse, because a step that holds both edges
* of a pulse loses it (Design failures, section 3).
.model pc_pulse_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pc_pulse.vvp"]
+                         delay=12.5n
.param t_stretch = 150u

* ---- device under test ---------------------------------------------------------
XTOP   inp inn outp outn iref pulse vdd vdd_logic vss  purecouple

.include benches/whole_stimulus.inc
