* rerun: a 2 us reset from settled normal mode, whole circuit with its logic
* ------------------------------------------------------------------------------
* rerun.sp                 short reset while running
* ------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include blocks/purecouple.spice
.include blocks/pc_core.spice

* ---- sequence ------------------------------------------------------------------
* The offset is there from power-up, so the outputs leave reset settled. At
* release their common mode moves by about 2.5 mV and returns with the
* normal-mode servo's time constant of about 100 us, while the injector
* gates stay within 0.2 mV of their reset level. Normal mode has settled one
* time constant after release, when the 2 us reset comes. The logic
* stretches it to 152 us, and the outputs are read 100 us after the second
* release.
.param t_ramp    = 10u
.param t_release = 160u
.param t_short   = 260u
.param t_read    = 512u
.param t_tone    = 1
.param tone      = 0
.param ripple    = 0

VOSP   op        cm   pwl(0 0 {t_ramp} {vos/2})
VOSN   on        cm   pwl(0 0 {t_ramp} {-vos/2})
VTST   test_a    0    dc 0

.include benches/whole_circuit.inc

* ---- short reset ---------------------------------------------------------------
* After the include, since its own default leaves rst_n high.
.param t_rerun     = {t_short}
.param t_rerun_low = 2u

.csparam t_short={t_short} t_second={t_short+t_rerun_low+t_stretch} t_read={t_read}
.csparam t_short0={t_short-10.24u} t_read0={t_read-10.24u}

.control
set num_threads=1

* As in the tester (Design failures, section 3).
option method=gear xtrtol=7 rshunt=1e13
save outp outn xtop.vcm xtop.phi xtop.holdb vdd

* d_cosim can't step back, so the step stays under the logic's output delay.
tran 100n $&t_read 0 10n uic

* ---- outputs from vcm, two normal-mode periods ---------------------------------
let errp = v(outp) - v(xtop.vcm)
let errn = v(outn) - v(xtop.vcm)
meas tran p_short avg errp from=$&t_short0 to=$&t_short
meas tran n_short avg errn from=$&t_short0 to=$&t_short
meas tran p_read avg errp from=$&t_read0 to=$&t_read
meas tran n_read avg errn from=$&t_read0 to=$&t_read
let short_outp_mv = abs(p_short) * 1e3
let short_outn_mv = abs(n_short) * 1e3
let rerun_outp_mv = abs(p_read) * 1e3
let rerun_outn_mv = abs(n_read) * 1e3
let rerun_mv = (rerun_outp_mv + rerun_outn_mv + abs(rerun_outp_mv - rerun_outn_mv)) / 2

* ---- preset and stretch in the short reset -------------------------------------
let holdb_share = v(xtop.holdb) / v(vdd)
meas tran holdb_low min holdb_share from=$&t_short to=$&t_second
let preset_holdb_pct = holdb_low * 100
let phi_half = v(xtop.phi) - v(vdd) / 2
meas tran t_phi_rise when phi_half=0 rise=1 from=$&t_short
meas tran t_phi_fall when phi_half=0 fall=1 from=$&t_short
let short_start_us = t_phi_rise * 1e6
let release_us = t_phi_fall * 1e6

print short_outp_mv short_outn_mv
print preset_holdb_pct short_start_us release_us
print rerun_outp_mv rerun_outn_mv rerun_mv
rusage totiter tranpoints trantime
.endc
.end
