junction capacitance of the IHP hv NMOS with as/ad left at 0
* ------------------------------------------------------------------------------
* junction.sp           the kit's MOS subcircuit computes its junction areas
* ------------------------------------------------------------------------------
* Two equal off devices, w=10u l=1u ng=2, drains at vdd/2, gate, source and
* bulk at 0. M1 leaves as/ad at 0, so the subcircuit computes as, ad, ps and
* pd from w and ng; M2 gives as=ad=1e-30 (above the kit's 1e-50 test, so
* taken as given, with ps=pd=0). The capacitance seen at each drain is read
* from the imaginary part of its source current at 1 MHz:
*   cdb_ff       drain capacitance with the computed areas
*   cdb_zero_ff  the same with near-zero areas (overlap and gate edge only)
* cdb_ff well above cdb_zero_ff shows that the junction is there; at tt the
* operating point gives cgdol 2.83 fF, cjd 1.32 fF (computed) and 0.11 fF
* (near zero, gate edge only).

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
