* whole: the whole circuit at 20 kHz after reset with a 20 mV input offset
* ------------------------------------------------------------------------------
* whole.sp                 whole circuit in normal or test mode
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple.spice
.include blocks/pc_core.spice

* ---- sequence ------------------------------------------------------------------
* The offset is there from power-up, so the reset-mode servos remove it before
* release. The test input stays at test_mode, which make typ sets, for the
* whole run.
.param vos       = 20m
.param cload     = 2p
.param t_ramp    = 10u
.param t_release = 160u
.param t_tone    = 960u
.param t_end     = 1200u
.param tone      = 0.5m

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_src   0    pwl(0 0 {t_ramp} {vdd})
RDD    vdd_src   vdd  1m
CDD    vdd       vss  1n
VDDL   vdd_logic 0    pwl(0 0 {t_ramp} {vdd_logic})
VDDB   vdd_buf   0    pwl(0 0 {t_ramp} {vdd_logic})
VSS    vss       0    0
IREF   vdd       iref pwl(0 0 {t_ramp} 1u)
RREF   vdd       iref 1g

* ---- input: 1.6 V common mode, offset step, 20 kHz tone ------------------------
VCM    cm        0    pwl(0 0 {t_ramp} 1.6)
VOSP   op        cm   pwl(0 0 {t_ramp} {vos/2})
VOSN   on        cm   pwl(0 0 {t_ramp} {-vos/2})
VTP    sp        op   sin(0 {tone/2} 20k {t_tone})
VTN    sn        on   sin(0 {-tone/2} 20k {t_tone})
RSP    sp        inp  1k
RSN    sn        inn  1k

* ---- 50 MHz clock, digital -----------------------------------------------------
* A constant control voltage keeps the oscillator off the analog time axis.
VCTL   ctl       0    0.5
ACLK   ctl       clk  osc50
.model osc50 d_osc(cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5
+                  init_phase=0 rise_delay=50p fall_delay=50p)

* ---- reset and test ------------------------------------------------------------
VRST   rst_a     0    pwl(0 0 {t_release} 0 {t_release+1n} 1)
VTST   test_a    0    dc {test_mode}
ACTL   [rst_a test_a]  [rst_n test]  bridge_in
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=50p fall_delay=50p)

* ---- logic ---------------------------------------------------------------------
* The first node of each vector is the most significant bit of the port.
ALOG   [clk rst_n test]  [pulse_d]  pc_pulse_model
.model pc_pulse_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pc_pulse.vvp"]
ADAC   [pulse_d]  [pulse_l]  bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+                            t_rise=100p t_fall=100p)
XBUF   pulse     pulse_l  vdd_buf  vss  sg13g2_buf_2

* ---- device under test ---------------------------------------------------------
XTOP   inp inn outp outn iref pulse vdd vdd_logic vss  purecouple

* ---- loads and wiring ----------------------------------------------------------
CLP    outp      vss  {cload}
CLN    outn      vss  {cload}
CWP    pulse     vss  10f

.csparam t_release={t_release} t_end={t_end} t_gain={t_tone+40u}
.csparam t_quiet={t_tone-40u} t_tone={t_tone}

.control
set num_threads=1

* reltol stays at its default. At 1e-4 the first edge out of the dac bridge
* ends the run with a timestep too small inside pc_lshift.
* XSPICE cuts trtol to 1, which doubles the run for no change in the figures.
* With 1 ohm at the supply, gear and trap alike stopped one run in five with a
* time step too small at a test-mode pulse. A stiff supply and trap ran every
* sample through.
option method=trap xtrtol=7
save outp outn xtop.vcm inp inn vdd#branch

* d_cosim can't step back. Steps above 10 ns let the analog solver retreat past
* the logic after a pulse edge, and Icarus stops with a time reversal.
tran 100n $&t_end 0 10n uic

* ---- start-up and pre-check ----------------------------------------------------
let errp = abs(v(outp) - v(xtop.vcm))
let errn = abs(v(outn) - v(xtop.vcm))
meas tran settle_p when errp=5m cross=last from=0 to=$&t_release
meas tran settle_n when errn=5m cross=last from=0 to=$&t_release

* ---- output offset before the tone ---------------------------------------------
let vout = v(outp) - v(outn)
meas tran offset_avg avg vout from=$&t_quiet to=$&t_tone
let offset_mv = abs(offset_avg) * 1e3

* ---- supply current ------------------------------------------------
meas tran idd_avg avg vdd#branch from=$&t_gain to=$&t_end
let idd_ua = -idd_avg * 1e6
let startup_outp_us = settle_p * 1e6
let startup_outn_us = settle_n * 1e6
print startup_outp_us startup_outn_us offset_mv idd_ua

set wr_singlescale
set wr_vecnames
wrdata tester.dat v(outp) v(outn) v(xtop.vcm) v(inp) v(inn)
rusage totiter tranpoints trantime
.endc
.end
