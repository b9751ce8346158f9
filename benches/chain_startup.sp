* chain_startup: settling in reset from railed integrators, both stages
* ------------------------------------------------------------------------------
* chain_startup.sp         reset settling of the chain from railed servos
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple_chain.spice
.include blocks/pc_core.spice
.include blocks/pc_core2.spice

* ---- sequence ------------------------------------------------------------------
* As purecouple's start-up bench, with all four servos held through the ramp
* and the rated 25 mV of input offset of either sign from power-up.
.param t_ramp     = 10u
.param t_stop     = 350u
.param t_free     = 300u
* Steps of 0.1 us. At 0.25 us, as in purecouple's bench, two of nine runs at
* slow stopped with a time step too small in reset, 64 and 75 us in, and a
* rerun with every node saved ran through (Design failures, section 19).
.param t_step_max = 0.1u
.param cload      = 2p
.param offset     = 0

* ---- integrator state ----------------------------------------------------------
.param hold_gate  = 0
.param gate_level = 0
.param hold_plate = 0
.param plate_1p   = 0
.param plate_1n   = 0
.param plate_2p   = 0
.param plate_2n   = 0

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_src   0    pwl(0 0 {t_ramp} {vdd})
RDD    vdd_src   vdd  1
CDD    vdd       vss  1n
VDDL   vdd_logic 0    pwl(0 0 {t_ramp} {vdd_logic})
VSS    vss       0    0
IREF   vdd       iref pwl(0 0 {t_ramp} 1u)
RREF   vdd       iref 1g

* ---- input offset through the sensor resistance ---------------------------------
VCM    cm        0    pwl(0 0 {t_ramp} 1.6)
VOSP   sp        cm   pwl(0 0 {t_ramp} {offset/2})
VOSN   sn        cm   pwl(0 0 {t_ramp} {-offset/2})
RSP    sp        inp  1k
RSN    sn        inn  1k

* ---- reset: pulse held high ----------------------------------------------------
XBUF   pulse     vdd_logic  vdd_logic  vss  sg13g2_buf_2

* ---- device under test ---------------------------------------------------------
XTOP   inp inn outp outn iref pulse vdd vdd_logic vss  purecouple_chain

* ---- loads and wiring ----------------------------------------------------------
CLP    outp      vss  {cload}
CLN    outn      vss  {cload}
CWP    pulse     vss  10f

* ---- integrator charge held through the ramp -----------------------------------
* Both plates of each Cc are held, as in purecouple's start-up bench: the gate
* (the servo output) and z (xsp_z and xsn_z in the extracted core, xsp.z and
* xsn.z in pc_core2).
VGATE  gate_rail  0   pwl(0 0 {t_ramp} {gate_level*vdd})
VPL1P  plate1p    0   pwl(0 0 {t_ramp} {plate_1p})
VPL1N  plate1n    0   pwl(0 0 {t_ramp} {plate_1n})
VPL2P  plate2p    0   pwl(0 0 {t_ramp} {plate_2p})
VPL2N  plate2n    0   pwl(0 0 {t_ramp} {plate_2n})
VHG    hold_g     0   pwl(0 {hold_gate}  {t_ramp} {hold_gate}  {t_ramp+10n} 0)
VHZ    hold_z     0   pwl(0 {hold_plate} {t_ramp} {hold_plate} {t_ramp+10n} 0)
SH1P   xtop.ctl1p          gate_rail  hold_g  0  hold_switch
SH1N   xtop.ctl1n          gate_rail  hold_g  0  hold_switch
SH2P   xtop.ctl2p          gate_rail  hold_g  0  hold_switch
SH2N   xtop.ctl2n          gate_rail  hold_g  0  hold_switch
SZ1P   xtop.xcore.xsp_z    plate1p    hold_z  0  hold_switch
SZ1N   xtop.xcore.xsn_z    plate1n    hold_z  0  hold_switch
SZ2P   xtop.xcore2.xsp.z   plate2p    hold_z  0  hold_switch
SZ2N   xtop.xcore2.xsn.z   plate2n    hold_z  0  hold_switch
.model hold_switch sw(vt=0.5 vh=0 ron=10 roff=1e14)

.csparam t_stop={t_stop} t_free={t_free} t_step_max={t_step_max} t_ramp={t_ramp}
.csparam t_check={t_stop-100u}
.csparam supply={vdd}

.control
set num_threads=1
option method=gear
save outp outn xtop.vcm xtop.ctl1p xtop.ctl1n xtop.ctl2p xtop.ctl2n
+    xtop.xcore.xsp_z xtop.xcore.xsn_z xtop.xcore2.xsp.z xtop.xcore2.xsn.z

* ---- working points of z -------------------------------------------------------
* Nothing held: each plate's voltage after settling in reset is the state of an
* integrator that has only just railed. A plate outside 0.1 V to vdd - 0.1 V,
* or a name that misses it and reads 0 V, leaves its working point unset and
* stops the run with an error.
reset
tran $&t_step_max $&t_free 0 $&t_step_max uic
let plate_low  = 0.1
let plate_high = $&supply - 0.1
foreach plate xcore.xsp_z xcore.xsn_z xcore2.xsp.z xcore2.xsn.z
  meas tran working find v(xtop.$plate) at=$&t_free
  if working > plate_low & working < plate_high
    set working_$plate = "$&working"
  end
end
let working_check = $working_xcore.xsp_z + $working_xcore.xsn_z + $working_xcore2.xsp.z + $working_xcore2.xsn.z

* ---- railed low, railed high, saturated low, saturated high, each offset sign ---
alterparam hold_gate = 1
alterparam hold_plate = 1
foreach side 1 2
  if $side = 1
    alterparam offset = 25m
  else
    alterparam offset = -25m
  end
  foreach state 1 2 3 4
    if $state = 1 | $state = 2
      alterparam plate_1p = $working_xcore.xsp_z
      alterparam plate_1n = $working_xcore.xsn_z
      alterparam plate_2p = $working_xcore2.xsp.z
      alterparam plate_2n = $working_xcore2.xsn.z
    end
    if $state = 1 | $state = 3
      alterparam gate_level = 0
    else
      alterparam gate_level = 1
    end
    if $state = 3
      alterparam plate_1p = $&supply
      alterparam plate_1n = $&supply
      alterparam plate_2p = $&supply
      alterparam plate_2n = $&supply
    end
    if $state = 4
      alterparam plate_1p = 0
      alterparam plate_1n = 0
      alterparam plate_2p = 0
      alterparam plate_2n = 0
    end
    reset
    tran $&t_step_max $&t_stop 0 $&t_step_max uic

    * Settling is read against each output's level at the end of the run, as
    * in purecouple's start-up bench, since under mismatch stage 2's servos
    * hold the outputs a few millivolts from vcm. A run whose outputs still
    * move by 1 mV over its last 100 us, or rest more than 15 mV from vcm,
    * defines no figure, so the print below stops with an error.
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
    if moved < 1m & rest < 15m
      meas tran settle when err=5m cross=last
      set settle_$state$side = "$&settle"
    end
  end
end

* ---- settling times ------------------------------------------------------------
* States 1 to 4 are railed low, railed high, saturated low and saturated
* high; side 1 holds +25 mV and side 2 -25 mV.
let times = vector(8)
let times[0] = $settle_11
let times[1] = $settle_21
let times[2] = $settle_31
let times[3] = $settle_41
let times[4] = $settle_12
let times[5] = $settle_22
let times[6] = $settle_32
let times[7] = $settle_42
let startup_us = vecmax(times) * 1e6
print times
print startup_us
rusage totiter tranpoints trantime
.endc
.end
