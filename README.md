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
| outp, outn| output    | differential output, common mode 0.6 vdd      |
| iref      | input     | 1 uA reference current                        |
| pulse     | input     | divider pulse from pc_pulse, vdd_logic levels |
| vdd       | supply    | analog supply, 3.0 to 3.6 V                   |
| vdd_logic | supply    | logic supply, 1.08 to 1.32 V                  |
| vss       | supply    | ground                                        |

Reset is the start-up mode. While rst_n is low the pulse stays high and both
servo tails carry 1 uA. pc_reset times how long the pulse has been high. From
about 4 us to about 43 us into reset it closes a switch across each servo's
Miller capacitor, so that an integrator left railed or saturated starts again
from no charge, and the servos then settle the outputs at vcm on their own
reset loop before release. Every reset, at power-up and later, must be held
for 150 us after the supplies and the reference are valid. A shorter reset
asserted while the part runs empties the integrators without leaving them
time to settle, and the outputs then take milliseconds to return in normal
mode.

## 2 Results

The figures below are from the CI run of commit 5e7ec75 on a clean clone
(`.ci/run`, 2026-12-25): SIGNOFF PASS for pc_core and SIGNOFF OPEN for
purecouple. pc_core, the gain stage with both servos, is drawn, and every
bench simulates its extracted netlist; pc_bias, pc_divider, pc_lshift and the
kit buffer are simulated from their schematics. "Worst" is the worst value
over the three corners (tt 3.3 V 27 C, slow ss 3.0 V 0 C with wcs passives,
fast ff 3.6 V 70 C with bcs passives) and, where a row has them, the mismatch
samples (ten at tt for the tester, ten at each corner for psrr).

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| gain | Differential gain at 20 kHz, 2 pF a side (extracted core) | at least 44 dB | 46.88 dB | fast | met |
| bandwidth | Upper -3 dB frequency, 2 pF a side (extracted core) | at least 150 kHz | 224.5 kHz | slow | met |
| stability | Servo phase margin, normal and test mode | at least 45 deg | 88.1 deg | fast | met |
| function_typ | Normal-mode gain, 20 mV offset, whole circuit | at least 44 dB | 48.03 dB | tt | met |
| function | Normal-mode gain, 20 mV offset, whole circuit | at least 44 dB | 46.68 dB | fast | met |
| test_offset | Output offset 500 us after 20 mV, test mode | at most 25 mV | 0.003 mV | fast | met |
| test_offset_mc | The same, 10 mismatch samples | at most 25 mV | 2.01 mV over 3 samples | tt, sample 10 | open: 7 runs stop |
| supply_current | Analog supply current, normal mode | at most 200 uA | 115.8 uA | tt | met |
| psrr | Input-referred PSRR at 10 kHz, offsets 0 and 25 mV either sign | at least 46 dB | 64.4 dB | fast, sample 2 | met |
| noise | Input-referred noise, 1 to 100 kHz (estimate) | at most 15 uV | 6.02 uV | fast | met (stretch) |
| spur | Input-referred spur at the pulse rate | at most 100 uV | 0.027 uV | fast | met (stretch) |
| hp_corner | Normal-mode high-pass corner (model) | 0.4 to 2.5 kHz | 1.60 kHz | fast | met |
| model_gain | Model gain against the transistors | at most 0.5 dB | 0.12 dB | fast | met |
| logic_bench, logic_reset | Failures of the self-checking testbench, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | met |
| logic_setup, logic_hold | Worst slack at slow and fast Liberty, 5% derate | at least 0 ns | 14.9 ns, 0.11 ns | flow | met |
| logic_route | Violations after detailed routing | 0 | 0 | flow | met |

The project adds rows for the block budgets, the review cases and the
crossings of the ranges. They gate CI like the specification's rows, and
those that are missed are listed in signoff/pending with their causes in
Design failures.

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| stability_reset | Servo phase margin with the 1 uA reset tail | at least 30 deg | 46.6 deg | slow | met |
| passband_peak | Passband peak over the 20 kHz gain | at most 0.1 dB | 0.013 dB | fast | met |
| swing | Gain change at 0.3 V peak, 30 mV offset | at most 1% | 0.73% | fast | met |
| precheck | Outputs from vcm before the offset step | at most 5 mV | 2.68 mV | fast | met |
| precheck_mc | The same, 10 mismatch samples | at most 15 mV | 3.92 mV over 3 samples | tt, sample 4 | open: 7 runs stop |
| supply_rejection | Input-referred rejection of 10 mV at 10 kHz on vdd, whole circuit | at least 46 dB | 65.9 dB | fast | met |
| supply_rejection_mc | The same, 10 mismatch samples | at least 46 dB | 68.6 dB over 3 samples | tt, sample 4 | open: 7 runs stop |
| supply_gain, supply_offset | Gain and test-mode offset with vdd through 1 ohm and 1 nF | 44 dB, 25 mV | 46.68 dB, 0.003 mV | fast | met |
| supply_gain_mc, _offset_mc | The same, 4 mismatch samples | 44 dB, 25 mV | 47.70 dB, 3.73 mV over 1 sample | tt, sample 3 | open: 3 runs stop |
| divider_test, divider_normal | Test and normal-mode tail against D x 1 uA | within 15% | +2.1% | fast | met |
| divider_mc | Test-mode tail, 10 mismatch samples | within 15% | +4.5% | tt, sample 2 | met |
| divider_ripple | Peak ripple of a normal-mode tail | at most 5% | 3.9% | fast | met |
| divider_settle_test | Tail settling after reset, test mode | at most 20 us | 17.8 us | slow | met |
| divider_settle_normal | Tail settling after reset, normal mode | at most 20 us | 19.9 us | slow | met |
| divider_*_crossing | The divider rows at slow and fast with 0 C and 70 C | as above | 6.85%, 20.6 us, 26.6 us | fast 0 C, slow 70 C | missed, pending |
| stability_crossing, stability_reset_crossing | Phase margins at tt and slow with 3.6 V | 45, 30 deg | 89.1, 45.7 deg | tt, slow | met |
| pulse_width | Pulse width change through pc_lshift | at most 0.5 ns | 0.024 ns | slow | met |
| pulse_skew_rise, _fall | Gap between phi and phib | at most 0.3 ns | 0.064 ns | fast | met |
| pulse_reset | Pulse high through reset | high | high | every corner | met |
| junction_area | Drain capacitance with computed junction areas | at least 3.5 fF | 4.05 fF | fast | met |
| startup | Settling in reset from either rail | at most 150 us | 66.3 us | slow | met |
| layout_lu_b, layout_*_space | LU.b and wide-metal spacing violations (pc_core) | 0 | 0 | layout | met |

The whole-circuit runs of the mismatch samples stop at pulse edges in 7 of
10 tester samples and 3 of 4 supply samples, with a time step of 1.25e-20 s;
the cause is not found (Design failures, section 3). The rows that those runs
feed stand open with the figures of the samples that ran.

The tester's 20 kHz gain is read in the whole circuit, with the 20 mV offset
corrected and the pulse running, and the ac bench's from the small-signal
response of the core. The table below compares them at each corner, with the
supply rejection of the tester's 10 kHz fit against the psrr bench.

| Corner | Tester gain at 20 kHz | ac gain at 20 kHz | Difference | Tester supply rejection | psrr, worst of 10 samples |
|---|---|---|---|---|---|
| tt | 48.03 dB | 48.24 dB | -0.21 dB | 69.4 dB | 67.5 dB |
| slow | 48.94 dB | 49.14 dB | -0.20 dB | 70.7 dB | 68.5 dB |
| fast | 46.68 dB | 46.88 dB | -0.20 dB | 65.9 dB | 64.4 dB |

The tester reads 0.20 to 0.21 dB below the ac bench at every corner. Its
supply rejection lies within 1.9 dB of the psrr bench's worst sample at each
corner, so the clocked circuit shows no difference of more than 10 dB from the
small-signal figure.

The model (model/purecouple_model.py) takes its parameters from block runs
that its own bench makes at each corner on the extracted core, and its
20 kHz gain lies within 0.12 dB of the transistors' at every corner. Its
equations, parameters and the records too long for CI (gain over the
corners, the high-pass corner over ten mismatch samples, test-mode settling
against offset) are in doc/model.rst. The logic is checked by a
self-checking Icarus testbench around a reference model of pc_pulse and a
reset test that counts unknown outputs, and flow/run.sh takes it through the
stock OpenROAD flow for ihp-sg13g2. Three planted faults are caught in CI:
the vcm divider's resistors transposed (row gain), the divider's output
mirror drawn twice as wide (row hp_corner) and the test synchroniser read
one stage early (row logic_bench); the layout fault is in section 3.

## 3 Layout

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
commit 5e7ec75). `make gds` draws it, `make core` signs it off and
`make plot` remakes the picture. The planted layout fault drops the
substrate ties below each servo's input pair and is caught by the LU.b row.

## 4 Running it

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
model-gain`, `make model-spread`, `make model-settling`, `make model-range`
and `make datasheet` (the curves of doc/datasheet.rst). `.ci/run` installs what it needs,
builds the logic and the extracted core, runs the tests and `signoff run` on
each configuration in signoff/ side by side, and prints signoff/pending.

## 5 Run time

The typical tester run (power-up, 150 us of reset, 600 us of test mode and
250 us of normal mode) took 358.7 s of transient analysis on one thread, as
ngspice reports it, against a budget of 10 minutes. The longest bench runs
are the mismatch samples that stop, which spend up to 686.0 s (sample 7)
cutting their last step before they give up. The whole CI run on a clean
clone with an empty HOME (`.ci/run`, commit 5e7ec75) took 17 min 23 s of
wall time on 8 cores, against a target of 30 minutes, with no other job on
the machine. The CI run of commit 399c71d, before the model, the logic
benches and the flow were added, took 18 min 29 s beside other simulations.

`signoff run signoff/purecouple.toml --release` was run once outside CI, on
the work tree of commit 5e7ec75, and ended SIGNOFF FAIL. The release bars
allow nothing open, and the eight rows of signoff/pending under purecouple
failed as in CI: the five mismatch rows left without values by the stops at
pulse edges and the three divider crossing rows. The lock and the three
planted faults passed.

## 6 Documents

doc/datasheet.rst is the datasheet. doc/model.rst describes the model and
holds its records, doc/design_review.rst the review findings and the runs
that cover them, doc/failures.rst the design failures met so far with their
causes and fixes, and doc/crossings.rst the block benches at the crossings of
the ranges.
