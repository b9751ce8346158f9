* supply: the tester sequence with the supply fed through 1 ohm
* ------------------------------------------------------------------------------
* supply.sp                tester sequence through a 1 ohm supply
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple.spice
.include blocks/pc_core.spice

* ---- supply feed ---------------------------------------------------------------
* 1 ohm of supply resistance against 1 nF of on-chip decoupling.
.param rsupply   = 1
CDD    vdd       vss  1n

.param t_end     = 1010u

.include benches/tester_sequence.inc
.end
