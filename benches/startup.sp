* startup: settling from reset with each servo integrator railed or saturated
* ------------------------------------------------------------------------------
* startup.sp               reset settling from railed integrators
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple.spice
.include blocks/pc_core.spice

* ---- sequence ------------------------------------------------------------------
.param t_ramp     = 10u
.param t_stop     = 450u
.param t_free     = 200u
* With 0.5 us steps one saturated run at tt stopped with a time step too
* small during the ramp, where one step held the detect timer's whole edge
* and its solve ended in NaN. At 0.25 us one of ten mismatch samples at slow
* still stopped in the ramp, and at 0.1 us none did (Design failures,
* section 19).
.param t_step_max = 0.1u
.param cload      = 2p

* ---- integrator state ----------------------------------------------------------
.param hold_gate  = 0
.param gate_level = 0
.param hold_plate = 0
.param plate_p    = 0
.param plate_n    = 0

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_src   0    pwl(0 0 {t_ramp} {vdd})
RDD    vdd_src   vdd  1
CDD    vdd       vss  1n
VDDL   vdd_logic 0    pwl(0 0 {t_ramp} {vdd_logic})
VSS    vss       0    0
IREF   vdd       iref pwl(0 0 {t_ramp} 1u)
RREF   vdd       iref 1g

* ---- input at its common mode through the sensor resistance --------------------
VCM    cm        0    pwl(0 0 {t_ramp} 1.6)
RSP    cm        inp  1k
RSN    cm        inn  1k

* ---- reset: pulse held high ----------------------------------------------------
XBUF   pulse     vdd_logic  vdd_logic  vss  sg13g2_buf_2

* ---- device under test ---------------------------------------------------------
XTOP   inp inn outp outn iref pulse vdd vdd_logic vss  purecouple

* ---- loads and wiring ----------------------------------------------------------
CLP    outp      vss  {cload}
CLN    outn      vss  {cload}
CWP    pulse     vss  10f

* ---- integrator charge held through the ramp -----------------------------------
* Cc lies between the servo output, which is the injector gate, and the plate
* z, which Rz joins to the second-stage input (xsp_z and xsn_z in the
* extracted core). Holding both plates sets the charge. An initial condition
* alone does not hold: the nodes start above an unpowered vdd and the drain
* junctions clamp them within nanoseconds. The sources ramp with the supply
* and the switches open at the end of the ramp.
VGATE  gate_rail  0   pwl(0 0 {t_ramp} {gate_level*vdd})
VPLP   plate_p    0   pwl(0 0 {t_ramp} {plate_p})
VPLN   plate_n    0   pwl(0 0 {t_ramp} {plate_n})
VHG    hold_g     0   pwl(0 {hold_gate}  {t_ramp} {hold_gate}  {t_ramp+10n} 0)
VHZ    hold_z     0   pwl(0 {hold_plate} {t_ramp} {hold_plate} {t_ramp+10n} 0)
SHP    xtop.ctlp           gate_rail  hold_g  0  hold_switch
SHN    xtop.ctln           gate_rail  hold_g  0  hold_switch
SZP    xtop.xcore.xsp_z    plate_p    hold_z  0  hold_switch
SZN    xtop.xcore.xsn_z    plate_n    hold_z  0  hold_switch
.model hold_switch sw(vt=0.5 vh=0 ron=10 roff=1e14)

.csparam t_stop={t_stop} t_free={t_free} t_step_max={t_step_max} t_ramp={t_ramp}
.csparam t_check={t_stop-100u}
.csparam supply={vdd}

.control
set num_threads=1
option method=gear
save outp outn xtop.vcm xtop.ctlp xtop.ctln xtop.xcore.xsp_z xtop.xcore.xsn_z

* ---- working point of z ---------------------------------------------------------
* Nothing held: the plate's voltage after settling in reset is the state of an
* integrator that has only just railed.
reset
tran $&t_step_max $&t_free 0 $&t_step_max uic
meas tran free_z_p_v find v(xtop.xcore.xsp_z) at=$&t_free
meas tran free_z_n_v find v(xtop.xcore.xsn_z) at=$&t_free
meas tran free_gate_p_v find v(xtop.ctlp) at=$&t_free
meas tran free_gate_n_v find v(xtop.ctln) at=$&t_free
let free_cc_p_v = free_gate_p_v - free_z_p_v
let free_cc_n_v = free_gate_n_v - free_z_n_v
print free_gate_p_v free_gate_n_v free_z_p_v free_z_n_v free_cc_p_v free_cc_n_v

* The plate is reached by its name in the extracted core, xsp_z. A name that
* misses it makes a new node that reads 0 V, so a plate outside 0.1 V to
* vdd - 0.1 V leaves its working point unset and the run stops with an error.
let plate_low  = 0.1
let plate_high = $&supply - 0.1
if free_z_p_v > plate_low & free_z_p_v < plate_high
  set working_p = "$&free_z_p_v"
end
if free_z_n_v > plate_low & free_z_n_v < plate_high
  set working_n = "$&free_z_n_v"
end
let working_check = $working_p + $working_n

* ---- states 1 to 4: railed low, railed high, saturated low, saturated high -----
* Railed: the gate at a rail with z at its working point. Saturated: the gate
* at a rail with z at the opposite one, as the second stage holds them when it
* is driven fully off, so Cc carries the largest charge.
alterparam hold_gate = 1
alterparam hold_plate = 1
foreach state 1 2 3 4
  if $state = 1
    alterparam gate_level = 0
    alterparam plate_p = $working_p
    alterparam plate_n = $working_n
  end
  if $state = 2
    alterparam gate_level = 1
    alterparam plate_p = $working_p
    alterparam plate_n = $working_n
  end
  if $state = 3
    alterparam gate_level = 0
    alterparam plate_p = $&supply
    alterparam plate_n = $&supply
  end
  if $state = 4
    alterparam gate_level = 1
    alterparam plate_p = 0
    alterparam plate_n = 0
  end
  reset
  tran $&t_step_max $&t_stop 0 $&t_step_max uic

  * Each output settles to its own level at rest, which carries its servo's
  * offset, 3 mV sigma, so under mismatch it can lie more than 5 mV from vcm.
  * Settling is therefore read against the level at the end of the run. A run
  * whose outputs still move by 1 mV over its last 100 us, or rest more than
  * the pre-check's 15 mV from vcm, defines no figure, so the print below
  * stops with an error rather than report an early crossing.
  meas tran outp_end find v(outp) at=$&t_stop
  meas tran outn_end find v(outn) at=$&t_stop
  meas tran outp_before find v(outp) at=$&t_check
  meas tran outn_before find v(outn) at=$&t_check
  meas tran vcm_end find v(xtop.vcm) at=$&t_stop
  let errp = abs(v(outp) - outp_end)
  let errn = abs(v(outn) - outn_end)
  let err = (errp + errn + abs(errp - errn)) / 2
  let moved = max(abs(outp_end - outp_before), abs(outn_end - outn_before))
  let rest = max(abs(outp_end - vcm_end), abs(outn_end - vcm_end))
  let ccp = v(xtop.ctlp) - v(xtop.xcore.xsp_z)
  let ccn = v(xtop.ctln) - v(xtop.xcore.xsn_z)
  meas tran cc_p find ccp at=$&t_ramp
  meas tran cc_n find ccn at=$&t_ramp
  set cc_p_$state = "$&cc_p"
  set cc_n_$state = "$&cc_n"
  if moved < 1m & rest < 15m
    meas tran settle when err=5m cross=last
    set settle_$state = "$&settle"
  end
end

* ---- charge held at release and settling times ---------------------------------
let cc_p_low_v            = $cc_p_1
let cc_n_low_v            = $cc_n_1
let cc_p_high_v           = $cc_p_2
let cc_n_high_v           = $cc_n_2
let cc_p_saturated_low_v  = $cc_p_3
let cc_n_saturated_low_v  = $cc_n_3
let cc_p_saturated_high_v = $cc_p_4
let cc_n_saturated_high_v = $cc_n_4
let startup_low_us            = $settle_1 * 1e6
let startup_high_us           = $settle_2 * 1e6
let startup_saturated_low_us  = $settle_3 * 1e6
let startup_saturated_high_us = $settle_4 * 1e6
let times = vector(4)
let times[0] = startup_low_us
let times[1] = startup_high_us
let times[2] = startup_saturated_low_us
let times[3] = startup_saturated_high_us
let startup_us = vecmax(times)
print cc_p_low_v cc_n_low_v cc_p_high_v cc_n_high_v
print cc_p_saturated_low_v cc_n_saturated_low_v cc_p_saturated_high_v cc_n_saturated_high_v
print startup_low_us startup_high_us startup_saturated_low_us startup_saturated_high_us
print startup_us
rusage totiter tranpoints trantime
.endc
.end
