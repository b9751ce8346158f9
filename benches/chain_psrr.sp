* chain_psrr: input-referred supply rejection of the chain at 10 kHz
* ------------------------------------------------------------------------------
* chain_psrr.sp            supply rejection of the chain at 10 kHz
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
.include benches/chain_rest.inc

* ---- rejection at each corrected input offset ----------------------------------
* As in purecouple's psrr bench, the worst of 0 and plus and minus 25 mV
* counts, since with an offset corrected the halves no longer cancel the
* supply. Each offset's operating point is found by Newton from the nodesets
* at zero offset.
setplot const
let step = 0
foreach offset 0 25e-3 -25e-3
  let side = $offset / 2
  let side_n = -side
  alter @vip[dc] = side
  alter @vin[dc] = side_n
  alter @vip[acmag] = 0.5
  alter @vin[acmag] = -0.5
  alter @vdd[acmag] = 0
  ac lin 1 10k 10k
  let gain = mag(v(outp) - v(outn))
  set gain_$&step = "$&gain"
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  alter @vdd[acmag] = 1
  ac lin 1 10k 10k
  let supply = mag(v(outp) - v(outn))
  set supply_$&step = "$&supply"
  let step = step + 1
end

let psrr_0mv_db   = db($gain_0 / $supply_0)
let psrr_p25mv_db = db($gain_1 / $supply_1)
let psrr_n25mv_db = db($gain_2 / $supply_2)
let gain_10k_db   = db($gain_0)
let psrr_db = min(psrr_0mv_db, min(psrr_p25mv_db, psrr_n25mv_db))
print gain_10k_db psrr_0mv_db psrr_p25mv_db psrr_n25mv_db psrr_db

* ---- operating point against rest ----------------------------------------------
* As in chain_ac: 30 us of transient from the operating point, at the last
* offset, -25 mV. Outputs of both stages against vcm at its start, drift of
* the four servo outputs from 10 us on.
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
