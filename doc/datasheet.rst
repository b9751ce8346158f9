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
normal mode, 1/16 in test mode and all of it in reset. In reset, pc_reset
presets each servo's integrator for a window of about 40 us, so that a servo
left railed starts again from no charge.

The block diagram below shows the signal path, the servos and the tail
current path.

::

   iref 1 uA -->[pc_bias]--- biases, cascoded 1 uA copy, vcm = 0.6 vdd
                    |
   inp ---->[pc_gain  telescopic cascode, cross-quad pair]--------+----> outp
   inn ---->[         rppd R/2 --- vcm --- R/2 between outputs ]--+----> outn
                 ^ ctlp                          ^ ctln
            [pc_servo] <- outp, vcm         [pc_servo] <- outn, vcm     pc_core
                 ^ itail1, holdb                 ^ itail2, holdb
                 +----------[pc_divider  switch pair, filter, nA mirror]<-- 1 uA copy
                 |                  ^ phi, phib (vdd)
            [pc_reset  preset window]<--+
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
Reference current       iref 1 uA
Temperature             27 C
Process                 tt, typical passives
Load                    2 pF from each output to vss, 1.56 pF least
Source                  1 kOhm in series with each input
Input common mode       1.6 V
Input offset            20 mV differential where a figure says so
======================  =============================================

The corners are slow (ss, 3.0 V, 0 C, wcs passives, vdd_logic 1.08 V) and
fast (ff, 3.6 V, 70 C, bcs passives, vdd_logic 1.32 V).

Every figure assumes an iref of 1 uA. The servo tails are fixed shares of
iref, so they and the high-pass corner scale in proportion to it, and the
reference's tolerance adds to the corner's spread.

Each output must carry at least 1.56 pF to vss, wiring included. At that
load the reset-mode phase margin is 35.6 deg at worst over the three corners
(slow) against the 30 deg that the reset-mode rows ask (loop bench, row
chain_stage1_stability_reset, CI run of commit f2bbbd3). A lighter load makes
the servo loops ring in reset (Design failures, section 15).

4 Electrical characteristics
----------------------------

The table gives the least, typical and greatest value over the three
corners, and the mismatch figures where a row has them. pc_core is simulated
from its extracted layout in every figure; pc_bias, pc_divider, pc_lshift,
pc_reset and the kit buffer from their schematics. The whole circuit is fed
through 1 ohm with 1 nF on the chip. Every figure is from the CI run of
commit 934580c unless its note names another run.

=========================================  =====  =====  =====  ====  =====================================
Parameter                                  Min    Typ    Max    Unit  Run
=========================================  =====  =====  =====  ====  =====================================
Differential gain at 20 kHz                46.88  48.23  49.13  dB    ac, extracted
Upper -3 dB frequency                      224.9  237.1  251.9  kHz   ac, extracted
High-pass corner, transistors              1.63   1.68   1.68   kHz   ac, extracted
High-pass corner, model                    1.60   1.66   1.66   kHz   model, extracted
Model gain against the transistors         0.096  0.101  0.120  dB    model, extracted
Passband peak over the 20 kHz gain         0.001  0.001  0.012  dB    ac, extracted
Gain at 20 kHz, whole circuit              46.68  48.03  48.94  dB    tester
Test-mode output offset                    1.44   1.67   2.60   uV    tester
Analog supply current                             124.0         uA    tester, tt only
PSRR at 10 kHz, worst of 10 samples        64.9   68.3   69.3   dB    psrr, offsets 0 and 25 mV either sign
Supply rejection at 10 kHz, whole circuit  66.5   69.7   70.9   dB    tester
Input noise, 1 to 100 kHz                  5.35   5.58   6.02   uV    noise, estimate
Spur at the pulse rate, input-referred     0.035  0.037  0.037  uV    tester
Gain change at 0.3 V peak                  0.15   0.15   0.78   %     swing
Output common mode against vcm, normal            2.14          mV    whole, tt only
Output common mode against vcm, test              1.57          mV    whole_test, tt only
Offset range of the injectors              41.3   44.3   49.4   mV    range
Phase margin, normal and test mode         88.2   89.2   90.1   deg   loop
Phase margin, reset mode                   45.0   47.1   50.8   deg   loop
Settling in reset, railed or saturated     78.9   83.4   92.2   us    startup
Preset window in a later reset             35.8   36.6   37.3   us    reset
Preset switch open after reset starts      43.0   43.6   44.0   us    reset
Test-mode tail against 62.5 nA             -1.11  0.81   1.88   %     divider
Normal-mode tail against 3.9 nA            0.35   1.17   2.12   %     divider
Normal-mode tail ripple                    3.17   3.82   3.89   %     divider
Tail settling after reset, normal mode     18.3   18.3   19.9   us    divider
Pulse width change through pc_lshift       0.006  0.006  0.025  ns    pulse
Gap of phi and phib                        0.046  0.058  0.064  ns    pulse
=========================================  =====  =====  =====  ====  =====================================

The mismatch figures below are from the same run, at tt, and at every
corner for psrr, except the model's. The offset range over ten samples at 0 C
has a mean less three sigma of 35.8 mV at slow and 36.1 mV at fast, so
the 25 mV of input offset lies about nine sigma below the mean range.

==============================================  ===============  =======  ==========
Parameter                                       Range            Unit     Samples
==============================================  ===============  =======  ==========
Test-mode output offset                         0.35 to 8.89     mV       10
Outputs from vcm in reset, pre-check            2.01 to 10.53    mV       10
Gain at 20 kHz, whole circuit                   47.86 to 48.31   dB       10
Supply rejection at 10 kHz, whole circuit       69.32 to 70.06   dB       10
Test-mode tail against 62.5 nA                  -2.65 to 4.53    %        10
PSRR at 10 kHz, every corner                    64.95 to 70.30   dB       30
High-pass corner, model                         1.58 to 1.80     kHz      10
==============================================  ===============  =======  ==========

The model's mismatch run is ``make model-spread`` on commit dec189d. The
logic rows are met in the same CI run: the self-checking testbench and the
reset test report no failure and no unknown output, and the stock OpenROAD
flow routes pc_pulse with no violation, 14.9 ns of setup slack and 0.11 ns of
hold slack at the slow and fast corners with a 5% derate.

5 Operating modes
-----------------

Reset is the start-up mode. While rst_n is low, pc_pulse holds the pulse
high, both servo tails carry the whole 1 uA copy, and the servo loops close
within tens of microseconds. pc_reset times how long the pulse has been high
and, from about 4 us to about 43 us into reset (reset bench, CI run of
commit 934580c), joins each servo's output to
its second-stage input, so that a Miller capacitor left charged by an
overload, an offset beyond the range or a late sensor bias starts again from
no charge. The servos then slew to their working point and settle on the
reset loop. rst_n must stay low until the supplies and the reference are
valid. pc_pulse then holds the pulse high for 7,500 clocks (150 us at
50 MHz) after rst_n rises, so every reset lasts at least 150 us however short
rst_n's low time, down to a glitch that reaches the flops, and an rst_n that
falls again during the stretch starts it over. After the stretch the first
pulse follows 256 clocks later in normal mode, or 16 in test mode. Without
the stretch, a 20 us reset from normal mode left the outputs 1.12 V below vcm
600 us after release (a scratch run at tt with a 10 ns step).

Test mode follows reset while test is high. The tails carry 62.5 nA, and
the loops remove an input offset of up to 25 mV quickly enough for a
production test. After a 20 mV step the differential output returns within
5 mV in 210 us at tt (Figure 3, the tester of ``make datasheet`` on commit
bc79c1d), and the test-mode offset is read 500 us after the step. test passes a two-stage synchroniser, and a change of test never
adds a pulse.

Normal mode is test low. The tails carry 3.9 nA, which puts the high-pass
corner at 1.63 to 1.68 kHz over the corners (section 4). The output common mode
lies within 5 mV of 0.6 vdd in normal and in test mode at tt (the whole
benches, 2.14 and 1.57 mV in the CI run of commit 934580c). The pulse comes every 256 clocks (5.12 us) and is one
clock wide.

After an input burst that clips the output, the differential output returns
to its baseline through its own output pole, since the clipped waveform stays
symmetric. A burst of 20 periods at 20 kHz and 20 mV peak differential clips
the differential output at about plus and minus 1.8 to 2.3 V, and it comes
within 10 mV of its baseline 2.49 to 2.73 us after the burst ends (slow to
tt). The output common mode falls 115 to 181 mV below vcm during the burst
(slow to fast) and is still 53 to 114 mV below vcm 100 us after the burst
ends. The figures are from the burst bench of ``make datasheet``, the
extracted core with pc_bias and fixed normal-mode tails that carry the top
level's wire loads, at a 20 ns step (``signoff sim`` at each corner on commit
5b927fa). With 100 mV peak the differential output comes within 10 mV of its
baseline 1.93 to 6.12 us after the burst (slow to fast), and the common mode
falls 207 to 265 mV below vcm during it (the same bench with burst set to
100 mV, ``signoff sim`` at each corner on commit c61d291). Harder overdrive
is not characterised.

6 Typical curves
----------------

The curves are made by tools/datasheet.py from the run folders of ``make
datasheet`` on commit bc79c1d, the design with the integrator preset, the
nine-unit tail reference, the reset stretch and the level shifter's power-up
state.

Figure 1 gives the differential gain against frequency at the three corners
(ac bench).

.. image:: datasheet_gain.png

Figure 2 gives the normal-mode high-pass corner at the three corners (ac
bench); the grey band is the specified range of 0.4 to 2.5 kHz. The model's
fixed-seed mismatch run at tt gives 1579 to 1801 Hz over ten samples, with a
sigma of 71 Hz (make model-spread, recorded in the model document).

.. image:: datasheet_corner.png

Figure 3 gives the differential output in test mode after a 20 mV input
offset step at reset release, 160 us (tester at tt).

.. image:: datasheet_settling.png

7 Layout and area
-----------------

pc_core, the gain stage with both servos, is drawn from the kit's own PCells
and measures 562.6 by 119.2 um, 67,073 um2. It passes DRC and LVS, and the
project's measurement of LU.b and the wide-metal spacing rules finds no
violation (CI run of commit 934580c, configuration pc_core). The input pair is a cross-quad with dummies, the shunt halves are
interleaved straight rppd segments with the vcm tap at their common centre,
and the servos are mirror images, each with a common-centroid input pair
and its Cc beside it, with the preset switch beside its first mirror.
pc_bias, pc_divider, pc_lshift and pc_reset are not drawn yet.

.. image:: pc_core_layout.png

8 purecouple_chain
------------------

purecouple_chain places a second servo-coupled stage behind purecouple's gain
stage for 80 dB, with purecouple's pins and default conditions. Stage 2 runs
at half stage 1's current, and a window comparator holds stage 2's servo
integrators while stage 1's differential output lies beyond 33 to 41 mV or
its common mode beyond 49 to 60 mV of vcm over the corners (window bench, CI
run of commit f2bbbd3), so stage 2 does not wind up while stage 1 is
overloaded. The logic holds the pulse for 12,500 clocks (250 us)
after rst_n rises. Stage 1's outputs carry 1.5 pF each on the chip, so that
stage 1 keeps the reset-loop margin it has with purecouple's rated load.

The table gives the chain's figures at each corner on its schematic leaves
and the drawn stage 1 core (``signoff sim`` on the work tree of commit
1e119e5 for the ac bench and the tester at tt, ``make chain-tester-corners``
on the same tree for slow, and ``signoff sim`` of the tester at fast on the
work tree of commit 2da7aee). The chain's rows are the project's own. On four
mismatch samples at tt the tester reads 84.81 to 85.40 dB and test-mode
offsets of 0.094 to 6.54 mV (``make chain-tester-mc``, commit 2da7aee).

=====================================  ===========  ===========  ===========  ============
Parameter                              tt           slow         fast         Limit
=====================================  ===========  ===========  ===========  ============
Gain at 20 kHz, 2 pF a side, dB        85.33        87.16        82.69        80 min
Upper -3 dB frequency, kHz             170.1        156.4        186.5        150 min
Stage 2 gain at 20 kHz, dB             37.11        38.04        35.81        35 min
Normal-mode gain, tester, dB           85.11        86.95        82.49        80 min
Test-mode offset 500 us after 20 mV    0.0041 mV    0.072 mV     0.0004 mV    25 mV max
Supply current, normal mode, uA        186.0        181.8        190.6        200 max
Start-up in reset, 25 mV, us                        169.6                     250 max
=====================================  ===========  ===========  ===========  ============

Figure 4 gives the differential gain against frequency of stage 1, stage 2
and the chain at tt (chain ac bench), and Figure 5 the chain's differential
output in test mode after the 20 mV step at release, 260 us (chain tester at
tt). Both come from ``make datasheet`` on commit bc79c1d.

.. image:: datasheet_chain_gain.png

.. image:: datasheet_chain_settling.png

9 Not verified yet
------------------

The items below are open. The first and third stand in signoff/pending with
their reasons, and the others lie outside the specification's rows.

- The divider's normal-mode settling misses 20 us at the crossings of
  temperature with process (up to 27.1 us), and its ripple reaches 6.85% at
  ff and 0 C (Crossings of the ranges). Four attempts are recorded, and the
  rows stand out of reach.
- pc_bias, pc_divider, pc_lshift and pc_reset are not drawn, pc_pulse is
  placed and routed by the flow apart from the analog layout, and the whole
  circuit is not extracted as one.
- The least load of 1.56 pF is not shown at slow and 3.6 V, where the loop
  bench stopped in its test and reset-mode operating points. At tt and 3.6 V
  it reads 37.4 deg in reset (``signoff sim`` of the loop bench on the work
  tree of commit 3f9e6d6).
- The burst figures come from the core with fixed normal-mode tails. The
  whole circuit is not run with a burst.
- The chain's tester is run in CI at tt only. Its runs at slow, at fast
  and on four mismatch samples at tt are make targets outside CI (section 8).
