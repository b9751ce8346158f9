* bad deck: a subcircuit that no file defines, for the model's run check
* ------------------------------------------------------------------------------
* bad_deck.sp              deck that ngspice refuses
* ------------------------------------------------------------------------------
V1 a 0 1
X1 a 0 nokit_resistor
.control
op
print v(a)
.endc
.end
