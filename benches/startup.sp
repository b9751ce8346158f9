* startup: settling from reset with the injector gates at either rail
* ------------------------------------------------------------------------------
* startup.sp               reset settling from either rail
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple.spice
.include blocks/pc_core.spice

* ---- sequence ------------------------------------------------------------------
.param t_ramp     = 10u
.param t_stop     = 400u
.param t_step_max = 0.5u
.param start_rail = 0
.param cload      = 2p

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

* ---- injector gates held at one rail through the ramp --------------------------
* An initial condition alone does not hold: the gate starts above an unpowered
* vdd, its drain junctions clamp it within nanoseconds, and the Miller cap
* starts charged. Switches hold both gates at the rail until the ramp ends.
VRAIL  rail      0    pwl(0 0 {t_ramp} {start_rail*vdd})
VHOLD  hold      0    pwl(0 1 {t_ramp} 1 {t_ramp+10n} 0)
SHP    xtop.ctlp  rail  hold  0  hold_switch
SHN    xtop.ctln  rail  hold  0  hold_switch
.model hold_switch sw(vt=0.5 vh=0 ron=10 roff=1e14)

.csparam t_stop={t_stop} t_step_max={t_step_max} t_ramp={t_ramp}

.control
set num_threads=1
option method=gear
save outp outn xtop.vcm xtop.ctlp xtop.ctln

* ---- gates from ground, then from the top rail ---------------------------------
* A run whose outputs are not within 5 mV of vcm at its end defines no figure,
* so the print below stops with an error rather than report an early crossing.
foreach rail 0 1
  alterparam start_rail = $rail
  reset
  tran $&t_step_max $&t_stop 0 $&t_step_max uic
  let errp = abs(v(outp) - v(xtop.vcm))
  let errn = abs(v(outn) - v(xtop.vcm))
  let err = (errp + errn + abs(errp - errn)) / 2
  meas tran gate_p_hold_v find v(xtop.ctlp) at=$&t_ramp
  meas tran gate_n_hold_v find v(xtop.ctln) at=$&t_ramp
  meas tran err_end find err at=$&t_stop
  if err_end < 5m
    meas tran settle when err=5m cross=last
    set settle_$rail = "$&settle"
  end
end

* ---- settling times ------------------------------------------------------------
let startup_low_us  = $settle_0 * 1e6
let startup_high_us = $settle_1 * 1e6
let startup_us = startup_low_us
if startup_high_us > startup_low_us
  let startup_us = startup_high_us
end
print startup_low_us startup_high_us startup_us
rusage totiter tranpoints trantime
.endc
.end
