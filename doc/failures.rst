.. ------------------------------------------------------------------------------
.. failures.rst            design failures met and their fixes
.. ------------------------------------------------------------------------------

Design failures
===============

Each failure met while the circuit was brought up is kept here with its cause
and its fix. Figures name the bench and corner that gave them; every run is a
``signoff sim`` of the schematic.

1 Servo operating point railed at the slow corner
-------------------------------------------------

The ac bench at the slow corner reported -54 dB, with both outputs at 0.08 V
and vcm pulled to 1.12 V. Newton, gmin stepping and source stepping all fail on
the servo's internal nodes, which carry tens of picoamps at 10^12 ohm. ngspice
then falls back to a transient operating point that stops after 10 us, long
before a servo slewing at 12.5 V/ms (reset) or 49 V/s (normal) has closed its
loop, and reports that state as the operating point. Every bench that solves an
operating point with the servos closed now runs ``optran 0 0 0 10u 100m 0``, a
100 ms pseudo-transient. The slow corner then gives 50.0 dB and 191 kHz (ac).

2 Logic and analog time out of step
-----------------------------------

With a transient step limit of 0.5 us the tester stopped logging errors of
time reversal from the Icarus shim after the first test-mode pulse. d_cosim
cannot step back, and a step that crossed a pulse edge was cut back past the
logic's own time. The tester limits the step to 10 ns and the pulse bench to
1 ns; no run since has logged the error.

3 Time step too small at pulse edges
------------------------------------

The first edge out of the dac bridge stopped the pulse bench at reltol 1e-4,
so the decks keep the default reltol. In the tester, with the supply fed
through 1 ohm and 1 nF of bypass, two of ten mismatch samples stopped with a
time step too small at vdd, each about 10 ns into a test-mode pulse. Gear and
trap failed on different samples, and 100 nF of bypass, itl4=100 or a 1 kOhm
source for the logic pulse only moved the failure. With 1 mOhm at the supply
and the trapezoidal rule, all ten samples at tt ran through (tester, tt with
ten samples). XSPICE also cuts trtol to 1 when A devices are present;
``xtrtol=7`` restores the default, which halved the run time of a 120 us
trial with the output offset unchanged to 0.3 uV.

4 Normal-mode tail settles in 67 to 72 us
-----------------------------------------

After reset release the divider's tails reach 10% of their normal-mode value
after 67 us (tt, slow) to 72 us (fast), against the 20 us of the plan
(divider, every corner). The
averaging time constant at 3.9 nA is about 2.2 pF x 37 mV / 3.9 nA = 20 us,
and the fall from 1 uA takes 2.4 of them. The 2 pF floor on the diode node
(DR4) sets it. The tester goes from reset to test mode, which settles in 15
to 18 us, and waits 50 us after test mode before it measures the gain, so no
row of the specification sees it. The row divider_settle_normal stays pending.
Attempt 1 split the ripple filter into two sections to keep the test-mode
settling inside 20 us; it does not move the normal-mode figure.

5 Gain loss of 2.6 to 3.1% at full swing
----------------------------------------

The swing bench loses 3.1% (tt), 2.7% (slow) and 2.5% (fast) of the 20 kHz
gain at 0.3 V differential peak, against the 1% target. The loss is the same
without input offset, and the injectors keep 0.41 V or more of source-drain
voltage, so it is not the headroom case of DR3.

A sweep of the tone at tt (swing deck with more amplitudes, normal-mode tails)
gave losses of 0.09%, 0.70%, 1.8% and 2.5% at 0.03, 0.1, 0.2 and 0.3 V peak,
against a 3 mV tone. At 3 mV the injector gate carries an in-phase component
of -0.36% of the output, and k R/2 of about 13.8 turns it into 5% of positive
feedback. At 0.3 V the servo input pair is driven far past its linear range,
the component falls to -0.17%, and the boost to 2.3%. The difference is the
loss. The in-phase part comes from the servo's first-stage mirror poles near
20 kHz (nanoamp diodes of 100 um2), which add about 45 degrees of lag to the
integrator at the signal band.

Moving those poles well above 20 kHz (smaller mirror devices) would shrink
the in-phase part, at the cost of servo offset; a filter ahead of the servo
inputs costs phase margin in reset and test mode. Neither is done yet, and
the swing row stays pending.

6 Divider tails 13% high
------------------------

The divider bench first gave test-mode tails of 71 nA against 62.5 nA (tt),
and 16% high at fast against D x 1 uA, while its own error against the copy
it received was under 1%. Two causes added up. The bench's 50 MOhm across the
1 uA reference added 2.6 V / 50 MOhm, about 5%, and pc_bias's first mirror
(2 um long) carried 3.23 uA instead of 3 uA, since its drain sits 1.5 V above
its diode's. The benches now give the reference 1 GOhm, and XMN0 and XMN1 are
8 um long. The tails then read 3.1% (test) and 3.4% (normal) high at fast,
against D x 1 uA (divider, fast).
