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
52 us at worst, with the injector gates starting from either rail.

## 2 Results

RESULTS_TABLE

## 3 Running it

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, the IHP
SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3 with the packages of
requirements.txt, and the sign-off command `signoff`, which the project needs
and does not contain. `signoff run signoff/purecouple.toml` judges every row of
the specification; only a last line of SIGNOFF PASS is signed off. The rows not
met yet and the parts not built yet are listed in signoff/pending.

Set up and run the whole circuit at the typical corner (MODE=test for test
mode):

    python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt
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

RUN_TIME

## 5 Documents

doc/design_review.rst holds the review findings and the runs that cover them,
and doc/failures.rst the design failures met so far with their causes and fixes.
