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
               ^ itail1                        ^ itail2
               +----------[pc_divider  switch pair, filter, nA mirror]<-- 1 uA copy
                                  ^ phi, phib (vdd)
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

Reset is the start-up mode. While rst_n is low the pulse stays high, both servo
tails carry 1 uA and the outputs settle at vcm. Reset must be held for 150 us
after the supplies and the reference are valid; the start-up bench settles in
52 us at worst, with the injector gates starting from either rail (CI run of
commit 19fb3ff).

## 2 Results

The figures below are from the CI run of commit 19fb3ff on a clean clone
(`signoff run signoff/purecouple.toml`, 2026-12-25, SIGNOFF OPEN). Every figure
is from the schematic, with estimated wire loads; nothing is drawn yet, so the
gain and bandwidth rows, which the specification sets for the extracted core,
stand on the schematic until the core is drawn. "Worst" is the worst value over
the three corners (tt 3.3 V 27 C, slow ss 3.0 V 0 C, fast ff 3.6 V 70 C) and,
where a row has them, ten mismatch samples (at tt, and at every corner for
psrr).

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| gain | Differential gain at 20 kHz, 2 pF a side | at least 44 dB | 47.13 dB | fast | met |
| bandwidth | Upper -3 dB frequency, 2 pF a side | at least 150 kHz | 189.5 kHz | slow | met |
| stability | Servo phase margin, normal and test mode | at least 45 deg | 76.8 deg | fast | met |
| function_typ | Normal-mode gain, 20 mV offset, whole circuit | at least 44 dB | 48.28 dB | tt | met |
| function | Normal-mode gain, 20 mV offset, whole circuit | at least 44 dB | 46.87 dB | fast | met |
| test_offset | Output offset 500 us after 20 mV, test mode | at most 25 mV | 0.003 mV | fast | met |
| test_offset_mc | The same, 10 mismatch samples | at most 25 mV | 7.77 mV | tt, sample 10 | met |
| supply_current | Analog supply current, normal mode | at most 200 uA | 115.8 uA | tt | met |
| psrr | Input-referred PSRR at 10 kHz | at least 46 dB | 96.9 dB | fast, sample 10 | met |
| noise | Input-referred noise, 1 to 100 kHz (estimate) | at most 15 uV | 5.78 uV | fast | met (stretch) |
| spur | Input-referred spur at the pulse rate | at most 100 uV | 0.012 uV | fast | met (stretch) |
| hp_corner | Normal-mode high-pass corner (model) | 0.4 to 2.5 kHz |  |  | pending, model not built |
| model_gain | Model gain against the transistors | at most 0.5 dB |  |  | pending, model not built |
| logic rows | Logic testbench, reset, slack and routing |  |  |  | pending, not built |

The project adds rows for the block budgets and the review cases. They gate CI
like the specification's rows, and the two that are missed are listed in
signoff/pending with their causes in doc/failures.rst.

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| stability_reset | Servo phase margin with the 1 uA reset tail | at least 30 deg | 39.2 deg | fast | met |
| precheck | Outputs from vcm before the offset step | at most 5 mV | 2.15 mV | fast | met |
| precheck_mc | The same, 10 mismatch samples | at most 15 mV | 5.71 mV | tt, sample 3 | met |
| divider_test | Test-mode tail against 62.5 nA | within 15% | +3.1% | fast | met |
| divider_normal | Normal-mode tail against 3.9 nA | within 15% | +3.5% | fast | met |
| divider_mc | Test-mode tail, 10 mismatch samples | within 15% | +5.3% | tt, sample 2 | met |
| divider_ripple | Peak ripple of a normal-mode tail | at most 5% | 3.3% | fast | met |
| divider_settle_test | Tail settling after reset, test mode | at most 20 us | 17.6 us | slow | met |
| divider_settle_normal | Tail settling after reset, normal mode | at most 20 us | 41.0 us | slow | missed, pending |
| pulse_width | Pulse width change through pc_lshift | at most 0.5 ns | 0.024 ns | slow | met |
| pulse_skew_rise, _fall | Gap between phi and phib | at most 0.3 ns | 0.064 ns | fast | met |
| pulse_reset | Pulse high through reset | high | high | every corner | met |
| junction_area | Drain capacitance with computed junction areas | at least 3.5 fF | 4.05 fF | fast | met |
| swing | Gain loss at 0.3 V peak, 30 mV offset | at most 1% | 3.03% | tt | missed, pending |
| startup | Settling in reset from either rail | at most 150 us | 52.2 us | slow | met |

## 3 Running it

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, the IHP
SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3 with the packages of
requirements.txt, and the sign-off command `signoff`, which the project needs
and does not contain. `signoff run signoff/purecouple.toml` judges every row of
the specification; only a last line of SIGNOFF PASS is signed off. The rows not
met yet and the parts not built yet are listed in signoff/pending.

Set up and run the whole circuit at the typical corner (MODE=test for test
mode):

    python3 -m venv build/venv && . build/venv/bin/activate && pip install -r requirements.txt
    make typ

Run the tests:

    python3 -m pytest -q tests

Other targets are `make tester` (the tester sequence at typical), `make corners`,
`make mc`, `make signoff` and `make gmid` (the gm/ID tables in doc/gmid/).
`make core`, `make model` and `make layout` stop with a message until those
parts are built. `.ci/run` installs what it needs, builds the logic, runs the
tests and `signoff run` on each configuration in signoff/, and prints
signoff/pending.

## 4 Run time

The typical tester run (power-up, 150 us of reset, 600 us of test mode and
250 us of normal mode) took 280.8 s of transient analysis time as ngspice reports
it, on one thread, against a budget of 10 minutes. The whole CI run on a clean clone
with an empty HOME (`.ci/run`, commit 19fb3ff) took 17 min 3 s of wall time
and 90 min of CPU time on 8 cores, against a target of 30 minutes. The planted
fault's three loop runs took 434 s of it.

## 5 Documents

doc/design_review.rst holds the review findings and the runs that cover them,
and doc/failures.rst the design failures met so far with their causes and fixes.
