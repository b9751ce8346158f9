* junction: drain junction capacitance of the hv NMOS with as and ad at 0
* ------------------------------------------------------------------------------
* junction.sp              the kit's MOS subcircuit computes its junction areas
* ------------------------------------------------------------------------------
* The drain capacitance is read at 1 MHz on two equal off devices. XM1 leaves
* as and ad at 0, so the kit's subcircuit computes the junction areas. XM2 gives
* near-zero areas, which leaves only overlap and gate edge.

.param vdrain = {vdd/2}

* ---- devices under test --------------------------------------------------------
XM1  d1  0  0  0  sg13_hv_nmos  w=10u  l=1u  ng=2                   $ areas computed
XM2  d2  0  0  0  sg13_hv_nmos  w=10u  l=1u  ng=2  as=1e-30  ad=1e-30 $ areas near zero

* ---- drain drive -----------------------------------------------------------------
Vd1  d1  0  dc {vdrain}  ac 1
Vd2  d2  0  dc {vdrain}  ac 1

.control
set num_threads=1
save i(vd1) i(vd2)
ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
let cdb_ff = -imag(i(vd1)) / w * 1e15
let cdb_zero_ff = -imag(i(vd2)) / w * 1e15
print cdb_ff
print cdb_zero_ff
.endc
.end
