* chain_idle: window at rest under a full tone at the chain output
* ------------------------------------------------------------------------------
* chain_idle.sp            window idle with 0.3 V peak at the chain output
* ------------------------------------------------------------------------------
.include blocks/pc_core.spice
.include blocks/pc_core2.spice
.include benches/chain_signal.inc
.include benches/chain_nodeset.inc

* ---- tone, offset and load -----------------------------------------------------
* The tester's 20 mV offset, corrected by stage 1. No row sets cload on this
* bench, so it carries its own.
.param f_tone   = 20e3
.param cycles   = 5
.param offset   = 20m
.param cload    = 2p

* ---- input: 1.6 V common mode, offset, 20 kHz tone -----------------------------
VCM    cm    0       1.6
VIP    sp    cm      dc {offset/2}  ac 0.5   sin({offset/2}  0 {f_tone})
VIN    sn    cm      dc {-offset/2} ac -0.5  sin({-offset/2} 0 {f_tone})
RSP    sp    inp     1k
RSN    sn    inn     1k

.csparam f_tone={f_tone} offset={offset}
.csparam t_stop={cycles/f_tone} t_last={(cycles-1)/f_tone}

.control
set num_threads=1
.include benches/chain_rest.inc

* ---- tone for 0.3 V peak at the chain output -----------------------------------
ac lin 1 $&f_tone $&f_tone
let gain_ss = mag(v(outp) - v(outn))
let amplitude = 0.3 / (2 * gain_ss)
let amplitude_n = -amplitude
let offset_side = offset / 2
set offset_p = "$&offset_side"
let offset_side = -offset / 2
set offset_n = "$&offset_side"
alter @vip[sin] = [ $offset_p $&amplitude $&f_tone ]
alter @vin[sin] = [ $offset_n $&amplitude_n $&f_tone ]

* ---- hold over the tone --------------------------------------------------------
* From the operating point at rest, so the window sees the settled stage 1
* with the tone on top.
save outp outn o1p o1n xwin.hold vdd
tran 0.5u $&t_stop 0 0.5u
let vd = abs(v(outp) - v(outn))
let vd1 = abs(v(o1p) - v(o1n))
let hold = v(xwin.hold) / v(vdd)
meas tran out_peak_v max vd from=$&t_last to=$&t_stop
meas tran stage1_peak_v max vd1
meas tran hold_fraction max hold
let stage1_peak_mv = 1000 * stage1_peak_v
let held = hold_fraction gt 0.5
print stage1_peak_mv held
.endc
.end
