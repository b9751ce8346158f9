* model chain tails: test-mode and normal-mode tails of both dividers
* ------------------------------------------------------------------------------
* chain_tail.sp            servo tails of the chain's two dividers
* ------------------------------------------------------------------------------
* model/blocks.py fills the fields between at signs and runs it in $SIGNOFF_DIR.
.include @HEADER@
.include @NETLIST@

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_src 0     {vdd}
RDD    vdd_src vdd   1
VSS    vss   0       0
IREF   vdd   iref    1u
RREF   vdd   iref    1g

* ---- mode sequence -------------------------------------------------------------
* Reset to 2 us, test pulses every 320 ns to 39.9 us, reset from 40 us to 45 us,
* then normal pulses every 5.12 us. Each pulse is 20 ns at half height. Both
* tails settle within 20 us of a reset release, so the test mean is taken over
* 40 periods from 27 us and the normal mean over 6 periods from 80 us.
VRST   reset      0           PWL(0 1  2u 1  2.0002u 0  40u 0  40.0002u 1  45u 1  45.0002u 0)
VTP    test       0           PULSE(0 1 2.32u 0.2n 0.2n 19.8n 320n)
VTW    window     0           PWL(0 1  39.9u 1  39.9002u 0)
VNP    normal     0           PULSE(0 1 50.12u 0.2n 0.2n 19.8n 5.12u)
BPHI   phi_drive  0           V = {vdd} * min(1, v(reset) + v(test) * v(window) + v(normal))
BPHB   phib_drive 0           V = {vdd} - v(phi_drive)
RPHI   phi_drive  phi         1k
RPHB   phib_drive phib        1k

* ---- dividers with their biases, one pulse as in the chain ---------------------
XBIAS  iref vcm vcasn vcasp vbp vtail vbn iout vdd vss                pc_bias
XBIAS2 vbp vcasp vcm vcasn2 vtail2 iout2 vdd vss                     pc_bias2
XDIV   iout phi phib itail1 itail2 vdd vss                            pc_divider
XDIV2  iout2 phi phib itail3 itail4 vdd vss                           pc_divider

* ---- servo pairs at balance as the tail loads ----------------------------------
VREF   vref   0      {0.6*vdd}
VT1    vdd    drain1 0
VT2    vdd    drain2 0
VT3    vdd    drain3 0
VT4    vdd    drain4 0
XSP1   drain1 vref   itail1 vss  sg13_hv_nmos  w=40u  l=5u  ng=4
XSP2   drain2 vref   itail2 vss  sg13_hv_nmos  w=40u  l=5u  ng=4
XSP3   drain3 vref   itail3 vss  sg13_hv_nmos  w=40u  l=5u  ng=4
XSP4   drain4 vref   itail4 vss  sg13_hv_nmos  w=40u  l=5u  ng=4
CWT1   itail1 vss    10f
CWT2   itail2 vss    10f
CWT3   itail3 vss    10f
CWT4   itail4 vss    10f

* ---- level shifter and wiring load estimate ------------------------------------
CPHI   phi   vss     40f
CPHB   phib  vss     40f

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vt1) i(vt2) i(vt3) i(vt4)
tran 0.1n 110.84u 0 20n

meas tran tail1_test   avg i(vt1) from=27.04u to=39.84u
meas tran tail2_test   avg i(vt2) from=27.04u to=39.84u
meas tran tail1_normal avg i(vt1) from=80.12u to=110.84u
meas tran tail2_normal avg i(vt2) from=80.12u to=110.84u
meas tran tail3_test   avg i(vt3) from=27.04u to=39.84u
meas tran tail4_test   avg i(vt4) from=27.04u to=39.84u
meas tran tail3_normal avg i(vt3) from=80.12u to=110.84u
meas tran tail4_normal avg i(vt4) from=80.12u to=110.84u
print tail1_test
print tail2_test
print tail1_normal
print tail2_normal
print tail3_test
print tail4_test
print tail3_normal
print tail4_normal
.endc
.end
