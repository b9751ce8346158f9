* pulse: pc_pulse through d_cosim, a kit buffer and pc_lshift
* ------------------------------------------------------------------------------
* pulse.sp                 logic pulse through the level shifter
* ------------------------------------------------------------------------------

* ---- supplies ------------------------------------------------------------------
VDD    vdd       0    {vdd}
VDDL   vdd_logic 0    {vdd_logic}
VDDB   vdd_buf   0    {vdd_logic}
VSS    vss       0    0

* ---- 50 MHz clock, digital -----------------------------------------------------
* A constant control voltage keeps the oscillator off the analog time axis.
VCTL   ctl       0    0.5
ACLK   ctl  clk  osc50
.model osc50 d_osc(cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5
+                  init_phase=0 rise_delay=50p fall_delay=50p)

* ---- reset and test ------------------------------------------------------------
* rst_n rises 5 ns after a clock edge and the logic holds the pulse for
* t_stretch more. Test rises after three normal periods.
.param t_stretch = 150u
VRST   rst_a     0    pwl(0 0 2.005u 0 2.006u 1)
VTST   test_a    0    pwl(0 0 {t_stretch+17.605u} 0 {t_stretch+17.606u} 1)
ACTL   [rst_a test_a]  [rst_n test]  bridge_in
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=50p fall_delay=50p)

* ---- logic ---------------------------------------------------------------------
* The first node of each vector is the most significant bit of the port.
ALOG   [clk rst_n test]  [pulse_d]  pc_pulse_model
.model pc_pulse_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pc_pulse.vvp"]

* ---- logic pulse onto vdd_logic ------------------------------------------------
* A one-way bidi bridge posts breakpoints at both ends of its edge, as in the
* whole-circuit benches (Design failures, section 3).
ADAC   [pulse_l]  [pulse_d]  bridge_out
.model bridge_out bidi_bridge(direction=0 out_low=0 out_high={vdd_logic}
+                             t_rise=100p t_fall=100p)
XBUF   in   pulse_l  vdd_buf  vss  sg13g2_buf_2

* ---- device under test ---------------------------------------------------------
XDUT   in   phi  phib  vdd_logic  vdd  vss  pc_lshift

* ---- divider switch gates ------------------------------------------------------
* The chain drives a second divider.
.param dividers = 1
CGP    phi   vss  {dividers*20f}
CGN    phib  vss  {dividers*20f}

* ---- wire load estimates -------------------------------------------------------
CWIN   in    vss  5f
CWP    phi   vss  10f
CWN    phib  vss  10f

.csparam vhalf={vdd/2} vlhalf={vdd_logic/2} vhigh={0.9*vdd} vlow={0.1*vdd}
.csparam t_hold={t_stretch+2u} t_normal={t_stretch+2.1u} t_test={t_stretch+18.3u}
.csparam t_end={t_stretch+19.8u} t_idle0={t_stretch+9u} t_idle1={t_stretch+12u}
.control
set num_threads=1
option method=gear reltol=1e-4
save phi phib pulse_l vdd#branch

* Keep the step at 1 ns or less. With 2 ns or more the first edge out of the dac
* bridge that the bench used before stopped the run (timestep too small in
* pc_lshift) at reltol 1e-4.
tran 10n $&t_end 0 1n

* ---- reset ---------------------------------------------------------------------
meas tran phi_reset_min min v(phi) from=0.5u to=$&t_hold
meas tran phib_reset_max max v(phib) from=0.5u to=$&t_hold
let reset_high = (phi_reset_min gt vhigh) & (phib_reset_max lt vlow)

* ---- normal mode, first two pulses ---------------------------------------------
* Each figure is a trig and targ pair, since meas keeps seven digits and a time
* after the stretch would then resolve only 0.1 ns.
meas tran logic_width trig v(pulse_l) val=vlhalf rise=1 td=$&t_normal
+                     targ v(pulse_l) val=vlhalf fall=1 td=$&t_normal
meas tran phi_width   trig v(phi) val=vhalf rise=1 td=$&t_normal
+                     targ v(phi) val=vhalf fall=1 td=$&t_normal
meas tran overlap_rise trig v(phi) val=vhalf rise=1 td=$&t_normal
+                      targ v(phib) val=vhalf fall=1 td=$&t_normal
meas tran overlap_fall trig v(phib) val=vhalf rise=1 td=$&t_normal
+                      targ v(phi) val=vhalf fall=1 td=$&t_normal
meas tran period_normal trig v(phi) val=vhalf rise=1 td=$&t_normal
+                       targ v(phi) val=vhalf rise=2 td=$&t_normal
* Overlap of phi and phib is positive and a gap negative; skew and width
* change are magnitudes.
let width_ns         = phi_width*1e9
let width_change_ns  = abs(width_ns - logic_width*1e9)
let overlap_rise_ns  = overlap_rise*1e9
let overlap_fall_ns  = overlap_fall*1e9
let skew_rise_ns     = abs(overlap_rise_ns)
let skew_fall_ns     = abs(overlap_fall_ns)
let period_normal_ns = period_normal*1e9

* ---- test mode -----------------------------------------------------------------
meas tran period_test trig v(phi) val=vhalf rise=1 td=$&t_test
+                     targ v(phi) val=vhalf rise=2 td=$&t_test
meas tran width_test  trig v(phi) val=vhalf rise=1 td=$&t_test
+                     targ v(phi) val=vhalf fall=1 td=$&t_test
let period_test_ns = period_test*1e9
let width_test_ns  = width_test*1e9

* ---- static supply current, between pulses -------------------------------------
meas tran idd_avg avg vdd#branch from=$&t_idle0 to=$&t_idle1
let idd_static_pa = abs(idd_avg)*1e12

print reset_high width_ns width_change_ns overlap_rise_ns overlap_fall_ns
print skew_rise_ns skew_fall_ns period_normal_ns period_test_ns width_test_ns idd_static_pa
rusage totiter tranpoints trantime
.endc
.end
