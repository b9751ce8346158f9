# purecouple

purecouple is a fully differential, DC-servoed gain stage for a piezo vibration
channel on IHP SG13G2. It gives 44 dB or more of differential gain up to 150 kHz
and removes the sensor's input offset below about 1 kHz without a coupling
capacitor. A telescopic cascode stage sets its gain with an rppd shunt whose
midpoint is the output common mode. Two nanoamp subthreshold servo op-amps hold
each output at vcm by steering a degenerated PMOS injector, and their gm/Cc
integrator takes the place of the coupling capacitor. A duty-cycle divider
feeds the servo tails from the 1 uA reference with a 1/256 pulse (1/16 in test
mode, all of it in reset), driven by a small SystemVerilog pulse generator.
purecouple_chain, a second product, places a second servo-coupled stage
behind the first for 80 dB (section 3).

## 1 Block diagram

```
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
                           [pc_lshift] <-- pulse (vdd_logic) <-- [pc_pulse.sv] <-- clk, test, rst_n
```

The top level `purecouple` (blocks/purecouple.spice) has the ports below.

| Port      | Direction | Description                                   |
|-----------|-----------|-----------------------------------------------|
| inp, inn  | input     | differential input, 1.6 V common mode         |
| outp, outn| output    | differential output, common mode 0.6 vdd; at least 1.56 pF to vss each, or the servo loops ring in reset |
| iref      | input     | 1 uA reference current                        |
| pulse     | input     | divider pulse from pc_pulse, vdd_logic levels |
| vdd       | supply    | analog supply, 3.0 to 3.6 V                   |
| vdd_logic | supply    | logic supply, 1.08 to 1.32 V                  |
| vss       | supply    | ground                                        |

Reset is the start-up mode. While rst_n is low the pulse stays high and both
servo tails carry 1 uA. pc_lshift powers up in that state as well, before the
logic supply is high enough to drive it. pc_reset times how long the pulse has been high. From
about 4 us to about 43 us into reset (reset bench, CI run of commit
934580c) it closes a switch across each servo's
Miller capacitor, so that an integrator left railed or saturated starts again
from no charge, and the servos then settle the outputs at vcm on their own
reset loop before release. rst_n must stay low until the supplies and the
reference are valid. pc_pulse then holds the pulse high for 7,500 clocks
(150 us at 50 MHz) after rst_n rises, so every reset lasts at least that long
however short rst_n's low time, and an rst_n that falls again during the
stretch starts it over. Without the stretch, a short reset asserted while the
part runs emptied the integrators without leaving them time to settle.

## 2 Results

The figures below are from the CI run of commit f2bbbd3 on a clean clone
(`.ci/run` with an empty HOME, 2026-12-26), and the run of commit b51e186
ended with the same verdicts: SIGNOFF PASS for pc_core and
purecouple_chain, and SIGNOFF OPEN for purecouple, whose only open rows are
the three divider crossing rows that stand out of reach. pc_core, the gain stage with both servos, is drawn, and
every bench simulates its extracted netlist; pc_bias, pc_divider, pc_lshift,
pc_reset and the kit buffer are simulated from their schematics. "Worst" is
the worst value over the three corners (tt 3.3 V 27 C, slow ss 3.0 V 0 C with
wcs passives, fast ff 3.6 V 70 C with bcs passives) and, where a row has
them, the mismatch samples (ten at tt for the tester, ten at each corner for
psrr). The whole-circuit benches feed vdd through 1 ohm with 1 nF on the chip.

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| gain | Differential gain at 20 kHz, 2 pF a side (extracted core) | at least 44 dB | 46.88 dB | fast | met |
| bandwidth | Upper -3 dB frequency, 2 pF a side (extracted core) | at least 150 kHz | 224.9 kHz | slow | met |
| stability | Servo phase margin, normal and test mode | at least 45 deg | 88.2 deg | fast | met |
| function_typ | Normal-mode gain, 20 mV offset, whole circuit | at least 44 dB | 48.03 dB | tt | met |
| function | Normal-mode gain, 20 mV offset, whole circuit | at least 44 dB | 46.68 dB | fast | met |
| test_offset | Output offset 500 us after 20 mV, test mode | at most 25 mV | 0.0026 mV | fast | met |
| test_offset_mc | The same, 10 mismatch samples | at most 25 mV | 6.77 mV | tt, sample 2 | met |
| supply_current | Analog supply current, normal mode | at most 200 uA | 124.1 uA | tt | met |
| psrr | Input-referred PSRR at 10 kHz, offsets 0 and 25 mV either sign | at least 46 dB | 64.9 dB | fast, sample 2 | met |
| noise | Input-referred noise, 1 to 100 kHz (estimate) | at most 15 uV | 6.02 uV | fast | met (stretch) |
| spur | Input-referred spur at the pulse rate | at most 100 uV | 0.037 uV | slow | met (stretch) |
| hp_corner | Normal-mode high-pass corner (model) | 0.4 to 2.5 kHz | 1.60 to 1.66 kHz | fast, tt | met |
| model_gain | Model gain against the transistors | at most 0.5 dB | 0.12 dB | fast | met |
| logic_bench, logic_reset | Failures of the self-checking testbench, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | met |
| logic_setup, logic_hold | Worst slack at slow and fast Liberty, 5% derate | at least 0 ns | 14.83 ns, 0.12 ns | flow | met |
| logic_route | Violations after detailed routing | 0 | 0 | flow | met |

The project adds rows for the block budgets, the review cases and the
crossings of the ranges. They gate CI like the specification's rows, and
those that are missed are listed in signoff/pending with their causes in
Design failures.

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| stability_reset | Servo phase margin with the 1 uA reset tail | at least 30 deg | 45.0 deg | slow | met |
| passband_peak | Passband peak over the 20 kHz gain | at most 0.1 dB | 0.012 dB | slow | met |
| swing | Gain change at 0.3 V peak, 30 mV offset | at most 1% | 0.78% | fast | met |
| precheck | Outputs from vcm in reset, before the offset step | at most 5 mV | 3.07 mV | fast | met |
| precheck_mc | The same, 10 mismatch samples | at most 15 mV | 4.96 mV | tt, sample 8 | met |
| supply_rejection | Input-referred rejection of 10 mV at 10 kHz on vdd, whole circuit | at least 46 dB | 66.4 dB | fast | met |
| supply_rejection_mc | The same, 10 mismatch samples | at least 46 dB | 69.1 dB | tt, sample 4 | met |
| supply_gain, supply_offset | Gain and test-mode offset with vdd through 1 ohm and 1 nF | 44 dB, 25 mV | 46.68 dB, 0.0026 mV | fast | met |
| supply_gain_mc, _offset_mc | The same, 10 mismatch samples | 44 dB, 25 mV | 47.82 dB, 6.77 mV | tt | met |
| whole_gain | Normal-mode gain, 20 mV offset from power-up (make typ) | at least 44 dB | 48.03 dB | tt | met |
| whole_offset, whole_test_offset | Differential offset before the tone, normal and test mode | at most 5 mV | 0.9 uV, 0.9 uV | tt | met |
| whole_common_mode, whole_test_common_mode | Output common mode against vcm, normal and test mode | at most 5 mV | 2.14 mV, 1.57 mV | tt | met |
| offset_range | Input offset of either sign that the injectors take up | at least 25 mV | 41.3 mV | slow | met |
| offset_range_mc | The same, mean less three sigma of 10 samples at 0 C | at least 30 mV | 35.8 mV | slow | met |
| startup | Settling in reset from an integrator railed low or high or saturated | at most 150 us | 90.5 us | slow | met |
| startup_mc | The same, 10 mismatch samples at slow | at most 150 us | 94.1 us | slow, sample 10 | met |
| powerup_settle, _mc | Settling in reset from power-up with the logic, input common mode 1.45 and 1.75 V | at most 160 us | 89.5 us, 92.1 us | slow, sample 7 | met |
| powerup_shifter, _mc | Lowest phi against vdd in the ramp, level shifter held in reset | at least 90% | 99.998% | slow | met |
| reset_short | Outputs from vcm 100 us after a 2 us reset from settled normal mode | at most 5 mV | 4.92 mV | fast | met |
| reset_preset_off | Lowest holdb outside reset, against vdd | at least 95% | 98.3% | slow | met |
| reset_preset_window, reset_preset_close | Preset window in a later reset, switch open after reset starts | at least 25 us, at most 60 us | 35.8 us, 44.0 us | slow, fast | met |
| *_op_outputs, *_op_drift | Outputs from vcm and servo drift at the operating point of ac, loop, psrr, noise, swing and range | 5 mV (15 mV psrr), 1 V/s | 3.08 mV (loop), 11.72 mV (psrr), 0.011 V/s (noise) | every corner | met |
| divider_test, divider_normal | Test and normal-mode tail against D x 1 uA | within 15% | +2.1% | fast | met |
| divider_mc | Test-mode tail, 10 mismatch samples | within 15% | +4.5% | tt, sample 2 | met |
| divider_ripple | Peak ripple of a normal-mode tail | at most 5% | 3.9% | fast | met |
| divider_settle_test | Tail settling after reset, test mode | at most 20 us | 17.8 us | slow | met |
| divider_settle_normal | Tail settling after reset, normal mode | at most 20 us | 19.9 us | slow | met |
| divider_*_crossing | The divider rows at slow and fast with 0 C and 70 C | as above | 6.85%, 20.6 us, 26.6 us | fast 0 C, slow 70 C | out of reach, pending |
| stability_crossing, stability_reset_crossing | Phase margins at tt and slow with 3.6 V | 45, 30 deg | 89.2, 44.1 deg | tt, slow | met |
| pulse_width | Pulse width change through pc_lshift | at most 0.5 ns | 0.068 ns | fast | met |
| pulse_skew_rise, _fall | Gap between phi and phib | at most 0.3 ns | 0.108 ns | fast | met |
| pulse_reset | Pulse high through reset | high | high | every corner | met |
| junction_area | Drain capacitance with computed junction areas | at least 3.5 fF | 4.05 fF | fast | met |
| layout_lu_b, layout_*_space | LU.b and wide-metal spacing violations (pc_core) | 0 | 0 | layout | met |

Every mismatch sample of the tester at tt runs its whole sequence since the
logic's pulse reaches the kit buffer through a bidi bridge (Design failures,
section 3), and the level shifter powers up in reset, so no run stops in the
supply ramp (Design failures, section 18). Outside CI, at slow with -25 mV, sample 8 of ten
still stops at a test-mode pulse edge, which is listed in signoff/pending. The three divider crossing rows stay printed as unmet with their best
figures. Four recorded attempts did not meet them, and at the same crossings
the tester read a spur of 0.017 uV and a test-mode offset of 0.0018 mV, and
the model a high-pass corner of 1.28 to 2.08 kHz (`signoff sim` of both at
the crossings on commit 45fe7ed, Design failures, section 4).

The tester's 20 kHz gain is read in the whole circuit, with the 20 mV offset
corrected and the pulse running, and the ac bench's from the small-signal
response of the core. The table below compares them at each corner, with the
supply rejection of the tester's 10 kHz fit against the psrr bench (CI run of
commit 934580c).

| Corner | Tester gain at 20 kHz | ac gain at 20 kHz | Difference | Tester supply rejection | psrr, worst of 10 samples |
|---|---|---|---|---|---|
| tt | 48.03 dB | 48.23 dB | -0.20 dB | 69.7 dB | 68.3 dB |
| slow | 48.94 dB | 49.13 dB | -0.18 dB | 70.9 dB | 69.3 dB |
| fast | 46.68 dB | 46.88 dB | -0.20 dB | 66.5 dB | 64.9 dB |

The tester reads 0.18 to 0.20 dB below the ac bench at every corner.
Its supply rejection lies 1.4 to 1.6 dB above the psrr bench's worst sample at
each corner, so the clocked circuit shows no difference of more than 10 dB
from the small-signal figure.

The model (model/purecouple_model.py) takes its parameters from block runs
that its own bench makes at each corner on the extracted core, and its
20 kHz gain lies within 0.12 dB of the transistors' at every corner. Its
equations, parameters and the records too long for CI (gain over the
corners, the high-pass corner over ten mismatch samples, test-mode settling
against offset, the offset range against the range bench) are in
doc/model.rst. The logic is checked by a self-checking Icarus testbench
around a reference model of pc_pulse and a reset test that counts unknown
outputs, both at the reset stretch of purecouple (7,500 clocks) and of
purecouple_chain (12,500 clocks), and flow/run.sh takes it through the stock OpenROAD flow for
ihp-sg13g2. Four planted faults are caught in CI: the vcm divider's
resistors transposed (row gain), the divider's output mirror drawn twice as
wide (row hp_corner), the preset switch driven from pc_reset's detect node
(row reset_preset_off) and the test synchroniser read one stage early (row
logic_bench); the layout fault is in section 3.

## 3 The chained stage

purecouple_chain reaches 80 dB by placing a second servo-coupled stage behind
purecouple's gain stage. Stage 2 has the topology of stage 1 at half its
current (45 uA tail, R/2 of 165 kOhm, injectors of 9.5 uA by design), and
its two servos, its divider and the preset are the blocks of purecouple,
unchanged. Its pair sits at vcm, so its cascode bias vcasn2 follows vcm,
0.38 to 0.40 V above it. A window comparator watches stage 1's outputs and
holds stage 2's integrators, by steering their tails away, while stage 1's
differential output lies beyond 33 to 41 mV or its common mode beyond 49 to
60 mV of vcm over the corners, so that stage 2 does not wind up while stage 1
is overloaded (bias2 and window benches, CI run of commit f2bbbd3). Stage 1's
outputs carry 1.5 pF each, because its reset loop needs the load that
purecouple is rated with (Design failures, section 15). The chain's logic
holds the pulse for 12,500 clocks (250 us) after rst_n rises, since stage 2
settles only after stage 1 has.

```
 inp/inn -->[pc_core  stage 1]--o1p/o1n--+-->[pc_core2  stage 2]--> outp/outn, 2 pF a side
                1.5 pF a side --|        |        ^ itail3, itail4
                                         +-->[pc_window]--+ (held while stage 1 is out of range)
 iref -->[pc_bias]--vbp, vcasp, vcm-->[pc_bias2  vtail2, vcasn2, 1 uA copy]-->[pc_divider, second]
 pulse -->[pc_lshift]--phi, phib--> both pc_divider instances and pc_reset; holdb to all four servos
```

The top level `purecouple_chain` (blocks/purecouple_chain.spice) has
purecouple's ports. The new leaves are below.

| Block | Ports | Function |
|---|---|---|
| pc_gain2 | inp inn outp outn ctlp ctln vcm vcasn vcasp vbp vtail vdd vss | stage 2's telescopic cascode, 45 uA tail, R/2 = 165 kOhm |
| pc_core2 | as pc_core | pc_gain2 with two pc_servo |
| pc_bias2 | vbp vcasp vcm vcasn2 vtail2 iout vdd vss | stage 2's tail reference (six units), vcasn2 from vcm, cascoded 1 uA copy |
| pc_window | inp inn vcm ia ib oa ob vbp vdd vss | four weak-inversion comparators on stage 1's outputs and the switches of stage 2's tails |

The chain is judged by signoff/purecouple_chain.toml with rows of the
project's own. The figures below are from the same CI run of commit f2bbbd3,
which ended SIGNOFF PASS for purecouple_chain. The chain is schematic except
for the drawn stage 1 core. The tester runs at tt in CI. Its figures at slow
come from `make chain-tester-corners` on the work tree of commit 1e119e5, and
at fast, on four mismatch samples at tt and for the whole chain in each mode
from `signoff sim` of the chain tester at fast, `make chain-tester-mc` and
`make chain` on the work tree of commit 2da7aee, whose circuits and benches
are those of f2bbbd3. All of them meet their rows.

| Row | Figure | Limit | Worst | Where |
|---|---|---|---|---|
| chain_gain | Gain at 20 kHz, 2 pF a side | at least 80 dB | 82.69 dB | fast |
| chain_bandwidth | Upper -3 dB frequency, 2 pF a side | at least 150 kHz | 156.4 kHz | slow |
| chain_passband_peak | Peak over the 20 kHz gain | at most 0.1 dB | 0.012 dB | fast |
| chain_hp_corner | Normal-mode high-pass corner (model) | 0.4 to 2.5 kHz | 1.73 to 1.78 kHz | fast, tt |
| chain_model_gain | Model gain against the transistors | at most 0.5 dB | 0.25 dB | fast |
| chain_function, _mc | Normal-mode gain, 20 mV offset, chain tester | at least 80 dB | 85.11 dB; 86.95 dB at slow, 82.49 dB at fast, 84.81 dB on 4 samples | tt, slow, fast, sample 2 |
| chain_test_offset, _mc | Output offset 500 us after 20 mV, test mode | at most 25 mV | 0.0015 mV; 0.072 mV at slow, 0.0004 mV at fast, 6.54 mV on 4 samples | tt, slow, fast, sample 3 |
| chain_precheck | Outputs from vcm in reset | at most 5 mV | 2.38 mV; 1.91 mV at slow, 3.07 mV at fast | tt, slow, fast |
| chain_supply_current | Analog supply current, normal mode | at most 200 uA | 186.1 uA (190.6 uA at fast) | tt |
| chain_spur | Input-referred spur at the pulse rate | at most 100 uV | 0.0075 uV | tt |
| chain_psrr, _mc | Input-referred PSRR at 10 kHz, offsets 0 and 25 mV either sign | at least 46 dB | 65.4 dB, 68.4 dB | fast, tt sample 2 |
| chain_noise | Input-referred noise, 1 to 100 kHz (estimate) | at most 15 uV | 6.03 uV | fast |
| chain_swing | Gain change at 0.3 V peak at the chain output | at most 1% | 0.27% | fast |
| chain_startup, _mc | Settling in reset from four railed servos, 25 mV either sign | at most 250 us | 169.6 us, 178.4 us | slow, sample 2 |
| chain_stage1_stability, _reset | Stage 1's phase margins at its lightest load in the chain | 45, 30 deg | 88.3, 35.6 deg | fast, slow |
| stage2_stability, _reset | Stage 2's phase margins | 45, 30 deg | 89.7, 86.4 deg | fast, slow |
| stage2_gain | Stage 2 gain at 20 kHz, 2 pF a side | at least 35 dB | 35.81 dB | fast |
| stage2_swing_down | Downward swing of a stage 2 output to its cascode's VDSAT | at least 200 mV | 410 mV | fast |
| stage2_range, _mc | Stage 2's offset range; mean less three sigma at 0 C | 25 mV, 30 mV | 44.9 mV, 40.1 mV | slow |
| window_threshold_pos, _neg, _mc | Differential hold threshold, each sign | 25 to 50 mV | 33.2 to 41.1 mV | slow, fast |
| window_cm_pos, _neg | Common-mode hold threshold | 30 to 70 mV | 48.6 to 60.0 mV | slow, fast |
| window_idle, _mc | Window holds the settled chain at 0.3 V peak | never | never | every corner, 10 samples |
| bias2_vcasn2, bias2_supply | vcasn2 above vcm; pc_bias2 and pc_window supply | 250 to 500 mV, 12 uA | 378 to 400 mV, 10.8 uA | fast, tt |
| chain_pulse_width, _skew | Pulse through pc_lshift with both dividers | 0.5, 0.3 ns | 0.061, 0.101 ns | fast |
| *_op_outputs, *_op_drift | Outputs from vcm and servo drift at each operating point | 5 mV (15 mV mismatch), 1 V/s | 3.55 mV, 0.0024 V/s | fast |

The whole chain from power-up with the 20 mV offset (make chain) gives
85.11 dB, 1.65 mV of differential offset and 1.81 mV of common mode before
the tone in normal mode, and 0.69 mV and 1.62 mV in test mode, against 80 dB
and 5 mV. The planted fault of the chain transposes the digits of stage 2's
shunt length, 365u for 635u, and is caught by row chain_gain.

One chain tester run at tt takes 1011 s of transient analysis on one thread,
against 498 s for purecouple's tester on the same machine at the same time
(`signoff sim` of each on the work tree of commit 1e119e5). CI runs the chain's tester at tt only; `make
chain-tester-corners` runs it at slow and fast and `make chain-tester-mc` on
four mismatch samples, and `make chain` runs the whole chain in each mode.

## 4 Layout

pc_core is drawn by layout/pc_core.py from the kit's own PCells (sg13_hv
MOS, rppd, cap_cmim and the substrate and well ties), made one at a time
through the klayout module and placed and wired with gdstk. The input pair
is a cross-quad with dummies at the centre, and the cascodes, loads and
injectors are mirrored about the axis. Each half of the shunt is twelve
straight rppd segments, interleaved with the other half, with the vcm tap at
their common centre. The two servos are mirror images on either side, each
with its input pair in common centroid and its Cc, four MIMs under the kit's
largest, beside it. Each servo's preset switch sits beside its first mirror,
and holdb runs on its own track of the core's bus.

![pc_core layout](doc/pc_core_layout.png)

The core measures 562.6 by 119.2 um, 67,073 um2, against the goal of
0.1 mm2. DRC and LVS pass, and the project's own measurement of LU.b and the
wide-metal spacing rules (layout/rules.py) finds no violation (CI run of
commit 934580c). `make gds` draws it, `make core` signs it off and
`make plot` remakes the picture. The planted layout fault drops the
substrate ties below each servo's input pair and is caught by the LU.b row.

## 5 Running it

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Magic,
KLayout, OpenROAD-flow-scripts with Yosys and OpenROAD in `$FLOW_HOME`, the
IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3 with the packages of
requirements.txt, and the sign-off command `signoff`, which the project
needs and does not contain. `signoff run signoff/purecouple.toml` and
`signoff run signoff/pc_core.toml` judge every row; only a last line of
SIGNOFF PASS is signed off. The rows not met yet and the parts not built yet
are listed in signoff/pending.

Set up and run the whole circuit at the typical corner, with the 20 mV input
offset applied from power-up (MODE=test for test mode):

    python3 -m venv build/venv && . build/venv/bin/activate && pip install -r requirements.txt
    make typ

Run the tests:

    python3 -m pytest -q tests

Other targets are `make tester` (the tester sequence at typical), `make
corners`, `make mc`, `make signoff`, `make gds`, `make extracted` (Magic's
extraction with its parallel fingers merged), `make core`, `make plot`,
`make model`, `make flow`, `make gmid` (the gm/ID tables in doc/gmid/), and,
outside CI, `make crossings` (doc/crossings.rst), `make supply-stop` (the
1 ohm deck that stopped at pulse edges before the bidi bridge), `make
model-gain`, `make model-spread`, `make model-settling`, `make model-range`,
`make model-chain` (the chain's model at the three corners), `make chain`
(the whole chain at typical, MODE=test for test mode), `make chain-tester`,
`make chain-tester-corners`, `make chain-tester-mc` and `make datasheet` (the
curves of doc/datasheet.rst). `.ci/run` installs what it needs,
builds the logic and the extracted core, runs the tests and `signoff run` on
each configuration in signoff/ side by side, and prints signoff/pending.

## 6 Run time

A typical tester run (power-up, 150 us of reset, 500 us of test mode and
250 us of normal mode, 910 us in all) took 498 s of transient analysis on one
thread as ngspice reports it, and the chain's tester 1011 s (`signoff sim` of
each at tt on the work tree of commit 1e119e5). Test-mode pulses hold most of
their time points, since each edge of the level shifter is resolved in tens
of steps.

The CI runs of commits 3f9e6d6 and 4512ca2 on a clean clone with an empty
HOME, on the idle 8-core machine, took 30 min 10 s and 31 min 24 s of wall
time, within the limit of 35 minutes and just over the aim of 30, and that of
commit b51e186, with the same circuits and CI benches, 34 min 28 s. An
earlier run of commit f2bbbd3, with the same circuits and benches and another
job's two tester runs beside it for its first 15 minutes, took 39 min 24 s.
The table gives the run time of each bench in that earlier run, summed over
its runs, as tools/run_times.py reads it from the run folders of all
three configurations. The three configurations ran side by side, each with
up to eight runs at once, so a run's time is its wall time beside up to 23
others, and the command benches (logic, flow, model, chain_model) are not in
it.

| Bench | Runs | Run time, min | Longest run, min | Share |
|---|---|---|---|---|
| tester | 13 | 185.3 | 18.0 | 46% |
| psrr | 30 | 32.3 | 1.3 | 8% |
| chain_tester | 1 | 26.8 | 26.8 | 7% |
| chain_startup | 5 | 25.1 | 5.1 | 6% |
| loop | 8 | 18.6 | 2.9 | 5% |
| range2 | 23 | 15.2 | 0.8 | 4% |
| powerup | 26 | 9.3 | 0.4 | 2% |
| range | 23 | 8.4 | 0.4 | 2% |
| chain_idle | 13 | 8.0 | 0.7 | 2% |
| pulse | 6 | 7.7 | 1.9 | 2% |
| ac | 9 | 6.5 | 1.0 | 2% |
| startup | 13 | 6.5 | 0.5 | 2% |
| loop2 | 3 | 6.4 | 2.2 | 2% |
| whole_test | 1 | 6.0 | 6.0 | 1% |
| divider | 17 | 5.6 | 0.4 | 1% |
| window | 13 | 4.9 | 0.4 | 1% |
| chain_psrr | 7 | 4.2 | 0.6 | 1% |
| faults | 6 | 3.9 | 1.7 | 1% |
| whole | 1 | 3.9 | 3.9 | 1% |
| rerun | 3 | 3.7 | 1.3 | 1% |
| reset | 6 | 3.1 | 0.5 | 1% |
| chain_swing | 3 | 3.0 | 1.0 | 1% |
| chain_ac | 6 | 2.1 | 0.4 | 1% |
| ac2 | 3 | 2.0 | 0.7 | 1% |
| swing | 3 | 1.9 | 0.7 | 0% |
| chain_noise | 3 | 1.5 | 0.5 | 0% |
| noise | 3 | 1.2 | 0.4 | 0% |
| bias2 | 3 | 0.1 | 0.0 | 0% |
| junction | 3 | 0.0 | 0.0 | 0% |
| all | 254 | 403.0 | 26.8 | 100% |

purecouple's thirteen tester runs (three corners and ten mismatch samples,
all rows of the specification) hold almost half of it, and purecouple's
configuration, whose specification rows took 2194 s, sets the end of the run.
The chain added about 110 minutes of run time in this table, of which its tester
took 27 and its start-up bench 25, and purecouple's new power-up, short-reset
and start-up samples added about 20. The chain's benches by Newton from
nodesets take 10 to 20 s a run, against about 6.5 minutes for the 100 ms
pseudo-transient they replace, and the same method could shorten purecouple's
small-signal benches.

Two earlier changes cut the tester's cost without a change of tolerance or a
dropped sample. The offset step comes at reset release and the pre-check
reads the outputs in reset just before it, which removed 100 us of test mode
from each tester run, and the test-mode whole bench reads its tone 100 us
after release. A longer step limit under a longer logic delay (19 ns under
21.5 ns) took a quarter of the time points out of a tester run, but stopped
one mismatch sample in the supply ramp, so the decks keep 10 ns (Design
failures, section 3).

`signoff run --release` was run once outside CI on each configuration, on
the work tree of commit 934580c with the lock beside it. pc_core ended SIGNOFF
PASS, with DRC, LVS, extraction, its rows, the lock and its layout fault
passed. purecouple ended SIGNOFF OPEN: 63 of 66 row items passed, the lock and
the four planted faults passed, and the three open items are the divider
crossing rows, which the release accepts as out of reach with their four
recorded attempts. Only SIGNOFF PASS is signed off, so purecouple is not.

## 7 Documents

doc/datasheet.rst is the datasheet. doc/model.rst describes the model and
holds its records, doc/design_review.rst the review findings and the runs
that cover them, doc/failures.rst the design failures met so far with their
causes and fixes, and doc/crossings.rst the block benches at the crossings of
the ranges.
