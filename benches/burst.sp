* burst: recovery of the output after an input burst that clips it
* ------------------------------------------------------------------------------
* burst.sp                 output recovery after a clipping burst
* ------------------------------------------------------------------------------
.include blocks/pc_core.spice
.include benches/small_signal.inc

.param burst    = 20m
.param t_start  = 200u
.param t_length = 1m
.param t_end    = 5m
.param band     = 10m
.param cload    = 2p

* ---- input: 20 kHz burst of 20 periods ------------------------------------------
* The second source starts in antiphase one whole number of periods later, so
* the two cancel from the end of the burst on.
VCM    cm    0       1.6
VBP    sp1   cm      sin(0 {burst/2}  20k {t_start})
VEP    sp    sp1     sin(0 {-burst/2} 20k {t_start+t_length})
VBN    sn1   cm      sin(0 {-burst/2} 20k {t_start})
VEN    sn    sn1     sin(0 {burst/2}  20k {t_start+t_length})
RSP    sp    inp     1k
RSN    sn    inn     1k

XCORE  inp inn outp outn ctlp ctln ctlp ctln vcm vcasn vcasp vbp vtail vbn
+      itail1 itail2 vdd vdd vss  pc_core

* ---- servo tails' wire loads, as in purecouple.spice ---------------------------
* The output common mode's drop during the burst grows with the load on these
* nodes, so the deck carries the top level's estimate.
CWT1   itail1 vss  30f
CWT2   itail2 vss  30f

.csparam t_start={t_start} t_stop={t_start+t_length} t_end={t_end} band={band}
.csparam t_rest={t_start-1u} t_base={t_start-51u}
.csparam t_cm={t_start+t_length+100u}

.control
set num_threads=1

* Gear and 0.1 pS from each node to ground, as in the loop bench. With trap
* the clipped run stopped with a time step too small during the burst, and
* 1 pS held the outputs 8.65 mV below vcm before it (Design failures,
* section 11).
* The 20 ns step resolves the output's decay after the burst, whose time
* constant is 0.7 to 0.9 us at tt. With 1 pS at tt a 0.5 us step read the
* recovery 0.4 us short. At tt a 10 ns step reads the recovery and the common
* mode as 20 ns does, within 1 ns and 0.01 mV.
option method=gear rshunt=1e13
optran 0 0 0 10u 100m 0
tran 20n $&t_end 0 20n

* ---- operating point against rest ----------------------------------------------
* The burst starts from the pseudo-transient's operating point, so the outputs
* against vcm and the servo outputs' drift over 50 us, both read up to 1 us
* before the burst, show that point at rest. The burst's start is no time
* point, and a read at it interpolates into the burst's first step.
let ctlp_moved = v(ctlp) - v(ctlp)[0]
let ctln_moved = v(ctln) - v(ctln)[0]
meas tran ctlp_base_v find ctlp_moved at=$&t_base
meas tran ctlp_rest_v find ctlp_moved at=$&t_rest
meas tran ctln_base_v find ctln_moved at=$&t_base
meas tran ctln_rest_v find ctln_moved at=$&t_rest
let outp_vcm = v(outp) - v(vcm)
let outn_vcm = v(outn) - v(vcm)
meas tran outp_vcm_v find outp_vcm at=$&t_rest
meas tran outn_vcm_v find outn_vcm at=$&t_rest
let out_vcm_mv = 1000 * max(abs(outp_vcm_v), abs(outn_vcm_v))
let drift_v = max(abs(ctlp_rest_v - ctlp_base_v), abs(ctln_rest_v - ctln_base_v))
let servo_drift_v_per_s = drift_v / ($&t_rest - $&t_base)
print out_vcm_mv servo_drift_v_per_s

* ---- baseline and recovery ------------------------------------------------------
let vout = v(outp) - v(outn)
meas tran baseline avg vout from=$&t_base to=$&t_rest
meas tran swing_max max vout from=$&t_start to=$&t_stop
meas tran swing_min min vout from=$&t_start to=$&t_stop
let error = abs(vout - baseline)
meas tran settled when error=$&band cross=last from=$&t_stop to=$&t_end
let recovery_us = (settled - $&t_stop) * 1e6
let clipped_v = swing_max - swing_min
print recovery_us clipped_v

* ---- output common mode against vcm ---------------------------------------------
* The figures are how far the common mode lies below vcm: its greatest drop
* during the burst and what is left 100 us after the burst ends.
let cm_low = v(vcm) - (v(outp) + v(outn)) / 2
meas tran cm_drop max cm_low from=$&t_start to=$&t_stop
meas tran cm_left find cm_low at=$&t_cm
let cm_drop_mv = cm_drop * 1e3
let cm_left_mv = cm_left * 1e3
print cm_drop_mv cm_left_mv

set wr_singlescale
set wr_vecnames
wrdata burst.dat vout
.endc
.end
