* swing: output swing with 30 mV of offset
* ------------------------------------------------------------------------------
* swing.sp                 gain loss at full output swing
* ------------------------------------------------------------------------------
.include blocks/pc_core.spice
.include benches/small_signal.inc

* ---- tone and load -------------------------------------------------------------
* No specification row sets cload on this bench, so it carries its own.
.param f_tone   = 20e3
.param cycles   = 10
.param offset   = 30m
.param cload    = 2p

* ---- input: 1.6 V common mode, 30 mV offset, 20 kHz tone ----------------------
* The tone's amplitude is set in .control from the small-signal gain.
VCM    cm    0       1.6
VIP    sp    cm      dc {offset/2}  ac 0.5   sin({offset/2}  0 {f_tone})
VIN    sn    cm      dc {-offset/2} ac -0.5  sin({-offset/2} 0 {f_tone})
RSP    sp    inp     1k
RSN    sn    inn     1k

* ---- device under test, loops closed -------------------------------------------
XCORE  inp inn outp outn ctlp ctln ctlp ctln vcm vcasn vcasp vbp vtail vbn
+      itail1 itail2 vdd vdd vss  pc_core

.csparam f_tone={f_tone} offset={offset}
.csparam t_stop={cycles/f_tone} t_last={(cycles-1)/f_tone} t_max={0.005/f_tone}

.control
set num_threads=1

* The servo nodes need a long pseudo-transient for their operating point.
* reltol is 1e-4 because at the default the transient gain wandered by a few
* tenths of a percent between netlists that differ by femtofarads, and read
* 1.01% at fast where 1e-4 reads 0.80% (Design failures, section 5).
option reltol=1e-4
optran 0 0 0 10u 100m 0

* ---- small-signal gain at the tone ---------------------------------------------
ac lin 1 $&f_tone $&f_tone
let gain_ss = mag(v(outp) - v(outn))
let gain_db = db(gain_ss)
print gain_db
set gain_small = "$&gain_ss"
let offset_side = offset / 2
set offset_p = "$&offset_side"
let offset_side = -offset / 2
set offset_n = "$&offset_side"

* ---- operating point against rest ----------------------------------------------
* As in the ac bench: a 30 us transient from the operating point, without uic,
* while the tone's amplitude is still zero.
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

* ---- tone at the same operating point, small then full -------------------------
* The tone starts from the settled operating point, and the servo's start-up
* transient decays over the first cycles, so only the last full cycle is
* measured. Means are removed before the products because the input carries
* the 30 mV offset. A tone at 1/100 of the swing gives the transient's own
* small-signal gain, which can differ from the ac figure by a few tenths of a
* percent, so compression_pct is printed beside gain_loss_pct.
foreach peak 0.003 0.3
  let amplitude = $peak / (2 * $gain_small)
  let amplitude_n = -amplitude
  alter @vip[sin] = [ $offset_p $&amplitude $&f_tone ]
  alter @vin[sin] = [ $offset_n $&amplitude_n $&f_tone ]
  tran $&t_max $&t_stop 0 $&t_max
  let vd = v(outp) - v(outn)
  let vi = v(sp) - v(sn)
  meas tran vd_mean avg vd from=$&t_last to=$&t_stop
  meas tran vi_mean avg vi from=$&t_last to=$&t_stop
  let phase = 2 * pi * f_tone * time
  let vd_sin = (vd - vd_mean) * sin(phase)
  let vd_cos = (vd - vd_mean) * cos(phase)
  let vi_sin = (vi - vi_mean) * sin(phase)
  let vi_cos = (vi - vi_mean) * cos(phase)
  meas tran out_s integ vd_sin from=$&t_last to=$&t_stop
  meas tran out_c integ vd_cos from=$&t_last to=$&t_stop
  meas tran in_s  integ vi_sin from=$&t_last to=$&t_stop
  meas tran in_c  integ vi_cos from=$&t_last to=$&t_stop
  let gain_tran = sqrt(out_s^2 + out_c^2) / sqrt(in_s^2 + in_c^2)
  set gain_last = "$&gain_tran"
  if $peak < 0.1
    set gain_small_tran = "$&gain_tran"
  end
end

* ---- gain loss -----------------------------------------------------------------
let gain_loss_pct = 100 * (1 - $gain_last / $gain_small)
let gain_change_pct = abs(gain_loss_pct)
let compression_pct = 100 * (1 - $gain_last / $gain_small_tran)
let ac_tran_pct = 100 * (1 - $gain_small_tran / $gain_small)
let vd_abs = abs(vd)
meas tran out_peak_v max vd_abs from=$&t_last to=$&t_stop

* ---- injector headroom ---------------------------------------------------------
meas tran sp_v   find v(xcore.xgain.sp) at=0
meas tran sn_v   find v(xcore.xgain.sn) at=0
meas tran ctlp_v find v(ctlp)     at=0
meas tran ctln_v find v(ctln)     at=0
let vsd_p = v(xcore.xgain.sp) - v(outp)
let vsd_n = v(xcore.xgain.sn) - v(outn)
meas tran vsd_min_p_v min vsd_p from=$&t_last to=$&t_stop
meas tran vsd_min_n_v min vsd_n from=$&t_last to=$&t_stop
print gain_loss_pct gain_change_pct compression_pct ac_tran_pct
rusage totiter tranpoints trantime
.endc
.end
