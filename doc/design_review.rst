.. ------------------------------------------------------------------------------
.. design_review.rst       review findings and the runs that cover them
.. ------------------------------------------------------------------------------

Design review
=============

The plan was reviewed before design work from the specification and the plan
alone. That review found DR1 to DR7, and the plan was fixed before any block
was sized. A second review, also made by reading the plan and the
specification, gave three more cases, R1 to R3, which were then checked
against the first benches. The first CI runs of the whole circuit were then
read as a review, with one fresh reviewer reading the revised plan, which gave
DR8 to DR14. The divider's gate follower, a change of its topology, was read
by one more fresh reviewer, who gave D1 to D4. The table gives each failing case, its severity,
the fix or the reason for none, and the test or run that covers it. Runs are
``signoff sim`` of the schematic at the corner named, or the whole
``signoff run`` where the column says CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The operating point sees the pulse low, so both servo tails carry only
       leakage and the outputs start at a rail.
     - fatal
     - pc_pulse holds the pulse high while rst_n is low, so both tails carry
       1 uA and the loops close in reset.
     - pulse bench (reset_high, row pulse_reset); tester pre-check 100 us
       after release; loop bench prints the reset margin, row
       stability_reset (CI).
   * - DR2
     - R/2 with an uncascoded injector leaves 43.5 dB at the fast corner.
     - fatal
     - R/2 of 300 kOhm, cascoded loads, long-channel injectors.
     - ac at fast, 47.1 dB in the CI run of commit 19fb3ff; rows gain and
       function (CI).
   * - DR3
     - At 0 C the injector needs 33 uA and runs into triode on positive
       peaks.
     - serious
     - Rdeg of 17.5 kOhm sized at wcs and 0 C.
     - swing bench at every corner. In the CI run of commit 19fb3ff the
       injectors keep 0.45 V or more, but the gain loss is 2.6 to 3.0% from
       another cause (failures, section 5); row swing is pending.
   * - DR4
     - The divider averages the diode's gate voltage and gives 1.5 nA.
     - fatal
     - 2.17 pF cap_cmim on the diode node, MOS-resistor ripple filter after
       it.
     - divider bench, rows divider_test and divider_normal (CI).
   * - DR5
     - The steered node matches the filter node in one mode only.
     - serious
     - Matched PMOS common-gate devices after each switch hold the steered
       node within 1.2 mV in both states and modes at the corners, and
       within 5.4 mV under mismatch (divider, CI run of commit 19fb3ff).
     - divider bench (iin_shift_mv); pulse bench, rows pulse_skew_rise and
       pulse_skew_fall (CI).
   * - DR6
     - 60 um2 mirror devices give 4% sigma and the linear sum reaches 20%.
     - serious
     - 120 um2 mirror devices, budget of 15% as a root sum of squares.
     - divider bench with 10 mismatch samples, row divider_mc (CI).
   * - DR7
     - An analog 50 MHz clock and a settle from a rail would take CI past
       30 minutes.
     - serious
     - The clock stays digital (d_osc into d_cosim), the loops close in
       reset, and the time step is held at 10 ns for d_cosim.
     - CPU time of the typical tester run and wall time of CI in the README.
   * - R1
     - Gain and bandwidth pass on the hand-written core although the
       specification sets them for the extracted core, and the wiring
       between pc_gain and the servos is never drawn.
     - serious
     - pc_core is to be drawn as one cell with both servos and their wiring,
       checked in a configuration of kind analog, and ac is to simulate its
       extracted netlist. Not built yet.
     - signoff/pending lists the drawn core; the gain and bandwidth rows are
       marked schematic until then.
   * - R2
     - Start-up through reset is never simulated and its length is not
       specified.
     - serious
     - The tester now starts from a supply ramp and holds reset for 150 us
       after the supplies are valid. The start-up bench releases the
       injector gates from either rail.
     - startup bench at every corner, worst 52 us (slow), and reset margin
       39.2 degrees at worst (fast), both in the CI run of commit 19fb3ff;
       rows startup and stability_reset (CI).
   * - R3
     - The tester's 5 mV pre-check rejects 87% of ten-sample mismatch runs
       that meet the specification.
     - moderate
     - The pre-check allows 5 mV per output without mismatch and 15 mV per
       output in mismatch runs; the 25 mV row is unchanged.
     - tests/test_tester_post.py; rows precheck, precheck_mc and
       test_offset_mc (CI). In the CI run of
       commit ec7f377, three of the ten samples read 5.0 to 5.7 mV at the
       pre-check and would have been voided by a 5 mV check.
