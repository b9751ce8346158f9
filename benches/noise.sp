* noise: input-referred noise estimate, 1 kHz to 100 kHz
* ------------------------------------------------------------------------------
* noise.sp                 input-referred noise estimate
* ------------------------------------------------------------------------------
.include blocks/pc_core.spice
.include benches/small_signal.inc

* ---- input, 1.6 V common mode through the sensor resistance --------------------
VCM    cm    0       1.6
VIP    sp    cm      dc 0 ac 1
VIN    sn    cm      dc 0
RSP    sp    inp     1k
RSN    sn    inn     1k

* ---- device under test, loops closed -------------------------------------------
XCORE  inp inn outp outn ctlp ctln ctlp ctln vcm vcasn vcasp vbp vtail vbn
+      itail1 itail2 vdd vdd vss  pc_core

.control
set num_threads=1

* The servo nodes need a long pseudo-transient for their operating point.
optran 0 0 0 10u 100m 0

* The pulses that clock the servo tails are absent here, so this is the
* small-signal estimate of a clocked circuit. It includes the 1 kOhm source
* resistances.
noise v(outp, outn) vip dec 20 1k 100k
setplot noise2
let vn_uv = inoise_total * 1e6
let vn_out_uv = onoise_total * 1e6
print vn_uv vn_out_uv
.endc
.end
