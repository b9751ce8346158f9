.. ------------------------------------------------------------------------------
.. datasheet.rst           purecouple datasheet
.. ------------------------------------------------------------------------------

purecouple
==========

Fully differential DC-servoed gain stage for piezo vibration sensing, IHP
SG13G2.

1 Description
-------------

purecouple amplifies a piezo sensor's differential signal by 44 dB or more up
to 150 kHz and removes the sensor's input offset below about 1.6 kHz without a
coupling capacitor. A telescopic cascode stage with a cross-quad input pair
drives an rppd shunt whose midpoint sets the output common mode at 0.6 vdd.
Each output has a nanoamp subthreshold servo op-amp that compares it with vcm
and steers a degenerated PMOS injector, and the servo's gm/Cc integrator gives
the high-pass corner. A duty-cycle divider feeds the servo tails from a copy
of the 1 uA reference through a pulse from the pc_pulse logic: 1/256 of it in
normal mode, 1/16 in test mode and all of it in reset.

The block diagram below shows the signal path, the servos and the tail
current path.

::

   iref 1 uA -->[pc_bias]--- biases, cascoded 1 uA copy, vcm = 0.6 vdd
                    |
   inp ---->[pc_gain  telescopic cascode, cross-quad pair]--------+----> outp
   inn ---->[         rppd R/2 --- vcm --- R/2 between outputs ]--+----> outn
                 ^ ctlp                          ^ ctln
            [pc_servo] <- outp, vcm         [pc_servo] <- outn, vcm     pc_core
                 ^ itail1                        ^ itail2
                 +----------[pc_divider  switch pair, filter, nA mirror]<-- 1 uA copy
                                    ^ phi, phib (vdd)
                             [pc_lshift] <-- pulse (vdd_logic) <-- [pc_pulse] <-- clk, test, rst_n

2 Pins
------

The analog top level, purecouple, has the pins below. pc_pulse runs from
vdd_logic and takes clk, rst_n and test.

==========  =========  ================================================
Pin         Direction  Description
==========  =========  ================================================
inp, inn    input      differential input, 1.6 V common mode
outp, outn  output     differential output, common mode 0.6 vdd
iref        input      1 uA reference current into the block
pulse       input      divider pulse from pc_pulse, vdd_logic levels
vdd         supply     analog supply, 3.0 to 3.6 V
vdd_logic   supply     logic supply, 1.08 to 1.32 V
vss         supply     ground
clk         input      50 MHz clock of pc_pulse
rst_n       input      reset of pc_pulse, active low
test        input      test mode, high for the fast servo
==========  =========  ================================================

3 Default conditions
--------------------

Unless a figure says otherwise, the conditions are those below.

======================  =============================================
Condition               Value
======================  =============================================
Supply                  vdd 3.3 V, vdd_logic 1.2 V
Temperature             27 C
Process                 tt, typical passives
Load                    2 pF from each output to vss
Source                  1 kOhm in series with each input
Input common mode       1.6 V
Input offset            20 mV differential where a figure says so
======================  =============================================

The corners are slow (ss, 3.0 V, 0 C, wcs passives, vdd_logic 1.08 V) and
fast (ff, 3.6 V, 70 C, bcs passives, vdd_logic 1.32 V).

4 Electrical characteristics
----------------------------

The table gives the least, typical and greatest value over the three
corners, and the mismatch figures where a row has them. pc_core is simulated
from its extracted layout in every figure; pc_bias, pc_divider, pc_lshift and
the kit buffer from their schematics. Every figure is from the CI run of
commit @@CI@@ unless its note names another run.

@@TABLE@@

5 Operating modes
-----------------

Reset is the start-up mode. While rst_n is low, pc_pulse holds the pulse
high, both servo tails carry the whole 1 uA copy, and the servo loops close
within tens of microseconds. Reset must be held for at least 150 us after
the supplies and the reference are valid; the start-up bench settles in
@@STARTUP@@ us at worst (slow), with the injector gates starting from either
rail.

Test mode follows reset while test is high. The tails carry 62.5 nA, and
the loops remove an input offset of up to 25 mV quickly enough for a
production test. After a 20 mV step the differential output returns within 5 mV in
264 us at tt (Figure 3), and the test-mode offset is read 500 us after
the step. test passes a two-stage synchroniser, and a change of test never
adds a pulse.

Normal mode is test low. The tails carry 3.9 nA, which puts the high-pass
corner near 1.6 kHz. The pulse comes every 256 clocks (5.12 us) and is one
clock wide.

After an input burst that clips the output, the output returns to its
baseline quickly because the clipped waveform stays symmetric. A burst of 20
periods at 20 kHz and 20 mV peak differential clips the output at about
plus and minus 2 V; 2.0 to 2.2 us after the burst ends, the output is within
10 mV of its baseline at every corner (``make datasheet``, burst bench,
commit @@BURSTCOMMIT@@). A burst of 100 mV peak stopped the simulation with a
time step too small while the output was clipped, so harder overdrive is not
characterised.

6 Typical curves
----------------

Figure 1 gives the differential gain against frequency at the three corners
(ac bench).

.. image:: datasheet_gain.png

Figure 2 gives the normal-mode high-pass corner at the three corners (ac
bench); the grey band is the specified range of 0.4 to 2.5 kHz. The model's
fixed-seed mismatch run at tt gives 1579 to 1801 Hz over ten samples, with a
sigma of 71 Hz (make model-spread, recorded in the model document).

.. image:: datasheet_corner.png

Figure 3 gives the differential output in test mode after a 20 mV input
offset step at 260 us (tester at tt, @@TESTERRUN@@).

.. image:: datasheet_settling.png

7 Layout and area
-----------------

pc_core, the gain stage with both servos, is drawn from the kit's own PCells
and measures 562.6 by 119.2 um, 67,073 um2. It passes DRC and LVS, and the
project's measurement of LU.b and the wide-metal spacing rules finds no
violation. The input pair is a cross-quad with dummies, the shunt halves are
interleaved straight rppd segments with the vcm tap at their common centre,
and the servos are mirror images, each with a common-centroid input pair
and its Cc beside it. pc_bias, pc_divider and pc_lshift are not drawn yet.

.. image:: pc_core_layout.png

8 Not verified yet
------------------

The items below are open. Each stands in signoff/pending with its reason.

- The whole-circuit runs of 7 of 10 tester mismatch samples and 3 of 4
  supply-bench samples stop with a time step of 1.25e-20 s at the start of a
  pulse edge, so test_offset_mc, precheck_mc, supply_rejection_mc and the
  supply mismatch rows hold only the samples that ran. The cause is not
  found (Design failures, section 3).
- The divider's normal-mode settling misses 20 us at the crossings of
  temperature with process (up to 27.1 us), and its ripple reaches 6.85% at
  ff and 0 C (Crossings of the ranges).
- pc_bias, pc_divider and pc_lshift are not drawn, pc_pulse is placed and
  routed by the flow apart from the analog layout, and the whole
  circuit is not extracted as one.
- The specification's rows run with vdd fed through 1 mOhm; the supply bench
  runs the same sequence through 1 ohm and 1 nF.
