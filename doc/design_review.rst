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
by one more fresh reviewer, who gave D1 to D4. The landed design was then
read once more as a review, which gave DR15 to DR17. A reset-mode leak
across each servo's Miller capacitor, proposed for DR16, was read against
the specification by another fresh reviewer, who gave S1 to S6. The leak was
not built, and the windowed preset that the same review recommended was
built in its place (Design failures, section 12). One more fresh reviewer
then read the preset as built and gave S7 to S10. The plan of the chained
stage was reviewed before its blocks were sized, which gave C1 to C4, and
the landed design of commit e36007d was read once more, which gave DR18 to
DR21. A reading of the datasheet against the runs gave DR22. C4 belongs to
the drawing of every leaf and is not built yet. The table gives each failing
case, its severity, the fix or the reason for none, and the test or run that
covers it. Runs are ``signoff sim`` of the schematic at the corner named, or
the whole ``signoff run`` where the column says CI.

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
       injectors kept 0.45 V or more; the gain loss of 2.6 to 3.0% seen
       there had another cause (DR8). Row swing (CI).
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
     - pc_core is drawn as one cell with both servos and their wiring
       (layout/pc_core.py), checked in signoff/pc_core.toml, of kind
       analog, and every bench simulates its extracted netlist.
     - DRC, LVS and rows gain and bandwidth in both configurations (CI).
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
   * - DR8
     - The servo's nanoamp mirror nodes put poles near the passband, so the
       ac response peaked 0.15 to 0.24 dB near 10 kHz and the gain fell 2.6
       to 3.0% at 0.3 V differential peak.
     - serious
     - The servo's division moved into a 4:1 NMOS mirror, so every mirror
       node carries 2 nA, and Rz of 1000 squares gives a phase-advancing zero near
       35 kHz (Design failures, section 5). The zero's spread over the corners is
       left.
     - rows swing (1%) and passband_peak (0.1 dB, the project's own) at
       every corner on the extracted core; the tester's 20 kHz gain against
       the ac bench's at each corner in the README (CI).
   * - DR9
     - The psrr bench ran with no input offset, so the two injectors carried
       one current and the halves cancelled.
     - serious
     - psrr runs at input offsets of 0 and plus and minus 25 mV and prints
       the worst. The tester puts 10 mV at 10 kHz on vdd in its normal-mode
       window and fits it beside the 20 kHz tone.
     - row psrr at every corner; rows supply_rejection (every corner) and
       supply_rejection_mc (ten samples) of the project's own, 46 dB (CI).
   * - DR10
     - The whole circuit ran only with vdd fed through 1 mOhm.
     - serious
     - The time reversals came from d_cosim cutting steps short; the
       output delay past the step limit mends them. The stops at bridge
       edges remain at either feed (Design failures, section 3). The
       specification's rows stay on the stiff feed, and the supply bench
       runs the tester sequence through 1 ohm and 1 nF.
     - rows supply_gain and supply_offset at every corner (CI);
       supply_gain_mc and supply_offset_mc are listed in signoff/pending
       with the stops, and ``make supply-stop`` runs the stopping deck of
       tests/cases/.
   * - DR11
     - Once the core is drawn, the loop bench has no net left to break
       between the servo output and the injector gate.
     - serious
     - Each servo output and the injector gate it drives are separate ports
       of pc_core (servop and ctlp, servon and ctln), joined by name in
       purecouple.spice and in the decks. The loop bench combines voltage
       and current injection at the break (Design failures, section 8).
     - loop bench on the extracted pc_core at every corner, rows stability
       and stability_reset (CI).
   * - DR12
     - A circuit fault planted in a drawn block no longer reaches a bench.
     - serious
     - The circuit fault vcm_divider_transposed edits pc_divider, which
       stays schematic, and is caught by row gain. The slip in the core is
       the layout fault servo_ties_dropped, a patch to the layout script,
       caught by the project's LU.b measurement.
     - faults check of both configurations (CI).
   * - DR13
     - The divider's diode node settled in 36 to 41 us against 20 us.
     - moderate
     - The averaging node holds 0.38 pF and a gate follower drives the
       mirror gates; the ripple filter has 100 um resistors and 0.73 pF
       (Design failures, section 4).
     - rows divider_settle_normal and divider_ripple at every corner (CI);
       the crossings in Crossings of the ranges.
   * - DR14
     - A transient bench of its own for supply rejection would add about
       184 CPU minutes to CI.
     - serious
     - The supply sine rides in the tester's normal-mode window (DR9); the
       1 ohm bench runs once a corner and four mismatch samples.
     - CI wall time in the README.
   * - D1
     - With the gate follower, the normal-mode tail settles too slowly when
       hot: 25.5 us at ss, 3.0 V and 70 C against 20 us (make crossings
       on commit 3c5eeff).
     - moderate
     - None. Three attempts on the divider are recorded (Design failures, section
       4); the crossing is kept as a row of the project's own.
     - row divider_settle_normal_crossing (slow and fast at 0 C and 70 C),
       listed in signoff/pending with its figure; Crossings of the ranges.
   * - D2
     - Cold and under mismatch the tail undershoots and rings before it
       settles: 26.6 us at ff, 3.6 V and 0 C, 27.1 us at ss with bcs
       passives (make crossings on commit 3c5eeff), and three of ten slow
       mismatch samples over 20 us in the reviewer's scratch runs. The follower's size is already at its
       optimum.
     - moderate
     - None, as D1. ss with bcs passives cannot be reached by a row's
       temperature or supply, so it stands in signoff/pending under a key of
       the project's own.
     - row divider_settle_normal_crossing; make crossings (ss_bcs).
   * - D3
     - Cold at the fast corner, the normal-mode ripple exceeds 5%: 6.85% at
       ff, 3.6 V and 0 C with bcs passives (make crossings on commit
       3c5eeff).
     - moderate
     - None, as D1.
     - row divider_ripple_crossing, listed in signoff/pending with its
       figure; Crossings of the ranges.
   * - D4
     - The divider rows are judged only at the three corners, none of which
       reaches the cases of D1 to D3.
     - serious
     - Rows of the project's own at the crossings that a corner's
       temperature or supply reaches, and make crossings for the rest.
     - rows divider_ripple_crossing, divider_settle_test_crossing and
       divider_settle_normal_crossing (CI); Crossings of the ranges.
   * - DR15
     - 7 of 10 tester samples and 3 of 4 samples of the 1 ohm case stopped
       with a time step of 1.25e-20 s at the start of a pulse edge. The dac
       bridge posted a breakpoint only at the start of its edge, so one
       solve had to flip the buffer and the level shifter's latch.
     - fatal
     - A bidi bridge used one way, which posts both ends of the edge (Design
       failures, section 3). The tester and whole benches then moved to
       1 ohm and 1 nF at vdd.
     - rows test_offset_mc, precheck_mc, supply_rejection_mc,
       supply_gain_mc and supply_offset_mc over all ten samples (CI); make
       supply-stop.
   * - DR16
     - The startup bench held the injector gates at a rail but left the
       20 pF Cc uncharged, so its runs from either rail were one start. With
       the integrator's charge set, a railed servo settled in 182 to 190 us
       and a saturated one in 301 to 332 us, against 150 us (startup bench
       at each corner on commit f641463).
     - serious
     - The bench sets each Cc's charge for either rail and for full
       saturation. pc_reset closes a preset switch across each Cc from
       about 4 us to about 43 us after the pulse goes high, and the servo
       slews its working charge itself before release (Design failures,
       section 12).
     - row startup at every corner, 78.9 to 92.2 us in the CI run of commit
       934580c; rows
       reset_preset_off, reset_preset_window and reset_preset_close (CI).
   * - DR17
     - The injector's standing current is the difference of half the tail,
       copied 90 times from one 2u/2u diode, and the load. Over ten samples
       the offset range read 28.1 mV (slow) and 28.4 mV (fast, 0 C) as mean
       less three sigma (range bench on commit d1fe35a).
     - serious
     - The tail's reference diode and its feed are nine-unit arrays of the
       fingers that copy them (Design failures, section 10), for 8 uA more
       supply current. Mean less three sigma is then 35.8 and 36.1 mV (CI run
       of commit 934580c).
     - rows offset_range (every corner) and offset_range_mc (slow and fast
       at 0 C, ten samples, 3 sigma) (CI).
   * - S1
     - A leak resistor across Cc and Rz rests at zero charge, but the
       integrator's working charge is -0.31 to -0.35 V, the Rdeg drop of
       the injector's standing current. The first stage, with at most
       250 nA, must drive that voltage through the leak, so below about
       1.3 MOhm the reset loop collapses. At W/L 1/50 (0.82 to 1.76 MOhm)
       the outputs sat 0.93 V below vcm in reset at tt, the test-mode
       pre-check read 29.4 mV and the reset loop had no crossover at slow
       or fast (the reviewer's scratch runs of the core with the leak).
     - fatal
     - No leak. pc_reset closes a preset switch XMS from out to x in each
       servo only from about 4 us to 41 us after the pulse goes high, and
       the servo slews its working charge itself once the switch opens
       (Design failures, section 12).
     - startup bench, which prints the working charge of Cc at each corner
       (-0.353 V at slow, -0.334 V at tt, -0.314 V at fast in the
       ``signoff sim`` of commit 97a3bfb); row startup at every corner (CI).
   * - S2
     - Where the loop holds with a leak (W/L 1/100), it leaves a
       common-mode residual of 46 mV (slow), 69 mV (tt) and 89 mV (fast) in
       reset with no input offset, so row startup never reaches 5 mV (the
       reviewer's scratch runs). A 5 mV residual needs about 29 MOhm, and
       recovery from saturation then takes about 190 us (hand estimate).
     - fatal for row startup
     - The preset window leaves no residual, since the switch opens more
       than 100 us before release.
     - startup bench from railed and saturated integrators at every corner,
       worst 83.4 us (tt), 92.2 us (slow) and 78.8 us (fast) in the
       ``signoff sim`` of commit 97a3bfb; row startup (CI).
   * - S3
     - With the leak's residual, normal mode starts up to 0.47 V off vcm
       after release (fast) and comes within 5 mV only 446 us later, which
       leaves the whole bench's check at 790 us little margin for offset
       and mismatch (the reviewer's scratch runs).
     - serious
     - As S2. The outputs reach vcm in reset before release, as before.
     - rows precheck and function in the tester at every corner (CI). At
       tt the pre-check read 1.994 mV against 1.992 mV before the change
       (``signoff sim`` on commits 9984f83 and f641463).
   * - S4
     - phi through an RC low-pass and two inverters is high in reset, so
       the proposed PMOS would be off in reset and on in test and normal
       mode, where the servo loses its DC gain and test_offset, function and
       hp_corner fail.
     - serious
     - holdb is the NAND of the detect timer's output and the inverted
       window timer's, so it is low only inside the window. Both timers
       charge only while phib is low.
     - reset bench, row reset_preset_off (holdb at least 95% of vdd through
       test and normal mode, release edges included) at every corner, 98.3%
       at worst (slow) in the ``signoff sim`` of commit 9984f83; planted
       fault reset_gate_from_detect_node (CI).
   * - S5
     - An RC detector with a PMOS resistor into 1 pF averages 1.67 to
       2.04 V in test mode, above vdd/2 at every corner and end of the
       ranges, so test mode reads as reset. With an NMOS resistor reset
       reaches only 1.83 V at ss, 0 C and 3.0 V (the reviewer's scratch
       runs).
     - serious
     - No resistor. Each timer is charged from a copy of the load bias vbp
       (20 nA detect, 10 nA window) through a switch on phib and
       emptied by an NMOS on phib. A 20 ns pulse lifts the detect node by
       20 to 30 mV, and reset charges it to vdd.
     - reset bench at every corner (slow is ss, 0 C, 3.0 V, fast is ff,
       70 C, 3.6 V), which prints the detect node's peak in test mode, 0.61
       to 0.83% of vdd in the ``signoff sim`` of commit 9984f83; rows
       reset_preset_off, reset_preset_window and reset_preset_close (CI).
   * - S6
     - The benches must drive holdb: with one level in the loop bench, its
       three tails would be judged with the switch in one state, and every
       deck that places pc_core, both ports strings and the layout need the
       port.
     - moderate
     - holdb is a port of pc_core, drawn as a Metal2 track of the core's bus
       with its pin. ac, loop, psrr, noise, swing, burst and the model decks
       tie it to vdd. The loop bench's reset pass keeps it high as well,
       because the window closes about 40 us into reset and the reset loop
       settles with the switch open.
     - loop bench at every corner, rows stability and stability_reset, 46.47
       degrees at worst (slow) in the ``signoff sim`` of commit 9984f83; LVS
       of pc_core (CI).
   * - S7
     - The preset empties Cc whenever the pulse stays high for a few
       microseconds, whatever the integrator held. A 20 us reset from
       settled normal mode left both outputs 1.12 V below vcm 600 us after
       release, and a 60 us reset 0.27 V (the reviewer's scratch runs at
       tt with a 10 ns step); the same 20 us reset with the preset held off
       stayed within 4.9 mV.
     - serious
     - Every reset, not only the one at power-up, must last at least 150 us
       after the supplies and the reference are valid (datasheet, section
       5). A stretch of every reset in pc_pulse to 7500 clocks was not
       built.
     - startup bench from a railed and a saturated Cc (row startup, CI);
       the reset bench's second reset (rows reset_preset_*, CI).
   * - S8
     - The startup bench at 0.5 us steps stopped in 2 of 10 mismatch
       samples at slow during the ramp, and the whole circuit at 0.5 us
       steps stopped when reset was asserted again.
     - moderate
     - The startup bench limits the step to 0.25 us and prints startup_us
       only when every state settled. The whole-circuit benches keep the
       10 ns step, at which the same second reset ran through.
     - row startup (CI), without mismatch samples.
   * - S9
     - Row startup is read without input offset and with the reference
       valid with the supply. With 25 mV of offset the slow corner read
       114.6 us, and with the reference ramped over 100 us as well
       158.5 us.
     - moderate
     - The datasheet counts the minimum reset from the supplies and the
       reference being valid, so a slow reference lengthens the reset.
     - row startup (CI); the reviewer's scratch runs.
   * - S10
     - The timer currents and the window quoted in S1 to S6 did not match
       the netlist (20 nA and 10 nA, window closing 43 to 44 us after
       power-up).
     - moderate
     - S1 and S5 now give the built values.
     - reset bench (CI).
   * - C1
     - Stage 1 settles at the difference of its servos' offsets, up to 13 mV
       at 3 sigma, and a 0.3 V peak at the chain output adds 4.3 mV, so a
       window threshold of 10 to 15 mV would hold stage 2 in normal use.
     - serious
     - pc_window trips at 25 to 50 mV of either sign with an offset under
       1 mV sigma, and on stage 1's common mode as well. Its threshold is
       36.1, 33.2 and 41.1 mV at tt, slow and fast (CI run of commit
       f2bbbd3), with sigmas of 0.54 and 0.73 mV over 40 samples at tt
       (``signoff sim`` of the window bench on commit 7e618b9).
     - rows window_threshold_pos, _neg and their mismatch rows, window_cm
       (CI); window_idle on the settled chain at 0.3 V peak.
   * - C2
     - The chain cannot settle within a 150 us reset, and both stage 1
       outputs sag together during the preset, which no differential window
       sees.
     - serious
     - pc_pulse holds the pulse for 12,500 clocks in the chain, and the
       window holds on stage 1's common mode. The chain tester settles in
       reset by 119 us at tt and 130 us at slow (``signoff sim`` on the work
       tree of commit 1e119e5).
     - logic bench cases with short resets (CI); row chain_startup.
   * - C3
     - A chain tester run was estimated at 16 minutes on one thread, past
       what CI's time leaves.
     - serious
     - One chain tester at tt was timed first: 1011 s of transient analysis
       on one thread (``signoff sim`` on the work tree of commit 1e119e5).
       CI runs it at tt only, and stage 2's loop and range benches run on
       pc_core2 alone.
     - README, section 3; the run-time table of the CI run; make
       chain-tester-corners and chain-tester-mc.
   * - DR18
     - A short reset while running: the preset empties Cc whenever the
       pulse stays high for a few microseconds, so a 20 us reset from
       settled normal mode left both outputs 1.12 V below vcm 600 us after
       release (scratch runs of the review at tt on commit 4ca28ae).
     - serious
     - pc_pulse holds the pulse high for 7,500 clocks after rst_n rises
       (12,500 in the chain), so every reset lasts at least 150 us.
     - rerun bench, a 2 us reset 100 us after release, read 100 us after
       the stretched reset: 3.53, 2.76 and 4.92 mV at tt, slow and fast
       (row reset_short, ``signoff sim`` on commit fcaad56); the logic
       bench's stretch checks (row logic_bench, CI).
   * - DR19
     - The start-up rows have no mismatch samples.
     - minor
     - Row startup_mc runs the start-up bench on ten samples at slow.
     - row startup_mc (CI).
   * - DR20
     - The datasheet's curves came from commit 5e7ec75, the reset-mode
       common-mode margin fell by 6 deg with the tail reference arrays
       without a traced cause, and the range bench had no at-rest rows.
     - minor
     - The margin's path is traced (Design failures, section 17). The range
       bench prints its operating point's distance from vcm and its drift,
       with rows. make datasheet draws the chain's curves as well.
     - rows range_op_outputs and range_op_drift (CI); make datasheet.
   * - DR21
     - The tester stopped 6.8 to 7.1 us into power-up at slow, with the
       input common mode at 1.75 V and on one mismatch sample at -25 mV,
       with a time step of 1.25e-20 s.
     - serious
     - pc_lshift's latch powered up against the pulse and flipped in the
       ramp, and a solve across the flip ended in NaN, from which ngspice's
       retries never recover. The latch now powers up in reset through
       10 fF from b to vdd and from a to vss (Design failures, section 18).
     - power-up bench at 1.45 and 1.75 V at every corner and with ten
       samples at slow (rows powerup_settle, powerup_settle_mc,
       powerup_shifter and powerup_shifter_mc, ``signoff sim`` on commit
       fcaad56); the tester at slow with -25 mV and ten samples, where
       sample 4 runs through and sample 8 stops at a test-mode pulse edge
       (Design failures, section 18).
   * - DR22
     - Burst recovery read at 0.5 us step; burst tails lacked wire loads; no
       least load or iref dependence.
     - minor
     - 20 ns step, 30 fF tails. Least load 1.56 pF, iref scaling stated.
     - burst bench at each corner (commit 5b927fa).
