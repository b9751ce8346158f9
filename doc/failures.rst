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
logic's own time. The tester limits the step to 10 ns and the pulse bench to
1 ns. None of the tester runs in the CI runs of commits ec7f377, ff770ce and
19fb3ff logged the error.

3 Time step too small at pulse edges
------------------------------------

The first edge out of the dac bridge stopped the pulse bench at reltol 1e-4,
so the decks keep the default reltol. XSPICE also cuts trtol to 1 when A
devices are present; ``xtrtol=7`` restores the default, which cut a 120 us
scratch trial from 67 s to 35 s with the output offset unchanged to 0.3 uV.

With the supply fed through 1 ohm and 1 nF of bypass, two of ten mismatch
samples of the tester once stopped with a time step too small at vdd, about
10 ns into a test-mode pulse (a ``signoff run`` of the work tree with gear,
then a ``signoff sim`` with trap). Gear and trap failed on different samples,
and 100 nF of bypass, itl4=100 or a 1 kOhm source for the logic pulse only
moved the failure (scratch reruns of the failing samples). The benches of the
specification's rows have fed vdd through 1 mOhm since then.

The supply bench runs the tester sequence through 1 ohm and 1 nF. Its three
corners ran through, but of four mismatch samples at tt on the extracted core,
sample 2 logged two time reversals in the Icarus shim, at 161.0 and 261.1 us,
and sample 4 logged 190 of them from reset release at 160.6 us on and stopped
at 282.9 us with a time step too small at vdd (``signoff sim`` of the supply
bench at tt with four samples). The same sample with the schematic core ran
through (scratch run to 300 us).

With the servo's divided NMOS mirror drawn and extracted, the tester failed
at the stiff feed as well. Of its first four mismatch samples at tt, sample
1 logged 836 time reversals, sample 2 three and sample 4 nine, from the
first test-mode pulse at 160.65 us on (``signoff sim`` of the tester with
ten samples, stopped after the first four). Changes of one setting each,
tried on the failing samples (scratch runs, and ``signoff sim`` of the
tester and supply benches with every corner and sample), each moved the
failures to other samples or turned reversals into stops: gear, bridge edges
of 1 ns or 2 ns, a 5 ns step limit, a 1 kOhm or RC feed to the kit buffer, no
bypass capacitor at vdd, and 1 pS from each node to ground. With 1 ns edges
and no bypass, 6 of 13 tester runs stopped; with 2 ns edges nearly all did.
Two causes were then told apart.

Time reversals. d_cosim runs Icarus only over a time step that the solver
has accepted. When Icarus makes an output more than the model's output delay
(1 ns by default) before the end of that step, d_cosim cuts the step short
to just after the output, so that the analog side sees it in time. A clock
edge can lie up to the 10 ns step limit before the end of a step, so nearly
every pulse edge cut a step. When the shortened step then failed, the solver
stepped back behind the time that Icarus had already reached, and Icarus
logged a reversal. With the output delay set to 10 ns, the step limit, an
output always reaches the analog side ahead of its time and no step is cut.
The samples that had logged 2 to 943 reversals logged none (scratch reruns
of samples 1, 2, 4, 6 and 9 to 300 us). The pulse train then lags the clock
by 10 ns, which no row of the whole circuit reads.

Stops at pulse edges. Every stop fell on the first time point of a bridge
edge, where Newton failed at each smaller step down to 1e-20 s, reported at
vdd. A scratch rerun that saved every node up to such a stop showed the
internal gate nodes of the PSP devices in the kit buffer and the level
shifter, and the buffer and level-shifter nodes themselves, alternating by
0.2 to 2 mV from one time point to the next before the edge. That is the
undamped ringing of the trapezoidal rule on nodes whose time constants are
far below the step. The benches therefore integrate with gear, which damps
it; gear had caused more reversals only while steps were still cut. They
also keep 1 pS from each node to ground, and the stiff feed has no bypass
capacitor, which with 1 mOhm made a node of 1 ps.

Gear did not remove the stops. With the output delay at 10 ns, which puts
every bridge edge on a clock edge, 4 of 13 tester runs and 3 of 7 supply
runs stopped, each exactly on a clock edge (``signoff sim`` of both benches
at every corner and sample). With 12.5 ns the stops fell at the start of a
bridge edge instead.

With 12.5 ns, 7 of the 10 mismatch samples of the tester and 3 of the 4 of
the supply bench stopped, and no corner run did (the same, with the decks as
committed). Each stop reports a last step of 1.25e-20 s, the eighth of
1e-19 s, a few units in the last place of the time itself at 100 us to 1 ms.
Raising Newton's iteration limit to 40 or 100, a minimum breakpoint spacing
of 1 or 10 ps, or a minimum step of 1e-25 s left the stop of sample 8 at the
same time (scratch reruns), and so did 40 or 100 iterations for samples 1
and 5. Driving the level shifter from the bridge without the kit buffer ran
one stopping sample through, and so did removing the level shifter's edge
aligner or raising its node capacitance to 10 fF, but single samples have
moved with every change so far. The cause is not found. The runs that stop
are listed in signoff/pending under the rows that they leave without a
value, with the figures of the samples that ran.
The specification's rows stay on the stiff feed until the stops are found.
``make supply-stop`` runs tests/cases/supply_stop/stop.sp, the tester
sequence to 300 us through 1 ohm and 1 nF with trap, whose samples 1, 2 and
4 stop in this way (make supply-stop on the work tree before this note).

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
The rows test_offset_mc and precheck_mc have no value for those two samples
until the cause of section 3 is found.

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
