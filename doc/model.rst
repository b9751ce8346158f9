.. ------------------------------------------------------------------------------
.. model.rst               gain, high-pass, settling and noise model
.. ------------------------------------------------------------------------------

purecouple model
================

1 Model
-------

The model describes each output node of the gain stage as a current into a
load. The input pair drives ``gm1 vid / 2`` into each node, and each node sees
one shunt half R/2 in parallel with Rout, the output resistance of its load,
cascode and injector. The differential gain is therefore gm1 (R/2 || Rout),
and the output pole lies at 1 / (2 pi (R/2 || Rout) Cout). Rout is about 30
times R/2, so the pole is within 4% of the plan's 1 / (2 pi (R/2) Cout).

Each servo is an integrator gm_s / (s Cc) with one inner zero and one inner
pole. The injector turns the servo output into current with its
transconductance k = dI/dVg, so the loop gain is k Z(s) gm_s / (s Cc) and the
normal-mode high-pass corner is f_hp = gm_s k (R/2 || Rout) / (2 pi Cc). The
closed-loop gain is the open-loop gain divided by one plus the loop gain.

In test mode a 20 mV input offset puts far more than the servo's linear range
on each output. The servo then slews its output at its whole output current,
which is v_lin gm_s / Cc with v_lin = 2 ID / gm of its input devices. Once the
error on an output falls to v_lin, it decays with the time constant
1 / (2 pi f_hp) of the test-mode loop. The output offset that remains is the
difference of the two servos' own offsets, plus the gain times any input
offset beyond the injector range. The injector range is the smaller of the
currents that the weaker injector can add or shed between the servo's output
rails.

Noise is referred to the input through gm1 squared. The sources are the
thermal and flicker noise of both input devices and both PMOS loads, the
two degenerated injectors, both shunt halves and the sensor resistance in
each input. Every source enters at the output nodes as the signal current
does, so the loop and the output pole shape it as they shape the signal.

The model lives in ``model/purecouple_model.py``. ``model/bench.py`` is the
command of the model bench in ``signoff/purecouple.toml``. At each corner it
runs three block decks through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``,
with pc_core as its extracted netlist and pc_divider and pc_bias as
schematics, fits the parameters and prints the figures.

2 Parameters and their block runs
---------------------------------

Each parameter comes from one of the block runs below, made by the same bench
at the same corner. The core deck breaks each loop with a 0 V source between
the servo output and the injector gate, as the loop bench does, and separates
the responses to the input, to the breaks and to a current into outp by
superposition.

=====================  ==============================================================
Parameter              Block run
=====================  ==============================================================
servo tails            divider transient (model/divider_tail.sp): test-mode mean over
                       40 periods, normal-mode mean over 6 periods
gm1                    core operating point, gm of the input devices
R/2                    core ac, current into outp: common-mode voltage over the shunt
                       current read at the vcm port, 20 Hz to 2 kHz
R/2 || Rout, Cout      core ac, current into outp with the break response removed
k                      core ac, drive at the breaks, over R/2 || Rout
gm_s / Cc, zero, pole  core ac, input drive: servo output over servo input, fitted
                       from 2 Hz to 50 kHz, in normal and in test mode
Cc                     core ac of a copy of the servo's cap_cmim devices
v_lin                  core operating point, 2 ID / gm of the servo input devices
servo offsets          core operating point, each output less vcm
injector range         injector deck (model/injector.sp): outputs held, both gates
                       swept, servo outputs driven to either rail
noise currents         core operating point, the PSP devices' own sid and sfl
=====================  ==============================================================

The parameters below come from the run of ``make model-gain`` with the
model of commit dec189d, on the extracted core.

=========================  =======  =======  =======
Parameter                  tt       slow     fast
=========================  =======  =======  =======
gm1, mS                    0.902    0.935    0.838
R/2, kOhm                  297.6    325.9    270.0
Rout, MOhm                 8.83     7.20     8.99
Cout, pF                   2.30     2.30     2.30
k, uS                      46.71    43.56    49.86
Cc, pF                     20.05    22.05    18.05
gm_s, nS                   15.56    16.68    13.88
test-mode gm_s / Cc, 1/ms  12.24    11.76    12.28
v_lin in test mode, mV     65.8     61.0     74.0
servo slew in test, V/ms   0.806    0.718    0.908
injector can add, uA       56.8     44.4     71.7
injector can shed, uA      19.0     18.4     19.6
=========================  =======  =======  =======

3 Figures at the corners
------------------------

The table gives the figures of the model bench at each corner in the CI run
of commit 934580c, and the CPU time of a ``signoff sim`` of the model bench
at each corner on commit dec189d, signoff's own preparation included. The rows hp_corner (0.4 to 2.5 kHz) and model_gain (at
most 0.5 dB) judge the first two lines. The transistor gain is the 20 kHz
gain of the extracted core with its loops closed, in the same bench.

==================================  =======  =======  =======
Figure                              tt       slow     fast
==================================  =======  =======  =======
fhp_hz, Hz                          1661     1636     1600
gain_error_db, dB                   0.101    0.096    0.120
gain_db, model, dB                  48.34    49.23    47.00
transistor_gain_db, dB              48.24    49.14    46.88
output_pole_hz, kHz                 240.3    221.6    264.1
fhp_test_hz, kHz                    26.2     25.4     25.5
test_settle_us, 20 mV to 25 mV, us  244      303      190
offset_range_mv, mV                 42.0     39.3     46.7
noise_uv, 1 to 100 kHz, uV          5.27     5.12     5.56
CPU time of the run, s              44       45       42
==================================  =======  =======  =======

The model gain reads 0.10 to 0.12 dB above the transistors at every corner.
The model's gm1 is the input devices' own gm, while the transistors lose a
little of that current in the NMOS cascodes and their output conductance,
so the model stands 1% high.

The noise figure is an estimate that includes 1 kOhm in each input, as the
benches have. It leaves out the servos, whose noise reaches the outputs only
below f_hp, and the flicker noise of the injectors. It has not been compared
with the noise bench.

4 Gain against frequency
------------------------

The table gives the model's differential gain with 2 pF on each output, from
``make model-gain``.

=============  ======  ========  ========
Frequency, Hz  tt, dB  slow, dB  fast, dB
=============  ======  ========  ========
10             3.88    5.02      2.76
100            23.87   25.00     22.74
400            35.68   36.81     34.55
1000           42.57   43.62     41.40
1600           45.17   46.16     43.97
2500           46.78   47.70     45.55
10000          48.27   49.13     46.98
20000          48.34   49.23     47.00
100000         47.66   48.55     46.30
150000         46.90   47.71     45.65
300000         44.23   44.80     43.25
=============  ======  ========  ========

5 High-pass corner over mismatch
--------------------------------

The table gives f_hp at tt over a fixed-seed mismatch run of ten samples of
every block (``make model-spread``, the configuration model/records.toml).
Every sample lies within 0.4 to 2.5 kHz.

==========  ============
Seed        f_hp, Hz
==========  ============
1           1772
2           1801
3           1661
4           1643
5           1649
6           1672
7           1595
8           1579
9           1631
10          1699
mean        1670
sigma       71
min to max  1579 to 1801
==========  ============

The same run gives a test-mode output offset of 0.48 to 7.66 mV at 500 us
after a 20 mV step. It is the difference of the two servos' own offsets,
which spans -4.10 to 7.66 mV over the ten samples.

6 Test-mode settling against input offset
-----------------------------------------

The table gives the time for the differential output error to fall to
25 mV after an input offset step in test mode, and the output offset 500 us
after it, at tt without mismatch (``make model-settling``). The model is
symmetric in the sign of the offset, since both injectors can add more current
than they can shed and the range of 42 mV is set by the current shed. Every
offset up to 25 mV settles within 500 us, with the least margin at 25 mV.

================  =================  ====================
Input offset, mV  Time to 25 mV, us  Offset at 500 us, mV
================  =================  ====================
-25               304                0.0000
-20               244                0.0000
-10               124                0.0000
-5                64                 0.0000
+5                64                 0.0000
+10               124                0.0000
+20               244                0.0000
+25               304                0.0000
================  =================  ====================

7 Offset range against the range bench
--------------------------------------

The range bench reads, on the transistors, the largest input offset of each
sign at which the servos still hold the outputs, and takes the smaller. The
table compares it with the model's offset_range_mv at each corner without
mismatch (``signoff sim`` of the range bench and of the model bench at every
corner, and at fast with ``--at temp=0``, commit 12d5f82). The model reads
2.0 to 2.8 mV, 5 to 6%, below the bench at every corner.

=================  =====  =====  =====  ===========  ===========
Offset range, mV   tt     slow   fast   slow, 0 C    fast, 0 C
=================  =====  =====  =====  ===========  ===========
model              42.02  39.33  46.66  39.33        39.51
range bench        44.28  41.31  49.43  41.31        41.70
=================  =====  =====  =====  ===========  ===========

Slow is at 0 C already, so its two columns are the same runs.

The next table compares the two over ten mismatch samples at the range row's
corners (``signoff sim`` of the model bench and of the range bench at slow and
at fast with ``--at temp=0`` and ten samples, commit 12d5f82, where
``make model-range`` repeats the model's half). The model and the bench draw
their samples from the same seeds but in different netlists, so their
samples are different circuits and only the statistics compare. The model's
mean lies about 2 mV below the bench's, but its sigma is 1.13 mV against
1.71 and 1.73 mV, so its mean less three sigma lies only 0.35 and 0.48 mV
below the bench's.

=========================  ============  ============  ============  ============
Over ten samples, mV       slow, model   slow, bench   fast, model   fast, bench
=========================  ============  ============  ============  ============
mean                       38.84         40.91         39.01         41.31
sigma                      1.13          1.71          1.13          1.73
mean less three sigma      35.44         35.79         35.63         36.11
least sample               37.62         38.85         37.76         39.25
=========================  ============  ============  ============  ============

In every model sample at slow the current that the weaker injector can shed
equals its standing current at the core deck's operating point to 0.01 uA,
so the model's range is 2 min(Ip, In) / gm1 of one circuit. Taking the
weaker injector is the rule of the bench's smaller sign, and it is
pessimistic only for the other sign. The model takes the input pair as
linear with its gm at zero offset, and whether that accounts for the 5 to 6%
in the mean has not been checked. A ratio of 1.5 in sigma between ten samples
of each is within the scatter of two independent draws, so these runs do not
show that the model understates the spread, but they do not show that it
follows it either. The model is therefore no stand-in for the range bench
under mismatch, and the row offset_range_mc is judged on the bench alone.

8 Planted fault
---------------

The fault divider_mirror_doubled gives the divider's two output devices
w=20u with two fingers, which doubles each servo tail. On a patched copy of
the work tree the model bench read f_hp of 3319 Hz at tt, 3255 Hz at slow
and 3215 Hz at fast, so hp_corner fails at every corner (``signoff sim -j 2``
of the model bench on the copy, 66 s for the three corners).

9 The chain
-----------

purecouple_chain places stage 2 (pc_core2) behind the drawn core. Stage 1
drives 1.5 pF of MIM, 60 fF of wiring, stage 2's input pair and the window on
each output, and stage 2 drives the 2 pF load. Each stage is described by the
equations of section 1 with its own parameters, so its gain A1(f) or A2(f) is
its open-loop gain divided by one plus its loop gain. Stage 1 is fitted with
its chain load on its outputs, so its Cout holds stage 2's input and the
window, and the chain's gain is the product A1(f) A2(f).

The chain's high-pass corner is the frequency below the band at which the
magnitude of A1 A2 lies 3 dB under its peak. For two first-order high-passes at f1 and
f2 it solves a quadratic in f squared::

    f_c^2 = ( f1^2 + f2^2 + sqrt( (f1^2 + f2^2)^2 + 4 f1^2 f2^2 ) ) / 2

which gives 1.554 f1 for equal corners and 1.071 f1 for f2 = 0.28 f1. The
inner zero and pole of each servo and both output poles leave no closed form,
so the model brackets the crossing on a grid of 200 points a decade from 1 Hz
to 10 MHz and bisects it in log frequency.

The chain_model bench (``model/chain_bench.py``, in
``signoff/purecouple_chain.toml``) fits both stages at each corner from the
block runs below, with pc_core extracted and every other block from its
schematic. Each stage is fitted by the same code and the same superposition
as the single stage in section 2.

=====================  ==============================================================
Parameter              Block run
=====================  ==============================================================
servo tails            both dividers on one pulse, fed from pc_bias and pc_bias2
                       (model/chain_tail.sp), with the windows of section 2
operating point        both stages, the biases and the window in one deck
                       (model/chain.sp), normal tails, solved by Newton from the
                       voltages that a 10 ms run from rest with test-mode tails
                       reached (model/chain_settle.sp)
both stages            chain.sp ac: input drive, drive at each stage's breaks,
                       current into each stage's outp, test-mode input drive;
                       stage 2's servo response is taken per volt at its own input
injector ranges        injector deck for stage 1, model/injector2.sp for stage 2 with
                       its input held at stage 1's outputs
transistor chain gain  chain.sp input drive, output over input, both loops closed
=====================  ==============================================================

The core deck's pseudo-transient stopped with a time step too small on the
chain's circuit at tt, and ran through or stopped there as lines that do not
touch the circuit (the copies of Cc) were added or removed. From rest stage
1's outputs start near ground, the window holds stage 2's tails and the held
tails float, so chain_settle.sp holds the window open. chain.sp then solves
every operating point on the whole circuit without that source, and raises an
error if either stage's outputs lie more than 50 mV from vcm. At fast, where
the pseudo-transient ran through, a first version of the bench that used it
printed the same figures to five digits (``signoff sim`` at fast, not
committed). Stage 1's parameters in the chain agree within 0.2% with those of
the model bench except Cout and the output pole, and its f_hp differs by 0.03
Hz at tt.

The table gives stage 2's parameters from the same run as the figures below.

=========================  =======  =======  =======
Stage 2 parameter          tt       slow     fast
=========================  =======  =======  =======
gm1, mS                    0.452    0.461    0.427
R/2, kOhm                  163.2    178.8    148.1
Rout, MOhm                 12.89    13.06    12.85
Cout, pF                   2.20     2.21     2.20
k, uS                      23.65    22.00    25.30
k (R/2 || Rout)            3.81     3.88     3.70
gm_s, nS                   15.97    16.92    14.22
=========================  =======  =======  =======

The next table gives the chain's figures at each corner with 2 pF on each
output, from ``make model-chain`` on commit c66b395
(``signoff sim -j 2 signoff/purecouple_chain.toml chain_model`` and
``model/records.py chain``). The rows chain_hp_corner (0.4 to 2.5 kHz) and
chain_model_gain (at most 0.5 dB) judge the model's chain corner and the gain
error. The transistor figures are read from the chain deck's input drive,
the corner between its points at 20 a decade.

=============================  =====  =====  =====
Figure                         tt     slow   fast
=============================  =====  =====  =====
stage 1 f_hp, Hz               1661   1636   1599
stage 2 f_hp, Hz               484    474    465
f_hp2 / f_hp1                  0.291  0.290  0.291
chain f_hp, model, Hz          1778   1746   1726
chain f_hp, first order, Hz    1788   1759   1721
chain f_hp, transistors, Hz    1781   1743   1733
stage 1 gain, model, dB        48.34  49.23  47.00
stage 1 gain, transistors, dB  48.23  49.13  46.88
stage 2 gain, model, dB        37.24  38.17  35.95
stage 2 gain, transistors, dB  37.11  38.04  35.82
chain gain, model, dB          85.58  87.40  82.95
chain gain, transistors, dB    85.34  87.17  82.69
gain error, dB                 0.239  0.229  0.254
stage 1 pole, kHz              201.5  176.9  233.4
stage 2 pole, kHz              448.7  408.7  494.5
=============================  =====  =====  =====

The model's chain corner lies within 7 Hz of the transistors' at every
corner, and f_hp2 stays at 0.29 f_hp1, under the third that the architecture
allows (purecouple architecture, section 12). The first-order formula with
the two stages' f_hp comes within 0.8% of the numerical corner. The chain's
model gain reads 0.23 to 0.25 dB above the transistors, the sum of each
stage's error of 0.10 to 0.14 dB, which has the cause given in section 3.
The run took 52 s of wall time for the three corners with ``-j 2``, about
25 s a corner, of which the transient of both dividers takes 15 s.

The chain model has not been run on mismatch samples or in test mode against
the transistors. Its operating point holds the window passing, and its
transistor gain is the small-signal response of both stages and not the
chain tester's.

10 Limits of the model
----------------------

The fitted inner zero and pole hold the servo response within a few percent
up to 50 kHz. Above that the normal-mode servo response falls faster than one
pole, but the loop gain there is under 0.05, so the closed-loop gain moves by
less than 0.05 dB. The settling model takes the input pair as linear and does
not clip the outputs at their swing, which changes when the slew ends but not
how fast the servo slews. The offset range takes the weaker injector for both
signs of offset, so under mismatch it is pessimistic for the stronger sign
only. Over mismatch its mean reads about 2 mV low, but its spread has been
compared with the range bench over ten samples only (section 7).
