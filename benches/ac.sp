* ac: differential gain and upper -3 dB frequency of the core
* ------------------------------------------------------------------------------
* ac.sp                    gain and bandwidth of the core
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

* Newton and stepping fail on the nanoamp servo nodes, and the default
* 10 us transient operating point stops long before the servos settle, which
* left the slow corner railed. A 100 ms pseudo-transient lets them settle.
* With trap the pseudo-transient ends in a ringing state: at tt the pair's
* two currents summed 0.25 uA short of the tail. Gear ends at rest, as in the
* loop and psrr benches (Design failures, section 9). The node shunts are
* 0.1 pS, since 1 pS held the outputs 8.6 mV below vcm at tt (Design failures, section 11).
option method=gear rshunt=1e13
optran 0 0 0 10u 100m 0

ac dec 40 10 10meg
let vd = db(v(outp) - v(outn))
meas ac gain_db find vd at=20e3
meas ac gain_peak max vd
let g3 = gain_peak - 3
meas ac f3db_hz when vd=g3 fall=last
meas ac fhp_hz when vd=g3 rise=1

* ---- passband peak over the 20 kHz gain ----------------------------------------
let peak_db = gain_peak - gain_db
print peak_db

set wr_singlescale
set wr_vecnames
wrdata ac_response.dat vd

* ---- operating point against rest ----------------------------------------------
* A pseudo-transient cut short leaves the servos slewing, and the figures above
* can still look plausible. A 30 us transient from the same operating point,
* without uic, gives the outputs against vcm at its start and the drift of the
* servo outputs. The drift is read from 10 us on, after the servo's own inner
* poles near 55 kHz have settled the step of a few microvolts that the first
* time points make. meas keeps seven digits, so it reads the movement from the
* start rather than the voltage itself.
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
