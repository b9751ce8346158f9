.. ------------------------------------------------------------------------------
.. failures.rst            design failures met and their fixes
.. ------------------------------------------------------------------------------

Design failures
===============

Each failure met while the circuit was brought up is kept here with its cause
and its fix. Each figure names the run that gave it: a CI run by its commit,
or a ``signoff sim`` of the schematic, or a scratch run that is not kept.

1 Servo operating point railed at the slow corner
-------------------------------------------------

The ac bench at the slow corner reported -54 dB, with both outputs at 0.08 V
and vcm pulled to 1.12 V. Newton, gmin stepping and source stepping all fail on
the servo's internal nodes, which carry tens of picoamps at 10^12 ohm. ngspice
then falls back to a transient operating point that stops after 10 us, long
before a servo slewing at 12.5 V/ms (reset) or 49 V/s (normal) has closed its
loop, and reports that state as the operating point. Every bench that solves an
operating point with the servos closed now runs ``optran 0 0 0 10u 100m 0``, a
100 ms pseudo-transient. The slow corner then gives 49.6 dB and 189 kHz (ac,
CI run of commit 19fb3ff).

2 Logic and analog time out of step
-----------------------------------

With a transient step limit of 0.5 us the tester logged errors of time
reversal from the Icarus shim from the first test-mode pulse on (a
``signoff sim`` at tt, stopped by hand). d_cosim
cannot step back, and a step that crossed a pulse edge was cut back past the
logic's own time. The tester limited the step to 10 ns and the pulse bench
to 1 ns. None of the tester runs in the CI runs of commits ec7f377, ff770ce
and 19fb3ff logged the error. The whole-circuit benches keep the 10 ns limit
under a 12.5 ns logic delay (section 3).

3 Time step too small at pulse edges
------------------------------------

The whole-circuit runs stopped at pulse edges in most mismatch samples. In
the CI run of commit 5e7ec75, 7 of the 10 tester samples at tt stopped, and 3
of 4 samples of the same sequence with vdd fed through 1 ohm and 1 nF, each
with a last time step of 1.25e-20 s at the start of a pulse edge, reported
at vdd. The dac bridge that turned the logic's pulse into a voltage posted a
breakpoint only at the start of its 100 ps edge. The first step after a
breakpoint is a tenth of the 10 ns step limit, so the whole edge fell inside
one 1 ns step, and Newton had to flip the kit buffer, the level shifter's
latch and its edge aligner in one solve. At some edges that solve diverged
to NaN, and the solver retried every smaller step from the NaN vector down
to delmin/8. Which edge failed depended on the mismatch draw, so the changes
tried before the cause was known (gear or trap, other bridge edges and step
limits, feeds and bypass at vdd, Newton's iteration limit, breakpoint
spacing, node capacitance) only moved the stops to other samples.

The benches now drive the kit buffer through a bidi bridge used one way,
which posts breakpoints at both ends of its edge and drives through its own
20 ohm. No circuit, option or tolerance changed. All ten tester samples at
tt then ran to 1010 us with vdd through 1 ohm and 1 nF (``signoff sim`` of
the tester at tt with ten samples, commit 2861ebb): offsets of 0.63 to
3.89 mV, gains of 47.70 to 48.51 dB, pre-checks up to 7.99 mV (sample 7) and
a supply rejection of 68.42 dB at least. The tester and whole benches have fed
vdd through 1 ohm and 1 nF since then, and ``make supply-stop`` keeps the
1 ohm deck that used to stop (tests/cases/supply_stop/stop.sp, trap, 300 us).

Two settings found on the way stay. The decks keep ngspice's default reltol,
because at 1e-4 the first bridge edge stopped the pulse bench, and
``xtrtol=7`` undoes XSPICE's cut of trtol to 1, which halved a 120 us trial
with the output offset unchanged to 0.3 uV. The logic's output delay of
12.5 ns lies above the 10 ns step limit and off the clock's 10 ns grid.
Icarus runs only over steps that the solver has accepted, and an output made
more than the delay before the end of a step cut that step short. When the
shortened step then failed, the solver stepped back behind Icarus, which
logged a time reversal (up to 943 in one sample with a 1 ns delay). The
limit must also stay under the 20 ns pulse: with a 40 ns limit and a 42.5 ns
delay a step held both edges of a test-mode pulse, the pulse was lost, and
the servos drifted off vcm after release (a ``signoff sim`` of a trial tester
deck at tt). A 19 ns limit with a 21.5 ns delay took 25% of the time points
out of the tester at tt with the same gain to 0.004 dB, but mismatch sample 1
then stopped with a time step too small at 5.48 us, in the supply ramp, while
the level shifter's latch first flipped (a CI run on commit 6209388, stopped
after that sample, and a 20 us trial of the sample). The decks keep 10 ns.

4 Normal-mode tail settling after reset
---------------------------------------

After reset release the divider's tails first read within 10% of their
normal-mode value after 36 us (tt) and 41 us (slow, fast), against 20 us
(divider, CI run of commit 19fb3ff). Three changes were tried. Each figure
below is from the divider bench at tt unless a corner is named, either as a
scratch run of the bench deck with the changed netlist or as a ``signoff sim``
where that is said.

The bench takes the settling time where the tail first crosses 1.1 times its
normal-mode mean. Each pulse edge puts a spike of a few aC through the tail
loads, the same spikes that the ripple windows skip, and these cross that level
long before the tail does. Every reading therefore falls on a pulse edge, a
whole number of 5.12 us periods after release, and it comes early. Read on the
tail itself, outside the 40 ns after each edge and on both sides of the band,
the netlist of commit 19fb3ff settles in 90 us at tt and slow and 95 us at
fast (scratch reruns of the bench deck with the tail written out). The bench
now takes the last time either tail lies outside 10% of its mean, on either
side, and leaves out the pulse, 40 ns after it and 10 ns before it, as the
ripple windows do. The spike-free figure is given in brackets below.

Attempt 1 put about 1 pF on the diode node. The cap_cmim went from 38 um to
26 um a side (2.17 to 1.01 pF) with the ripple filter unchanged, and the bench
read 30.7 us (69.6 us) with 5.1% ripple. Lengthening the three MOS resistors
from 90 to 150 um brought the ripple to 2.6% and the settling to 41.0 us
(80.7 us). The filter passes no current at rest, so all of its capacitance is
discharged through the diode at 3.9 nA. An ac run of the diode node at 3.9 nA
gave 3.40 pF for the netlist of commit 19fb3ff. Of that, the two cap_cmim gave
2.17 and 0.39 pF, the channels of the MOS resistors 0.39 pF and the gates of
the three 120 um2 mirror devices 0.45 pF (scratch ac runs with parts removed).
With a diode gm of 108 nS the time constant was 31 us, and the tail needs
about 2.4 time constants to come within 10%. A passive chain must therefore
hold under 1 pF in all, and the mirror gates that the mismatch floor sets take
half of that.

Attempt 2 looked for the smallest passive chain. With 1.01 pF on the diode and
no second cap_cmim the bench read 25.6 us (59 us) and 6.8% ripple. With
0.49 pF on the diode, no second cap_cmim and 150 um resistors it read 30.7 us
(60 us) and 5.4%. Less capacitance on the diode makes each pulse a larger
step, the mirrors then copy the exponential of the mean gate voltage, and the
filter has to remove more ripple with capacitance it cannot have. No passive
chain met both rows.

Attempt 3 put a follower between the averaging node and the mirror gates. The
pulses now land on 0.38 pF of cap_cmim and the drain of XMD only. The source
follower XF drives the gates of XMD, the ripple filter and the tail mirrors,
and the diode XS at its source carries about 35 times the current of XMD, so
the follower speeds up and slows down with the mode as the loop does. The
ripple filter (100 um resistors and 0.73 pF) sits outside the loop, so the
follower charges it, not the 3.9 nA. With XS half as wide the follower fell
behind the averaging node as the tail fell after reset, and the tail
undershot by 34% and stayed outside the band until 42 us.

The ``signoff sim`` runs at tt, slow and fast with the old measurement read a
normal-mode settling of 15.4 us at each corner. With the corrected bench they
read 18.3, 19.9 and 18.4 us in normal mode and 14.5, 17.8 and 13.0 us in test
mode (``signoff sim`` at each corner), and 3.8, 3.2 and 3.9% ripple. The tails
read +0.8, -1.1 and +1.9% in test mode and +1.2, +0.4 and +2.1% in normal
mode, against D x 1 uA. Over ten mismatch samples at tt the test-mode tail
stays within -2.7 and +4.5% (``signoff sim`` at tt with 10 samples). Spike-free,
nine of those samples settle in 17.5 to 18.9 us, and sample 7 in 26.7 us,
where a 7% undershoot meets the ripple trough at about 116 us (scratch reruns
of the mismatch decks). The row divider_settle_normal is met at every corner,
with little margin on the tail itself.

The cap_cmim area falls from 1700 to 740 um2. The follower draws 34 uA in
reset, 2.3 uA in test mode and 0.16 uA in normal mode (scratch operating
points). The averaging node now sits 0.5 to 0.9 V higher, by the follower's
gate-source voltage, so XCF leaves saturation in test mode at slow. There iin
moves by 26 mV between switch states and modes, against 1.2 mV before
(``signoff sim`` at slow, 3.5 mV at tt and 2.4 mV at fast), and the test-mode
tail still reads -1.1%. With this netlist the tester reads 48.26 dB of gain,
1.53 mV at the pre-check and an output offset of 1.7 uV (``signoff sim`` of
the tester at tt).

Attempt 4 gave the ripple filter a resistance that follows the follower's
current. The gates of XRM1 to XRM3 went from vdd to filt, so that each device
sees the gate-source voltage of XF with its channel near buf. In weak
inversion its conductance is then the current of XF, scaled by the ratio of
the two devices' W/L, over UT, and the filter speeds up and slows down with
the mode and the temperature as the loop does. The table below compares it
with attempt 3, the netlist as kept (``signoff sim`` of the divider bench with
each changed netlist, not kept, for attempt 4; the divider bench at tt on
branch oprows, commit 45fe7ed, and make crossings on commit 3c5eeff at ff_cold
and ss_hot, which are the fast and slow corners at 0 C and 70 C, for
attempt 3).

==========================================  ===========  ===========  ===========
Figure                                      Attempt 3    4, W/L 10    4, W/L 20
==========================================  ===========  ===========  ===========
divider_ripple, tt, %                       3.82         2.43         4.46
divider_settle_test, tt, us                 14.5         2.19         2.19
divider_settle_normal, tt, us               18.3         24.8         24.1
divider_normal, tt, %                       +1.17        +4.85        +4.40
ripple, tt at 0 C, %                        4.79         3.53         5.93
settle_normal, tt at 0 C and 70 C, us       26.6, 20.8   23.4, 29.8   23.5, 28.9
divider_ripple_crossing, fast at 0 C, %     6.85         6.40         (not run)
settle_test_crossing, slow at 70 C, us      20.6         2.64         (not run)
settle_normal_crossing, fast at 0 C, us     26.6         19.2         (not run)
settle_normal_crossing, slow at 70 C, us    25.5         36.4         (not run)
==========================================  ===========  ===========  ===========

The W/L 10 devices are 5 um by 0.5 um. With 1 um by 1 um devices the
normal-mode tail stayed at 113 nA, 2788% high, and settled only after 205 us
(``signoff sim`` at tt, not kept). Test-mode settling became fast, since the
filter runs 16 times faster in test mode, and the ripple spread over
temperature shrank. The normal-mode settling stayed near 24 us at tt for
either size, so the small-signal resistance no longer sets it. The likely
cause, not confirmed by a run, is the fall from the 1 uA reset tail: the
mirror gates start about 190 mV above their normal-mode level, and a device
whose channel sits that far above buf conducts some hundred times less than
at rest. The change loses divider_settle_normal at tt and was not kept.

No fix was found, and the rows divider_ripple_crossing,
divider_settle_test_crossing and divider_settle_normal_crossing are recorded
as out of reach, each with the records of the four attempts (Divider
settling, attempts 1 to 4). The
misses were weighed against the specification's rows that the tails feed:
the spur at the pulse rate, the high-pass corner and the test-mode offset.
The table below gives them at the two crossings, fast at 0 C (ff, 3.6 V, bcs)
and slow at 70 C (ss, 3.0 V, wcs), with the netlist as kept. The tester ran
without mismatch (``signoff sim`` of the tester with --samples 0, and of the
model bench, on branch oprows, commit 45fe7ed; the ac bench from make
crossings on commit cf96839 at ff_cold and ss_hot, the same two crossings).

==========================================  ==============  ==============  ===========
Figure                                      Fast at 0 C     Slow at 70 C    Limit
==========================================  ==============  ==============  ===========
Tail ripple, normal mode (divider)          6.85%           1.78%           5%
Tail settling, test mode (divider)          10.5 us         20.6 us         20 us
Tail settling, normal mode (divider)        26.6 us         25.5 us         20 us
Spur at the pulse rate (tester)             0.017 uV        0.016 uV        100 uV
Test-mode output offset (tester)            0.0025 mV       0.0018 mV       25 mV
Pre-check, outputs from vcm (tester)        2.36 mV         1.76 mV         5 mV
Gain at 20 kHz (tester)                     47.83 dB        47.87 dB        44 dB
High-pass corner (model)                    2081 Hz         1281 Hz         400 to 2500
High-pass corner (ac, ideal 3.9 nA tails)   2102 Hz         1289 Hz         (none)
Test-mode settling to 25 mV (model)         210 us          268 us          (none)
==========================================  ==============  ==============  ===========

The divider figures are those of attempt 3 above. None of the specification's
rows is lost at either crossing. The ripple is common to both tails, so
without mismatch the halves cancel it and the spur reads 17 nV. With mismatch
the spur should grow in proportion to the ripple, by a factor of 1.37 over a
tail at the 5% row. In the tester, test mode starts at reset release and the
pre-check reads the outputs 100 us later, so a test-mode tail that settles in
20.6 us costs nothing there. The offset is read 500 us after its step, and
the model gives 268 us to fall within 25 mV. Normal mode follows test mode
50 us before the gain window, and the gain reads 47.8 dB at both crossings.
In use, the late normal-mode settling lengthens start-up: after reset release
the tail, and the high-pass corner with it, stays outside 10% of its final
value for up to 26.6 us rather than 20 us. The high-pass corner is read from
the settled tail, 2081 Hz against 2500 Hz at the fast crossing, so what the
misses take is margin rather than a row.

5 Gain loss of 2.6 to 3.0% at full swing
----------------------------------------

The swing bench lost 3.0% (tt), 2.7% (slow) and 2.6% (fast) of the 20 kHz
gain at 0.3 V differential peak, against the 1% target (CI run of commit
19fb3ff), and the ac response peaked 0.15 to 0.24 dB near 10 kHz above its
20 kHz value. The loss was the same without input offset (a ``signoff sim``
at tt), and the injectors kept 0.45 V or more of source-drain voltage, so it
is not the headroom case of DR3. With both servo outputs held by fixed
sources at their operating point, the loss is under 0.02% (scratch run at
tt), so all of it comes from the servos.

A scratch run of the swing deck at tt with more tone amplitudes gave losses
of 0.09%, 0.70%, 1.8% and 2.5% at 0.03, 0.1, 0.2 and 0.3 V peak, against a
3 mV tone. At 3 mV the injector gate carried an in-phase component of -0.34%
of the output, and k R/2 of about 13.8 turns it into 5% of positive feedback.
At 0.3 V the servo input pair is driven far past its linear range and the
component falls to -0.16%. The difference is the loss. The servo's own
response from output to injector gate lagged an ideal integrator by 47
degrees at 20 kHz (scratch ac run at tt). The mirror nodes set the lag: da
and db carried 2 nA on 125 um2 of PMOS gate, with poles near 35 kHz, and y
carried 0.5 nA on 50 um2 of NMOS gate, with its pole near 30 kHz.

Three changes were tried, each at every corner.

Zero from Rz. Raising Rz from 154 to 1000 squares puts the zero
1/(Cc (Rz - 1/gm2)) near 35 kHz. With the old mirrors, the ac peak fell to
0.026 dB (tt), 0.002 dB (slow) and 0.098 dB (fast), the swing loss to 1.27%,
0.80% and 1.75%, and the reset-mode margin to 46.5, 44.0 and 51.0 degrees
(scratch ac, swing and loop runs). At 1200 squares the fast peak is 0.070 dB,
the loss is still 1.69% at fast, and the reset-mode margin falls to 30.5
degrees at slow. The zero does not follow the poles across corners. The
poles follow I/(n UT) over the gate capacitance, while the zero follows rppd
and cap_cmim, so the slow corner (cold, wcs) gets the most phase advance and the least
lag, and the fast corner (hot, bcs) the reverse.

Division moved into the NMOS mirror. Side a now copies ia one to one into y,
and a 4:1 NMOS mirror passes a quarter on, while side b still divides by four
in its PMOS mirror. Every mirror node then carries 2 nA. With the kit's
mismatch coefficients (7 mV um for the hv NMOS, 4.5 mV um for the hv PMOS) the
servo's input offset sigma is 2.61 mV, against 2.63 mV before, because the
NMOS mirror, the largest term, gains area. The poles moved to 56 kHz (da),
58 kHz (db) and about 53 kHz (y), and the lag at 20 kHz fell to 30 degrees
(scratch ac run at tt). The ac peak alone fell to 0.023 dB (tt), 0.016 dB
(slow) and 0.044 dB (fast), but the swing loss only to 2.46% (tt) and 1.99%
(fast) (scratch runs). A further factor of two in pole frequency at the
same offset is not available from sizes, since each node's pole scales as
its current over its gate area and its offset as one over the root of that
area.

Both together. With the new mirrors and Rz at 1000 squares (260 kOhm), the
figures are those of the table below (``signoff sim`` of each bench at each
corner). The reset-mode margin rises, since the smaller mirror devices move
the reset-mode inner poles up as well.

==============================  ========  ========  ========
Figure                          tt        slow      fast
==============================  ========  ========  ========
swing gain_loss_pct, %          0.05      -0.60     0.15
ac gain_db, dB                  48.14     49.13     46.83
ac gain_peak - gain_db, dB      0.003     0.012     0.002
ac f3db_hz, kHz                 232.1     220.9     245.9
ac fhp_hz, kHz                  1.68      1.65      1.63
loop pm_deg, deg                89.5      90.4      88.6
loop pm_reset_deg, deg          54.3      51.8      58.8
tester offset_mv, mV            0.0017    0.0015    0.0026
==============================  ========  ========  ========

The corner spread of the zero is still there. The compression against the
transient's own small-signal gain reads -0.59% (slow), -0.02% (tt) and 0.67%
(fast), so the slow corner gains 0.6% at full swing. The swing figure also
carries a numerical part: at the decks' default reltol of 1e-3 the
transient's gain differs from a run at reltol 1e-4 by up to 0.5%, and at
1e-4 gain_loss_pct and compression_pct agree within 0.03% (scratch reruns of
the swing deck at tt and fast). A zero resistor that follows n UT over the
tail current, such as a MOS device biased from a copy of the tail, would
remove the spread of the phase advance. It needs new devices and has not been
built.

The tester's mismatch run at tt (``signoff sim`` with ten samples) gave an
output offset of 4.19 mV at worst (sample 3) over eight samples, against
7.77 mV before (CI run of commit 19fb3ff). Samples 5 and 7 stopped with a
time step too small at vdd, at 718 us and 335 us, which is the failure of
section 3. Just before the stop in sample 7, phi rings by 3 mV with
alternating sign from one time step to the next (scratch rerun of the sample
to 345 us). The same sample runs through with the former servo and stops
with the new mirrors alone (scratch reruns to 420 us). With the wire load
at x set to 5.01 fF in place of 5 fF, sample 7 runs past 345 us (scratch
rerun), so the stop follows the time-step sequence rather than the circuit.
The cause was the dac bridge (section 3), and since the bidi bridge every
sample runs through (CI run of commit 934580c).

The swing row later read 1.012% at fast against its 1% (CI run of commit
32d8953), after the integrator preset and the nine-unit tail reference had
moved the fast figure from 0.73% to 0.56% and the tt figure from 0.08% to
0.41% on their own branches. Reruns of the swing deck at reltol 1e-4 read
0.797 to 0.798% at fast and 0.153 to 0.161% at tt before and after the
preset (scratch runs), so the spread came from the transient's error at the
default reltol, which compares a transient gain with an ac one. The swing
bench now runs at reltol 1e-4 and reads 0.78% at fast (CI run of commit
934580c).

6 Divider tails 13% high
------------------------

The divider bench first gave test-mode tails of 71 nA against 62.5 nA (tt,
``signoff sim`` before the fix),
and 16% high at fast against D x 1 uA, while its own error against the copy
it received was under 1%. Two causes added up. The bench's 50 MOhm across the
1 uA reference added 2.6 V / 50 MOhm, about 5%, and pc_bias's first mirror
(2 um long) carried 3.23 uA instead of 3 uA, since its drain sits 1.5 V above
its diode's. The benches now give the reference 1 GOhm, and XMN0 and XMN1 are
8 um long. The tails then read 3.1% (test) and 3.5% (normal) high at fast,
against D x 1 uA (divider, CI run of commit 19fb3ff).

7 Offset read during the tone
-----------------------------

The whole-circuit bench first read 3.8 mV of differential offset in normal
mode (``make typ``), although an operating point with the same 20 mV input
offset gave 65 uV. The offset was averaged over the gain window, where the
high-pass response to the 20 kHz tone's start still decays with the 94 us
time constant of the servo. The bench now reads the offset over the 40 us
before the tone starts, and gives 0.6 uV (``make typ``, tt).

8 Loop gain read at 77 MHz on the extracted core
------------------------------------------------

The loop bench on the extracted core first reported margins of -185 degrees
in every mode, at crossovers near 77 MHz (``signoff sim`` at tt on the
extracted netlist). The loop gain fell to 0.01 at 100 kHz as before, then
rose again to 1.09 at 40 MHz. The bench injected a voltage at the injector
gate, which reads the loop gain only while the gate loads the servo output
lightly. At tens of megahertz the extracted gate and wiring capacitance no
longer does, so the ratio measured the two impedances, and the last crossing
of unity was taken as the crossover. The bench now injects a voltage and then
a current at the same break and combines the two ratios by Middlebrook's
method. The spurious crossing is gone, and on the schematic at tt the margins
moved by 0.4 degrees (normal and test) and 1.2 degrees (reset) from the
voltage-only figures (``signoff sim`` at tt, both methods).

9 Operating point lost in NaN on the extracted core
---------------------------------------------------

The loop bench gave no value at ss, 3.6 V and 0 C and at tt, 3.6 V and 27 C
(make crossings on commit f25e2dd): the pseudo-transient that stands in for
the operating point ended with a time step too small and NaN at every node.
The rppd segments of the extracted core logged voltages over the model's
vmax on the way. The first two modes solved and the reset mode, with 1 uA
servo tails, failed. The same deck at tt and 3.6 V on the schematic ran
through (``signoff sim`` with --schematic). Scratch reruns of the failing
deck compared:

==============================================================  ==========  ==========
Pseudo-transient                                                tt, 3.6 V   ss, 3.6 V
==============================================================  ==========  ==========
trap, 10 us steps (as before)                                   NaN         NaN
trap, supply ramped over 10 us                                  NaN         (not run)
trap, 20 us steps                                               NaN         (not run)
gear                                                            met         NaN
gear, gmin 1e-10                                                (not run)   NaN
gear, 1 pS from each node to ground                             NaN         met
gear, 1 pS to ground, reset mode at 0.1 us steps over 1 ms      met         met
trap, reset mode at 0.1 us steps over 1 ms                      NaN         (not run)
==============================================================  ==========  ==========

The loop bench now uses the last of these, and rows stability_crossing and
stability_reset_crossing hold the two crossings. In a ``signoff run`` of the
work tree the psrr bench lost one mismatch sample at tt the same way, in
its third operating point; it now uses gear and 1 pS as well. 1 pS is
under 0.1% of the conductance at the servo's 2 nA mirror nodes. The noise
bench has not shown it and is unchanged.

The ac bench never stopped, but its pseudo-transient with trap ended in a
ringing state rather than at rest: at tt the input pair's two currents
summed 0.25 uA short of the 92.86 uA tail, and with gear the 20 kHz gain read
48.229 dB against 48.214 dB (scratch runs of the model's decks at tt). The
ac bench now uses gear and 1 pS as well.

10 Offset range under mismatch
------------------------------

The range bench ramps the input offset from rest with the servos in reset
and reads, for each sign, the offset at which either output first lies
10 mV from its level at zero offset. Over ten mismatch samples at slow and
at fast with 0 C the mean less three sigma fell below the 30 mV of the row
offset_range_mc, while every corner without mismatch read 41 mV or more
(``signoff sim`` of the range bench at slow and at fast with
``--at temp=0`` and ten samples, commit d1fe35a).

The bench raises the servo tails to the 1 uA of reset before its ramps,
because the range is a dc property of the injectors and the servo's output
swing, and the reset-mode loops follow 2 mV/ms. At tt with the normal-mode
tails, operating points at 44.2 and 44.6 mV of offset moved an output by
0.7 and 61.6 mV, against the bench's 10 mV point at 44.28 mV, and in one
sample at fast with 0 C the ramps read within 0.02 mV of a dc sweep with
reset tails (scratch runs of the deck on commit 2861ebb). A dc sweep alone
could not serve as the bench, since optran does not serve a dc sweep and
without it the first point failed to converge in one sample at fast.

Each injector carries half the 90 uA tail less its 27 uA load. The tail
copied a single 2u/2u diode, XMN5, fed by a single load finger, XMP5. With
7 mV um of threshold sigma the diode's 4 um2 give 3.5 mV, about 4% of the
tail at its gm/ID of 12, so 1.8 uA of sigma on an 18 uA standing current.
XMN5 is now nine units of the tail finger and XMP5 nine load fingers, which
cuts both terms by three for 8 uA more supply current. The tail, the loads
and the gain-stage core are unchanged, and the figures without mismatch
moved by less than 0.01 mV. The table gives both runs, before the change
(commit d1fe35a) and after it (commit 12d5f82).

==========================  ===========  ===========  ===========  ===========
range_mv over ten samples   slow before  slow after   fast before  fast after
==========================  ===========  ===========  ===========  ===========
mean, mV                    41.07        40.91        41.47        41.31
sigma, mV                   4.31         1.71         4.36         1.73
mean less three sigma, mV   28.14        35.79        28.39        36.11
least sample, mV            35.32        38.85        35.69        39.25
without mismatch, mV        41.31        41.31        41.70        41.70
==========================  ===========  ===========  ===========  ===========

The supply current of the small-signal benches' operating point at tt rose
from 115.6 to 123.8 uA (range bench at tt, commits d1fe35a and 12d5f82).
The table compares the other small-signal benches before and after the
change (``signoff sim`` of each bench at every corner, psrr with
``--samples 0``, commits d1fe35a and 12d5f82).

=================================  ===================  ===================  ===================
Figure                             tt                   slow                 fast
=================================  ===================  ===================  ===================
ac gain_db, dB                     48.240, 48.240       49.137, 49.137       46.883, 46.883
ac f3db_hz, kHz                    236.6, 236.6         224.5, 224.5         251.3, 251.3
ac peak_db, dB                     0.00001, 0.00001     0.0078, 0.0078       0.0129, 0.0129
loop pm_deg, deg                   89.10, 89.10         90.01, 90.01         88.06, 88.06
loop pm_reset_cm_deg, deg          53.09, 47.21         51.15, 45.14         56.83, 51.19
psrr psrr_db, dB                   68.87, 68.85         69.95, 69.93         65.40, 65.39
noise vn_uv, uV                    5.584, 5.574         5.358, 5.347         6.023, 6.036
=================================  ===================  ===================  ===================

Only the reset-mode common-mode margin moved, by about 6 degrees at every
corner, with its crossover from 1.64 to 1.79 MHz at tt. The one change that
the core sees is vtail driven from a ninefold lower impedance, and the path
from there into the common-mode loop was not traced. The lowest margins,
45.1 degrees at slow and 44.3 degrees at slow and 3.6 V, still hold the
30 degrees of stability_reset and its crossing.

11 Operating points pulled by the node shunts
---------------------------------------------

The ac, loop, psrr, noise and swing benches now run 30 us of transient from
their operating point, without uic, and print how far the outputs lie from
vcm at its start and how fast the servo outputs move from 10 us to 30 us.
The first of these runs read the outputs of the ac bench 8.63 mV below vcm
at tt, with the servo outputs still (``signoff sim`` of the ac bench at tt on
branch oprows, a working copy before commit 460ca12). That operating point was at rest, but
it was not the circuit's own. Scratch operating points of the same deck gave
8.63, 2.14 and 1.50 mV with 1, 0.1 and 0.01 pS from each node to ground, and
1.42 mV with none. The tester reads 1.53 mV at its pre-check in test mode
(section 4). The node that carries the leak was not traced.

The ac, loop and psrr benches now use 0.1 pS (rshunt=1e13). The loop bench
still solves at tt and ss at 3.6 V, where section 9 needed the shunt, and all
30 psrr runs solved (``signoff sim`` of the loop and psrr benches at every
corner on branch oprows, commit 45fe7ed). At tt the ac bench's 20 kHz gain
moved from 48.240 to 48.230 dB, its high-pass corner from 1649 to 1678 Hz and
its passband peak from 0.00001 to 0.0013 dB.

A pseudo-transient cut short must fail the benches, not only their
small-signal figures. A scratch copy of the ac deck with the pseudo-transient
cut to 10 us read -56 dB, with the outputs 1142 mV from vcm and the servo
outputs moving at 3.3 V/s. Cut to 7.9 ms it read 48.23 dB, 237 kHz and a
0.00065 dB peak, all within their rows, with the outputs 4.42 mV from vcm and
the servo outputs moving at 1.44 V/s, which only the drift row catches
(``signoff sim`` of both copies at tt through a trial configuration, with the
rows of the ac bench copied). At 7.7 ms the outputs were 22 mV from vcm and
the gain 48.27 dB (scratch run of the deck at tt).

The table below gives the new figures at each corner (``signoff sim`` of each
bench at every corner on branch oprows, commit 45fe7ed). The psrr figures are
the range over ten mismatch samples, at -25 mV of input offset, and the loop
figures the worse of normal and reset mode.

======================================  ==============  ==============  ==============
Figure                                  tt              slow            fast
======================================  ==============  ==============  ==============
ac out_vcm_mv, mV                       2.14            1.65            3.09
ac servo_drift_v_per_s, V/s             1.2e-4          4.9e-6          1.6e-5
loop out_vcm_mv, mV                     2.38            1.91            3.09
loop servo_drift_v_per_s, V/s           9.0e-5          2.7e-5          6.2e-5
loop at 3.6 V, out_vcm_mv, mV           2.81            2.63            (no row)
loop at 3.6 V, drift, V/s               1.0e-4          8.2e-5          (no row)
psrr out_vcm_mv, mV                     1.60 to 8.06    1.11 to 7.67    1.01 to 8.89
psrr servo_drift_v_per_s, V/s           3.8e-5, 1.3e-4  1.8e-5, 1.1e-4  1.5e-5, 1.4e-4
noise out_vcm_mv, mV                    1.42            1.14            2.16
noise servo_drift_v_per_s, V/s          4.9e-3          2.4e-2          7.2e-3
swing out_vcm_mv, mV                    1.49            1.09            2.15
swing servo_drift_v_per_s, V/s          4.8e-2          1.1e-4          2.2e-2
======================================  ==============  ==============  ==============

The noise and swing benches integrate with the trapezoidal rule, and their
drift is a hundred times that of the benches with gear, still 20 times below
the 1 V/s row.
At the seven crossings of Crossings of the ranges the ac and loop benches
read at most 3.09 mV and 1.5e-4 V/s (make crossings on commit cf96839).

The whole-circuit benches carried the same 1 pS. Their normal-mode outputs
sat 8.6 mV below vcm together, which had been taken for the servos' shared
offset at the 3.9 nA tail, and ``make typ`` failed its 5 mV pre-check on it.
With 0.1 pS the whole bench reads 2.14 mV of common mode and 0.9 uV of
differential offset at tt (``signoff sim`` of the whole bench at tt on the
work tree of commit ff70707 with the shunt changed). The tester and whole
benches now use 0.1 pS as well, and the whole bench judges the differential
output at its pre-check and the common mode in a row of its own.

The datasheet's burst bench kept 1 pS. Its outputs sat 8.65 mV below vcm
before the burst, and the common mode read 127 mV below vcm during the burst
and 68 mV 100 us after it at tt, against 2.16, 74 and 21 mV with 0.1 pS and
1.52, 73 and 18 mV with 0.01 pS (``signoff sim`` of the burst bench at tt on
the work tree of commit 3f9e6d6). It now uses 0.1 pS and prints its outputs
against vcm and its servo drift before the burst, with rows. Those reads first
ended at the burst's start, which is no time point, so they interpolated
into the burst's first step: 0.023 V/s of drift at tt (commit 5b927fa)
against 3.2e-6 V/s with the reads ending 1 us before the burst, as they now
do (commit c61d291, ``signoff sim`` of the burst bench at tt on each).

12 Start-up from a railed servo integrator
------------------------------------------

The start-up bench first held only the injector gates at a rail through the
supply ramp. The 20 pF Cc, which holds the integrator's state, was left
uncharged, so each servo output jumped back near its working point within a
microsecond of release, and the runs from either rail agreed within 1 us
(66.2 and 65.9 us at slow in a scratch run with the plates left free, and
66.3 us at worst in the CI run of commit 5e7ec75). The bench now holds both plates of each Cc through
the ramp: the gate at a rail and the plate z, which Rz joins to the
second-stage input, either at its working point (railed) or at the opposite
rail (saturated, the largest charge). The working point of z is read from a
first run in which nothing is held. On the design of commit 2861ebb the
outputs settled within 5 mV of vcm only after the times below, counted from
power-up (``signoff sim`` of the startup bench at each corner on commit
f641463).

=====================================  ========  ========  ========
State at release                       tt        slow      fast
=====================================  ========  ========  ========
railed low, us                         188.2     182.3     190.2
railed high, us                        109.9     135.4     86.6
saturated low, us                      243.3     250.7     232.3
saturated high, us                     317.6     331.8     300.8
=====================================  ========  ========  ========

Each is past the 150 us of row startup and of the minimum reset. In reset a
servo's first stage hands at most a quarter of its 1 uA tail to the second
stage, so the integrator slews at about 12.5 V/ms, and a charge of up to
vdd on Cc takes 200 to 300 us to undo.

The integrators are now preset early in reset. pc_reset, a leaf block beside
the level shifter, measures how long the pulse has been high with two
timers, and its output holdb is low from about 4 us to about 41 us after the
pulse goes high. While holdb is low, the PMOS switch XMS in each servo joins
out to x, so Cc empties through Rz in a few microseconds whatever charge it
held. When the switch opens, the integrator slews its working charge of
-0.31 to -0.35 V (the bench's free run) at the reset-mode rate and settles
in its own reset loop. The switch opens more than 100 us before the earliest
release, so it leaves no residual. A leak resistor across Cc was considered
first and not built. It rests at zero charge rather than at the working
charge, and no value of it gives both a 5 mV residual and recovery within
150 us (DR18 and DR19 in Design review).

Each timer is a small copy of the load bias vbp, steered into a cap_cmim
while phi is high and to vss while it is low, with an NMOS on phib emptying
the node between pulses: 20 nA into 40 fF for detection and 10 nA into
0.23 pF for the window. A first version switched the sources off between
pulses. Their drains then swung by vdd at every pulse and kicked vbp, and the
tester at tt read 2.30 mV at the pre-check against 1.99 mV, 0.091 uV of
pulse-rate spur against 0.019 uV and 2.15 uV of test-mode offset against
1.95 uV (``signoff sim`` of the tester at tt on commits 5055a4d and
f641463). With vbp fed to the timers through an ideal buffer the same deck
read 1.99 mV, 0.019 uV and 1.99 uV, while equal loads on phi and phib alone
left 2.30 mV and 0.090 uV (scratch runs of the tester deck). The steered
sources draw 30 nA in every mode.

The holdb track of the core's bus first ran beside outn, and it cut the
bandwidth by about 0.4 kHz at every corner (236.17 against 236.56 kHz at tt,
``signoff sim`` of the ac bench on commit 5055a4d). It now runs one free
track above outn. With holdb placed between vdd and vss on the bus instead,
the swing bench's pseudo-transient at slow ended with a time step too small
and NaN at every node, the failure of section 9 on a bench that still uses
trap (``signoff sim`` of the swing bench at slow on commit 4ca28ae). With
the layout as committed it runs through at every corner. The start-up bench
stopped once the same way at tt, during the ramp as the detect timer's first
inverter began to switch, with a 0.5 us step limit. Changing the limit to
0.25 us, or the length of one timer source by 1%, ran it through (scratch
reruns), and the bench now uses 0.25 us.

With the preset, every state settles within 150 us of power-up (``signoff
sim`` of the startup bench at each corner on commit 97a3bfb).

=====================================  ========  ========  ========
State at release                       tt        slow      fast
=====================================  ========  ========  ========
railed low, us                         82.4      89.4      78.7
railed high, us                        83.1      90.9      78.8
saturated low, us                      82.3      88.8      78.5
saturated high, us                     83.4      92.2      78.8
=====================================  ========  ========  ========

The reset bench drives pc_reset alone through power-up, test mode, normal
mode and a second reset (``signoff sim`` of the reset bench at each corner on
commit 9984f83).

=========================================  ========  ========  ========
Figure                                     tt        slow      fast
=========================================  ========  ========  ========
switch open after power-up, us             43.6      43.0      43.9
switch open after a later reset, us        40.9      39.8      41.8
window in a later reset, us                36.6      35.8      37.3
lowest holdb outside reset, % of vdd       98.6      98.3      98.6
detect node in test mode, % of vdd         0.71      0.61      0.83
=========================================  ========  ========  ========

The other benches were rerun on commit 9984f83 against the design of commit
2861ebb (``signoff sim`` of each at each corner on commits 9984f83 and
f641463, psrr and the tester at tt only, without mismatch).

=========================================  ==================  ==================  ==================
Figure                                     tt                  slow                fast
=========================================  ==================  ==================  ==================
ac gain, dB                                48.2403 / 48.2396   49.1368 / 49.1363   46.8832 / 46.8825
ac bandwidth, kHz                          236.56 / 236.51     224.48 / 224.43     251.29 / 251.26
ac passband peak, dB                       0.000 / 0.000       0.0078 / 0.0077     0.0129 / 0.0130
loop margin, normal and test, deg          89.10 / 89.10       90.01 / 90.01       88.06 / 88.06
loop margin, reset, deg                    48.06 / 47.93       46.63 / 46.47       50.90 / 50.79
swing gain change, %                       0.08 / 0.41         0.40 / 0.23         0.73 / 0.56
noise, 1 to 100 kHz, uV                    5.584 / 5.585       5.358 / 5.349       6.023 / 6.035
psrr, worst offset, dB                     68.873 / 68.874
tester gain, dB                            48.028 / 48.028
tester pre-check, mV                       1.992 / 1.994
tester test-mode offset, uV                1.953 / 1.955
tester pulse-rate spur, uV                 0.0193 / 0.0190
tester supply rejection, dB                69.36 / 69.33
tester supply current, uA                  115.72 / 115.77
=========================================  ==================  ==================  ==================

The swing figure carries the numerical part of section 5. Scratch reruns of
the same decks at reltol 1e-4 read 0.161 / 0.153% (tt), 0.410 / 0.411%
(slow) and 0.798 / 0.797% (fast). The off switch XMS adds a few femtofarads
at x and at the servo output, and the reset margin falls by 0.1 to 0.17
degrees. The tester's supply rejection moved from 69.36 to 69.33 dB. A
scratch rerun of the new tester deck with the wire estimates of phi and phib
back at 15 fF read 69.29 dB, so the figure moves by a few hundredths of a
decibel with the pulse's loading. The supply current rose by 0.05 uA, of
which the steered timer sources draw 30 nA. The core keeps its 562.6 by
119.2 um outline (67,073 um2), since the switch, its tracks and the holdb
riser fit in free space beside the first mirror of each servo.

The preset acts whenever the pulse stays high for a few microseconds,
whatever charge the integrator holds. A reset of 20 us asserted from settled
normal mode therefore left both outputs 1.12 V below vcm 600 us after
release, and one of 60 us left them 0.27 V below, while the same 20 us reset
with the preset held off stayed within 4.9 mV (the reviewer's scratch runs
of the whole circuit at tt with a 10 ns step, on commit 4ca28ae). The
datasheet then required every reset, not only the one at power-up, to last
150 us after the supplies and the reference are valid. pc_pulse now holds the
pc_bias variant                                  reset cm, deg    reset dm, deg
==============================================  ===============  ===============
one-unit diode and one-finger feed (before)      50.2             45.5
nine-unit diode and nine-finger feed (now)       44.1             45.5
nine-unit diode, one-finger feed and 8 uA ideal  54.1             45.6
one-unit diode and feed, 8 dummy fingers on vbp  50.3             45.5
==============================================  ===============  ===============

The fingers' load on vbp does not matter, and neither does the faster vtail
node alone. vbp follows the outputs' common mode a little through the loads'
gate capacitance, and every feed finger turns that into current into vtail.
With one finger and a one-unit diode, the diode's high impedance and the
90 tail fingers' gate capacitance filtered this path below the reset loop's
crossover near 2 MHz. With nine of each, the node is nine times faster, so
the path passes at the crossover with the same low-frequency gain, and it
adds phase lag to the common-mode loop. The margin keeps 14 deg over the
30 deg row, so the arrays stay, since they set the offset range.
=======
pulse high for 7,500 clocks after rst_n rises (12,500 in the chain), so a
reset of any length lasts at least 150 us. The rerun bench pulls rst_n low for 2 us in normal mode,
100 us after release, with 20 mV of input offset from power-up. 100 us after
the stretched reset ends, the outputs lie 3.53, 2.76 and 4.92 mV from vcm at
tt, slow and fast, within 1 uV of their distance 100 us after the first
release (row reset_short, ``signoff sim`` of the rerun bench at each corner on
commit fcaad56). Both outputs sit on the same side of vcm, so the figure is
the common-mode step of a release, which decays with the normal-mode servo,
and not a charge left on the integrators. At fast the same figure came with
the short reset 50, 100 and 200 us after release (4.915 mV each, scratch runs
of the bench).

13 Pulse figures rounded after the reset stretch
------------------------------------------------

With the stretch the pulse bench's first normal-mode pulse comes 150 us
later, and its width read exactly 20 ns with a skew of 0 or 0.1 ns
(``signoff sim`` at tt on the work tree of commit 587b935). meas keeps seven
digits, so an edge time near 157 us resolves only 0.1 ns, and the width
and skew were differences of two such times. Each figure is now one trig and
targ measure, whose result keeps its seven digits at nanoseconds. The skews
then read 0.057 and 0.058 ns at tt (``signoff sim`` at tt on the work tree of
commit 84381c6), against 0.064 ns at fast in the CI run of commit 934580c.

14 Offset range found at the start of the ramp
----------------------------------------------

The range bench kept its 1 pS node shunts when the other small-signal
benches moved to 0.1 pS (section 11), and its outputs then sat 8.6 mV from
vcm at its operating point (``signoff sim`` at tt on the work tree of commit
84381c6). With 0.1 pS they sit 1.6 to 3.1 mV from vcm, but at the fast
corner the range read 0 mV. As the servo tails rise to the reset current the
outputs move 10 mV for a moment, and the search for the first 10 mV move
found that instead of the one on the ramp. The search now starts at the ramp,
and the range reads 44.3, 41.3 and 49.4 mV at tt, slow and fast (the same
runs), against 44.28, 41.31 and about 46 mV before. The bench prints the
outputs' distance from vcm and the servo drift at its operating point, and
rows hold them to the limits of the other benches.

15 Stage 1 rang in reset inside the chain
-----------------------------------------

The first chain tester at tt failed its pre-check: in reset the outputs of
both stages carried a steady ring at 3.7 MHz, 29 mV peak to peak at the chain
output and 0.28 V at stage 1's outputs (``signoff sim`` at tt on the work
tree of commit 4b8d0c4). The same ring appeared in the chain's small-signal
environment with the 1 uA reset tails. It stayed with the window removed,
with vcm, vbn, vbp, vcasp, vcasn2 and vtail2 each buffered for stage 2, and
with ideal tail sources, and it stopped with stage 2 replaced by capacitors,
with stage 1's reset tails halved, or with 1 pF more on stage 1's outputs
(scratch transients of the small-signal chain at tt). The cause is stage 1's
reset loop. Its phase margin with the 1 uA tail is 50 deg with purecouple's
rated 2 pF, but falls to 36 deg at 1.5 pF, 21 deg at 1 pF and -3.6 deg at
0.5 pF (loop bench at tt with cload set, scratch runs). In the chain stage 1
drives only stage 2's pair, the window and its wiring, well under 1 pF. The
chain top now loads each stage 1 output with 1.5 pF of MIM, and new rows hold
stage 1's margins at its lightest load in the chain, 1.56 pF (35.6 deg in
reset at slow, 42.1 deg at fast). The ring is gone, and the chain's -3 dB point
fell from 261 to 156 kHz at slow (chain ac bench, ``signoff sim`` on the work
tree of commit 1e119e5), 4% above the 150 kHz row.

16 Chain operating point lost with 10 us pseudo-transient steps
---------------------------------------------------------------

The chain's ac bench stopped in its 100 ms pseudo-transient with a time step
too small at tt, every node NaN, the window's comparator nodes first among
them (``signoff sim`` at tt on the work tree of commit 4b8d0c4). The
comparators switch within a microsecond as the outputs settle, and a 10 us
step crosses them in one solve. The chain benches take 1 us steps, with
which the ac bench settles at every corner.

17 Reset common-mode margin lost to the tail reference arrays
-------------------------------------------------------------

The reset-mode common-mode phase margin at slow and 3.6 V fell from 50.2 to
44.1 deg when pc_bias's tail reference diode and its PMOS feed became
nine-unit arrays (section 10), while the differential margin stayed at
45.5 deg. Four scratch variants of pc_bias, each run through the loop bench
at slow, 3.6 V and 2 pF on copies of commit 3fd6e6a, trace the path:

==============================================  ===============  ========

18 Time step too small during the supply ramp
---------------------------------------------

The tester stopped 6.8 to 7.1 us into power-up at slow, with the input common
mode at 1.75 V and on one mismatch sample, with a time step of 1.25e-20 s.
A 20 us power-up deck with the tester's sequence reproduces it at
6.79354 us, at slow and 1.75 V, with rst_n rising at release as the decks did
before the stretch (scratch run on commit 84381c6).

At that time pc_lshift's latch is flipping. It powered up with a high and b
low, so phi low, while the pulse, which follows vdd_logic through the kit
buffer, stood far below the hv NMOS threshold. As the pulse crosses XMN1's
threshold near 0.73 V the latch flips to reset. At the last accepted point,
a 0.75 ns step, a and b stand at 1.09 and 0.98 V, and a falls at 0.18 V/ns,
twice as fast as one step earlier. With ``set ngdebug`` ngspice reports
"non-convergence, node vdd is nan" at every convergence test from there on,
so the first solve past 6.79354 us, across the rest of the flip, diverged to
NaN. vdd is only the first node of the matrix, which is also where the
"trouble with node vdd" of some stops came from.

ngspice does not recover from such a solve. After a failed solve the transient
loop steps back and tries an eighth of the step, but it starts from the last
Newton iterate. SPICE's own devices predict their first iterate from their
stored states, while the kit's MOS (PSP103, loaded through OSDI) are evaluated
at the last iterate, and PSP103's Verilog-A has no $limit on any voltage (read
in ngspice's source for the transient loop, the Newton iteration and the OSDI
loader, and in the kit's PSP103 Verilog-A). Every retry therefore evaluates
the transistors at NaN and fails, down to delmin/8. More Newton iterations or
another gmin cannot help, since ngspice takes at least 100 iterations a solve
in any case and gmin does not remove a NaN. trap, reltol, vntol, another step
limit, 1 fF more on a node or a PWL for the bridge only change which step
lands on the flip.

Without mismatch the latch flips at every corner, at the time below (scratch
runs of the 20 us deck at 1.75 V on commit 84381c6). Over the tester's ten
samples at slow, five powered up in reset and five flipped, at 7.03 to
7.12 us.

=============================  ========  ========  ========
Latch flip in the ramp         tt        slow      fast
=============================  ========  ========  ========
time, us                       5.49      6.80      4.02
pulse, V                       0.656     0.731     0.530
=============================  ========  ========  ========

Whether a flip stops the run depends on the step sequence. Of 93 runs of the
20 us deck with rst_n rising at release (common mode 1.45 to 1.75 V in
10 mV steps at each corner), two stopped, at slow and 1.75 V at 6.79 us and
at fast and 1.62 V at 4.02 us, each at the flip. Of 93 runs with the present
stimulus, rst_n rising at the end of the ramp, none stopped (scratch runs on
commit 84381c6).

The latch now powers up in reset, as the logic's pulse stands through every
reset. 10 fF from b to vdd (XCB) and 10 fF from a to vss (XCA) hold b near
0.6 vdd and a near 0.15 vdd in the first microsecond of the ramp, before
the PMOS conduct, so XMP2 wins, and the pulse only confirms the state when it
crosses XMN1's threshold. The latch's first flip is then the release edge at
full supply, which the bridge announces with breakpoints. XCA loads a as XCB
loads b. All 186 runs of both stimuli above ran through with the latch in
reset through the ramp, and so did the ten samples at slow (scratch runs on
commit fcaad56).

The capacitors slow both latch nodes. The table below gives the pulse rows
before and after (``signoff sim`` of the pulse bench at each corner on
commits 84381c6 and fcaad56).

=============================  ===============  ===============  ===============
Figure, before / after         tt               slow             fast
=============================  ===============  ===============  ===============
pulse_skew_rise, ns            0.057 / 0.106    0.046 / 0.092    0.063 / 0.107
pulse_skew_fall, ns            0.058 / 0.106    0.047 / 0.092    0.064 / 0.108
pulse_width, ns                0.006 / 0.056    0.024 / 0.020    0.023 / 0.068
=============================  ===============  ===============  ===============

The rows allow 0.3 and 0.5 ns. With the two dividers of the chain the skew
reads 0.101 ns at most. The capacitors take 13.5 um2 of cap_cmim and draw
2 C vdd f from vdd, about 0.2 uA in test mode and 0.01 uA in normal mode at
3.3 V. They add two devices with area mismatch to the draw, so the samples
after them in the netlist are not the draws of the same number before. phi
now rises early in the ramp, so the preset window opens earlier and the
outputs settle in reset 1 to 3 us sooner: 83.2, 88.8 and 78.2 us against
85.1, 91.4 and 79.4 us at tt, slow and fast (power-up bench at 1.75 V on
commit fcaad56, and with the shifter of commit 84381c6).

The power-up bench runs the whole circuit with its logic from power-up to
5 us past release, at 1.45 and 1.75 V. Its rows hold the outputs within
5 mV of vcm before release and phi with vdd from vdd at 1.2 V on, so a latch
that powers up the other way fails whether or not its flip stops the solver.
The table below gives its figures (``signoff sim`` of the power-up bench on
commit fcaad56, ten samples at slow).

=================================  ==============  ==============  ==============
Figure at 1.45 / 1.75 V            tt              slow            fast
=================================  ==============  ==============  ==============
settling in reset, us              81.8 / 83.2     87.0 / 88.8     77.2 / 78.2
ten samples, us                                    85.8 to 99.1 /
                                                   87.5 to 100.8
lowest phi from 1.2 V, % of vdd    99.999          99.998          99.999
=================================  ==============  ==============  ==============

The tester at slow with -25 mV of input offset ran through at the nominal
corner and on nine of its ten samples, sample 4 among them: gains of 48.66 to
48.93 dB, test-mode offsets of 0.35 to 6.78 mV and pre-checks of 1.45 to
3.75 mV (``signoff sim`` of the tester at slow with ten samples on commit
fcaad56). Sample 8 passed the ramp and stopped at 227.52 us in test mode, at
the start of a pulse's rising edge, with NaN at every node from the edge's
first solve on. That is the stop of section 3, not the ramp's. The bridge's
breakpoints bound the edge but do not resolve it: of the 211 rising edges
before the stop, the first step spanned 86 ps of the 100 ps edge at 194 and
all of it at 11. The same draw ran through with the capacitors cut to
0.4 fF, and the draw of commit 84381c6 ran through both without them and
with ideal 10 fF capacitors, so the edge that fails moves with the draw as in
section 3. With 1 ns bridge edges the sample passed test mode but stopped in
normal mode at 820.48 us, and its run took three times as long (scratch
reruns of the sample's deck). This stop is left open.

The start-up bench drives pc_lshift from a kit buffer tied high and steps by
up to 0.25 us. Its stop at 0.5 us (section 12) ends the same way. With the
new shifter the saturated-high run at tt still stops there, at 7.75 us, with
NaN at every test from then on. After steps of 0.29 us the detect node stands
at 0.99 V and rising, and within the next step it crosses its inverter's
threshold, while a, holdb and the preset switch, which closes onto an
integrator held at the rail, all switch. holdb falls in 6 ns in a run with a
2 ns step limit. There is no latch, but one step holds the whole edge. At
0.25 us the bench's rows run at every corner. Over ten samples at each
corner, one run of 30 stopped in the ramp with the shifter of commit
84381c6, at its flip, and two with the new one, at 3.7 and 4.4 us. The one
examined, at slow, stopped as the kit buffer's output first rose with
vdd_logic (``signoff sim`` of the bench with ten samples through a scratch
configuration, commit fcaad56). The bench's step only moves these stops. A
limit of 10 ns, as in the whole-circuit decks, took 4.4 min a corner against
14 s, and was not kept.

19 Start-up read against vcm under mismatch
-------------------------------------------

Each servo holds its output at vcm plus its own input offset, 3 mV sigma, so
under mismatch an output can rest more than 5 mV from vcm. The start-up
figures measured the last crossing of 5 mV from vcm. On tester sample 7 at tt
in the CI run of commit 934580c, whose pre-check read 10.53 mV, outp's
start-up read 4.6 us against outn's 85 us. An output that rests 10 mV from
vcm crosses 5 mV last during the supply ramp, which fits that reading. The
new start-up row with ten samples at slow showed the same fault in the
start-up bench: sample 7's outputs rested 10.1 mV from vcm, no state defined a
time, and the script printed 3.0 us from an empty vector, which signoff took
as no value (``signoff sim`` at slow on the work tree of commit 3396c8d). A
known-answer deck confirmed that ``cross=last`` within ``from`` and ``to``
finds the last crossing (a scratch run).

The start-up benches of both products and the testers' start-up figures now
read each output against its own level at rest: the end of the run in the
start-up benches, and 1 us before release in the testers. A start-up run
whose outputs still move by 1 mV over its last 100 us, or rest more than the
pre-check's 15 mV from vcm, defines no time and stops its script with an
error. The ten samples at slow then settle in 88.8 to 94.1 us and the
nominal run in 90.5 us (``signoff sim`` of the start-up bench at slow on the
work tree of commit 3396c8d), against 89.7 us before at the same corner.

The same run at 0.25 us steps stopped once in the supply ramp (sample 3 at
3.7 us), as section 18 describes for the detect timer. At 0.1 us no run of
purecouple's start-up bench stopped, nor any of the 45 transients of the
chain's bench at slow with four samples, whose two runs at 0.25 us had
stopped in reset at 64 and 75 us. The chain's figure is 169.6 us, and
169.2 to 178.4 us on four samples at slow, against 250 us (``signoff sim`` on
the work tree of commit 3396c8d).

20 Chain tester stopped once at the fast corner
-----------------------------------------------

The chain's tester at fast, run by ``make chain-tester-corners`` on the work
tree of commit 1e119e5, stopped at 446.6 us in test mode with a time step too
small at node iref. A rerun of the same deck with every node saved from
445 us on ran through that time, so the failing solve was not caught. It
ends as the stops of sections 3 and 18 do. Once the level shifter powered up
in reset, the same bench at fast ran through: 82.49 dB, a test-mode offset of
0.00043 mV, a pre-check of 3.07 mV and 190.6 uA (``signoff sim`` of the chain
tester at fast on the work tree of commit 2da7aee, whose circuits and benches
are those of commit f2bbbd3).
