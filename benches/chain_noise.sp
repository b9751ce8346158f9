* chain_noise: input-referred noise estimate of the chain, 1 kHz to 100 kHz
* ------------------------------------------------------------------------------
* chain_noise.sp           input-referred noise estimate of the chain
* ------------------------------------------------------------------------------
.include blocks/pc_core.spice
.include blocks/pc_core2.spice
.include benches/chain_signal.inc
.include benches/chain_nodeset.inc

* ---- input, 1.6 V common mode through the sensor resistance --------------------
VCM    cm    0       1.6
VIP    sp    cm      dc 0 ac 1
VIN    sn    cm      dc 0
RSP    sp    inp     1k
RSN    sn    inn     1k

.control
set num_threads=1
.include benches/chain_rest.inc

* The pulses that clock the servo tails are absent here, so this is the
* small-signal estimate of a clocked circuit. It includes the 1 kOhm source
* resistances.
noise v(outp, outn) vip dec 20 1k 100k
setplot noise2
let vn_uv = inoise_total * 1e6
let vn_out_uv = onoise_total * 1e6
print vn_uv vn_out_uv

* ---- operating point against rest ----------------------------------------------
* As in chain_ac: 30 us of transient from the operating point, outputs of both
* stages against vcm at its start, drift of the four servo outputs from 10 us on.
save outp outn o1p o1n vcm ctl1p ctl1n ctl2p ctl2n
option noinit
tran 0.5u 30u 0 0.5u
let drift_v = 0
foreach node ctl1p ctl1n ctl2p ctl2n
  let moved = v($node) - v($node)[0]
  meas tran moved_10us find moved at=10u
  meas tran moved_30us find moved at=30u
  let drift_v = max(drift_v, abs(moved_30us - moved_10us))
end
let out_vcm_v = max(abs(v(outp)[0] - v(vcm)[0]), abs(v(outn)[0] - v(vcm)[0]))
let stage1_vcm_v = max(abs(v(o1p)[0] - v(vcm)[0]), abs(v(o1n)[0] - v(vcm)[0]))
let out_vcm_mv = 1000 * out_vcm_v
let stage1_vcm_mv = 1000 * stage1_vcm_v
let servo_drift_v_per_s = drift_v / 20u
print out_vcm_mv stage1_vcm_mv servo_drift_v_per_s
.endc
.end
