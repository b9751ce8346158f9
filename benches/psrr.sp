* psrr: input-referred supply rejection at 10 kHz
* ------------------------------------------------------------------------------
* psrr.sp                  supply rejection at 10 kHz
* ------------------------------------------------------------------------------
.include blocks/pc_core.spice
.include benches/small_signal.inc

* ---- input, 1.6 V common mode through the sensor resistance --------------------
VCM    cm    0       1.6
VIP    sp    cm      dc 0 ac 0.5
VIN    sn    cm      dc 0 ac -0.5
RSP    sp    inp     1k
RSN    sn    inn     1k

* ---- device under test, loops closed -------------------------------------------
XCORE  inp inn outp outn ctlp ctln ctlp ctln vcm vcasn vcasp vbp vtail vbn
+      itail1 itail2 vdd vdd vss  pc_core

.control
set num_threads=1

* The servo nodes need a long pseudo-transient for their operating point.
* As in the loop bench: with trap the pseudo-transient ended in NaN at every
* node in one mismatch sample at tt on the extracted core (a signoff run of
* the work tree). Gear and a shunt from each node to ground carry it through,
* at 0.1 pS as in the loop bench.
option method=gear rshunt=1e13
optran 0 0 0 10u 100m 0

* ---- rejection at each corrected input offset --------------------------------
* With an offset corrected the injectors carry unequal currents, so the halves
* no longer cancel the supply. The worst of 0 and plus and minus 25 mV counts.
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
* As in the ac bench: a 30 us transient from the operating point, without uic.
* It runs at the last offset, -25 mV, one of the two that load the injectors
* unequally.
save outp outn vcm ctlp ctln
option noinit
tran 0.5u 30u 0 0.5u
let ctlp_moved = v(ctlp) - v(ctlp)[0]
let ctln_moved = v(ctln) - v(ctln)[0]
meas tran ctlp_moved_10us_v find ctlp_moved at=10u
meas tran ctlp_moved_30us_v find ctlp_moved at=30u
meas tran ctln_moved_10us_v find ctln_moved at=10u
meas tran ctln_moved_30us_v find ctln_moved at=30u
let out_vcm_v = max(abs(v(outp)[0] - v(vcm)[0]), abs(v(outn)[0] - v(vcm)[0]))
let drift_v = max(abs(ctlp_moved_30us_v - ctlp_moved_10us_v), abs(ctln_moved_30us_v - ctln_moved_10us_v))
let out_vcm_mv = 1000 * out_vcm_v
let servo_drift_v_per_s = drift_v / 20u
print out_vcm_mv servo_drift_v_per_s
.endc
.end
