* ------------------------------------------------------------------------------
* chain_circuit.inc        purecouple_chain with its logic, supplies and loads
* ------------------------------------------------------------------------------
* The deck sets t_ramp, t_release, t_tone, tone and ripple, and drives op, on
* and test_a. The logic and its timing are those of purecouple's decks.

* ---- logic ---------------------------------------------------------------------
.model pc_pulse_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pc_pulse_chain.vvp"]
+                         delay=12.5n
.param t_stretch = 250u

* ---- device under test ---------------------------------------------------------
XTOP   inp inn outp outn iref pulse vdd vdd_logic vss  purecouple_chain

.include benches/whole_stimulus.inc
