* model chain: operating point and ac of both stages in the chain
* ------------------------------------------------------------------------------
* chain.sp                 both stages and their servos for the chain model
* ------------------------------------------------------------------------------
* model/blocks.py fills the fields between at signs and runs it in $SIGNOFF_DIR.
.include @HEADER@
.include @NETLIST@
.include @CORE2@
.include chain_circuit.inc
.include chain_nodeset.inc

* ---- compensation capacitors alone ---------------------------------------------
VCC1   cc1   0       dc 0 ac 1
VCC2   cc2   0       dc 0 ac 1
@CAPACITOR1@
@CAPACITOR2@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every operating point is a Newton iteration from the nodesets, the voltages
* that chain_settle.sp reached, with the core deck's pseudo-transient only as
* the fallback.
option method=gear rshunt=1e12
optran 1 0 0 10u 100m 0

* ---- operating point, normal tails ---------------------------------------------
op
let outp_v  = v(o1p)
let outn_v  = v(o1n)
let vcm_v   = v(vcm1)
let gatep_v = v(gate1p)
let gaten_v = v(gate1n)
let stage2_outp_v  = v(outp)
let stage2_outn_v  = v(outn)
let stage2_vcm_v   = v(vcm2)
let stage2_gatep_v = v(gate2p)
let stage2_gaten_v = v(gate2n)
print outp_v outn_v vcm_v gatep_v gaten_v
print stage2_outp_v stage2_outn_v stage2_vcm_v stage2_gatep_v stage2_gaten_v
@PROBES_NORMAL@

* ---- input drive, loops closed -------------------------------------------------
* Stage 2's responses are taken per volt at its own input, the chain's per
* volt at the chain's input.
ac dec 20 2 20meg
let vod = v(o1p) - v(o1n)
let vgd = v(gate1p) - v(gate1n)
wrdata normal_input.txt vod vgd
let vout = v(outp) - v(outn)
wrdata chain_input.txt vout
let vod = (v(outp) - v(outn)) / (v(o1p) - v(o1n))
let vgd = (v(gate2p) - v(gate2n)) / (v(o1p) - v(o1n))
wrdata stage2_normal_input.txt vod vgd

* ---- drive at stage 1's breaks, input at rest ----------------------------------
alter vip acmag = 0
alter vin acmag = 0
alter vbrk1p acmag = 0.5
alter vbrk1n acmag = 0.5
ac dec 20 2 20meg
let vod = v(o1p) - v(o1n)
let vgd = v(gate1p) - v(gate1n)
wrdata normal_gate.txt vod vgd

* ---- current into stage 1's outp alone -----------------------------------------
alter vbrk1p acmag = 0
alter vbrk1n acmag = 0
alter itest1 acmag = 1
ac dec 20 2 20meg
let vod = v(o1p) - v(o1n)
let vgd = v(gate1p) - v(gate1n)
let vcmo = (v(o1p) + v(o1n)) / 2 - v(vcm1)
let ishunt = i(vshnt1)
let icc = i(vcc1)
wrdata normal_current.txt vod vgd vcmo ishunt icc

* ---- drive at stage 2's breaks -------------------------------------------------
alter itest1 acmag = 0
alter vbrk2p acmag = 0.5
alter vbrk2n acmag = 0.5
ac dec 20 2 20meg
let vod = v(outp) - v(outn)
let vgd = v(gate2p) - v(gate2n)
wrdata stage2_normal_gate.txt vod vgd

* ---- current into stage 2's outp alone -----------------------------------------
alter vbrk2p acmag = 0
alter vbrk2n acmag = 0
alter itest2 acmag = 1
ac dec 20 2 20meg
let vod = v(outp) - v(outn)
let vgd = v(gate2p) - v(gate2n)
let vcmo = (v(outp) + v(outn)) / 2 - v(vcm2)
let ishunt = i(vshnt2)
let icc = i(vcc2)
wrdata stage2_normal_current.txt vod vgd vcmo ishunt icc

* ---- test-mode tails in both stages, input drive -------------------------------
alter itest2 acmag = 0
alter vip acmag = 0.5
alter vin acmag = 0.5
alter idiv1 dc = @TEST1@
alter idiv2 dc = @TEST2@
alter idiv3 dc = @TEST3@
alter idiv4 dc = @TEST4@
ac dec 20 2 20meg
let vod = v(o1p) - v(o1n)
let vgd = v(gate1p) - v(gate1n)
wrdata test_input.txt vod vgd
let vod = (v(outp) - v(outn)) / (v(o1p) - v(o1n))
let vgd = (v(gate2p) - v(gate2n)) / (v(o1p) - v(o1n))
wrdata stage2_test_input.txt vod vgd
@PROBES_TEST@
.endc
.end
