* chain_swing: chain output swing with 30 mV of input offset
* ------------------------------------------------------------------------------
* chain_swing.sp           gain loss of the chain at full output swing
* ------------------------------------------------------------------------------
.include blocks/pc_core.spice
.include blocks/pc_core2.spice
.include benches/chain_signal.inc
.include benches/chain_nodeset.inc

* ---- tone and load -------------------------------------------------------------
* No row sets cload on this bench, so it carries its own.
.param f_tone   = 20e3
.param cycles   = 10
.param offset   = 30m
.param cload    = 2p

* ---- input: 1.6 V common mode, 30 mV offset, 20 kHz tone -----------------------
* The tone's amplitude is set in .control from the small-signal gain. The
* offset is in the netlist, so the operating point at rest already carries it.
VCM    cm    0       1.6
VIP    sp    cm      dc {offset/2}  ac 0.5   sin({offset/2}  0 {f_tone})
VIN    sn    cm      dc {-offset/2} ac -0.5  sin({-offset/2} 0 {f_tone})
RSP    sp    inp     1k
RSN    sn    inn     1k

.csparam f_tone={f_tone} offset={offset}
.csparam t_stop={cycles/f_tone} t_last={(cycles-1)/f_tone} t_max={0.005/f_tone}

.control
set num_threads=1
.include benches/chain_rest.inc

* reltol is 1e-4 as in purecouple's swing bench, where the transient gain
* wandered by a few tenths of a percent at the default.
option reltol=1e-4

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
* As in chain_ac, while the tone's amplitude is still zero.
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

* ---- tone at the same operating point, small then full -------------------------
* As in purecouple's swing bench: the last of ten cycles is measured, with the
* means removed, and a tone at 1/100 of the swing gives the transient's own
* small-signal gain for compression_pct.
save outp outn sp sn xcore2.xgain.sp xcore2.xgain.sn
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

* ---- stage 2 injector headroom -------------------------------------------------
let vsd_p = v(xcore2.xgain.sp) - v(outp)
let vsd_n = v(xcore2.xgain.sn) - v(outn)
meas tran vsd_min_p_v min vsd_p from=$&t_last to=$&t_stop
meas tran vsd_min_n_v min vsd_n from=$&t_last to=$&t_stop
print gain_loss_pct gain_change_pct compression_pct ac_tran_pct
.endc
.end
