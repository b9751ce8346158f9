* ------------------------------------------------------------------------------
* whole_stimulus.inc       supplies, clock, reset, logic bridge and loads
* ------------------------------------------------------------------------------
* The deck sets t_ramp, t_release, t_tone, tone and ripple, and drives op, on
* and test_a. The circuit include sets t_stretch, the logic's pc_pulse_model
* and the device XTOP.

* ---- supplies and reference ----------------------------------------------------
VDD    vdd_ramp  0    pwl(0 0 {t_ramp} {vdd})
VRIP   vdd_src   vdd_ramp  sin(0 {ripple} 10k {t_tone})
RDD    vdd_src   vdd  1
CDD    vdd       vss  1n
VDDL   vdd_logic 0    pwl(0 0 {t_ramp} {vdd_logic})
VDDB   vdd_buf   0    pwl(0 0 {t_ramp} {vdd_logic})
VSS    vss       0    0
IREF   vdd       iref pwl(0 0 {t_ramp} 1u)
RREF   vdd       iref 1g

* ---- input: 1.6 V common mode, 20 kHz tone -------------------------------------
.param vin_cm    = 1.6
VCM    cm        0    pwl(0 0 {t_ramp} {vin_cm})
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
* The logic holds the pulse high for t_stretch after rst_n rises, so the
* divider leaves reset at t_release. A deck that sets t_rerun pulls rst_n low
* again there for t_rerun_low.
.param t_rerun     = 0
.param t_rerun_low = 2u
.if (t_rerun > 0)
VRST   rst_a     0    pwl(0 0 {t_release-t_stretch} 0 {t_release-t_stretch+1n} 1
+                         {t_rerun} 1 {t_rerun+1n} 0 {t_rerun+t_rerun_low} 0
+                         {t_rerun+t_rerun_low+1n} 1)
.else
VRST   rst_a     0    pwl(0 0 {t_release-t_stretch} 0 {t_release-t_stretch+1n} 1)
.endif
ACTL   [rst_a test_a]  [rst_n test]  bridge_in
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=50p fall_delay=50p)

* ---- logic ---------------------------------------------------------------------
* The first node of each vector is the most significant bit of the port.
ALOG   [clk rst_n test]  [pulse_d]  pc_pulse_model

* A one-way bidi bridge posts breakpoints at both ends of its edge. The dac
* bridge posts one at the start only, so one solve had to flip the buffer and
* the level shifter's latch, and at some edges it ended in NaN and a time step
* too small (Design failures, section 3).
ADAC   [pulse_l]  [pulse_d]  bridge_out
.model bridge_out bidi_bridge(direction=0 out_low=0 out_high={vdd_logic}
+                             t_rise=100p t_fall=100p)
XBUF   pulse     pulse_l  vdd_buf  vss  sg13g2_buf_2

* ---- loads and wiring ----------------------------------------------------------
CLP    outp      vss  {cload}
CLN    outn      vss  {cload}
CWP    pulse     vss  10f
