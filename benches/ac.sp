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
* loop and psrr benches (Design failures, section 9).
option method=gear rshunt=1e12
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
.endc
.end
