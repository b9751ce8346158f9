* chain_ac: differential gain and upper -3 dB frequency of the chain
* ------------------------------------------------------------------------------
* chain_ac.sp              gain and bandwidth of both stages
* ------------------------------------------------------------------------------
.include blocks/pc_core.spice
.include blocks/pc_core2.spice
.include benches/chain_signal.inc
.include benches/chain_nodeset.inc

* ---- input, 1.6 V common mode through the sensor resistance --------------------
VCM    cm    0       1.6
VIP    sp    cm      dc 0 ac 0.5
VIN    sn    cm      dc 0 ac -0.5
RSP    sp    inp     1k
RSN    sn    inn     1k

.control
set num_threads=1

* The operating point comes from the reset tails' pseudo-transient and
* Newton from its nodesets (chain_rest.inc). The 100 ms pseudo-transient of
* purecouple's ac bench took 3 minutes a run here, in 1 us steps, since with
* 10 us steps it stopped with a time step too small as the window's
* comparators settled.
.include benches/chain_rest.inc

ac dec 40 10 10meg
let vd = db(v(outp) - v(outn))
let vd1 = db(v(o1p) - v(o1n))
meas ac gain_db find vd at=20e3
meas ac stage1_gain_db find vd1 at=20e3
meas ac gain_peak max vd
let g3 = gain_peak - 3
meas ac f3db_hz when vd=g3 fall=last
meas ac fhp_hz when vd=g3 rise=1
let stage2_gain_db = gain_db - stage1_gain_db

* ---- passband peak over the 20 kHz gain ----------------------------------------
let peak_db = gain_peak - gain_db
print peak_db stage2_gain_db

set wr_singlescale
set wr_vecnames
wrdata chain_ac_response.dat vd vd1

* ---- operating point against rest ----------------------------------------------
* As in purecouple's ac bench: 30 us of transient from the operating point,
* the outputs of both stages against vcm at its start and the drift of the
* four servo outputs from 10 us on.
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
