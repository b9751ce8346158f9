* loop2: stage 2 servo loop gain, differential and common mode, each tail mode
* ------------------------------------------------------------------------------
* loop2.sp                 stage 2 servo loop gain in each tail mode
* ------------------------------------------------------------------------------
.include blocks/pc_core2.spice
.include benches/small_signal2.inc

* ---- input at vcm through stage 1's output -------------------------------------
RSP    vcm   inp     1k
RSN    vcm   inn     1k

* ---- device under test, loops broken at the injector gates ---------------------
XCORE  inp inn outp outn gatep gaten servop servon vcm vcasn2 vcasp vbp vtail2 vbn
+      itail1 itail2 vdd vdd vss  pc_core2

* One-sided injection excites both modes. The halves are symmetric, so the
* differential and common-mode returns separate into sums and differences.
* Voltage and current are injected in turn, because at tens of megahertz the
* gate no longer loads the servo output lightly.
VINJP  gatep servop  dc 0 ac 1
VINJN  gaten servon  dc 0
IINJP  vss   gatep   dc 0 ac 0

.control
set num_threads=1

* Operating points by pseudo-transient as in the loop bench of stage 1: gear,
* 0.1 pS node shunts, and in reset mode 0.1 us steps over 1 ms.
option method=gear rshunt=1e13
optran 0 0 0 10u 100m 0

* ---- normal, test and reset tails ----------------------------------------------
save outp outn vcm servop servon gatep gaten vinjp#branch vinjn#branch
let step = 0
foreach tail 3.906e-9 62.5e-9 1e-6
  alter idiv dc = $tail
  if step = 2
    optran 0 0 0 0.1u 1m 0
  end
  set mode = "$&step"
  let step = step + 1

  * Operating point against rest, as in the ac bench. Test mode shares the
  * normal mode's pseudo-transient and its loops are 16 times faster, so only
  * normal and reset mode are checked.
  if $mode ne 1
    option noinit
    tran 0.5u 30u 0 0.5u
    let servop_moved = v(servop) - v(servop)[0]
    let servon_moved = v(servon) - v(servon)[0]
    meas tran servop_moved_10us_v find servop_moved at=10u
    meas tran servop_moved_30us_v find servop_moved at=30u
    meas tran servon_moved_10us_v find servon_moved at=10u
    meas tran servon_moved_30us_v find servon_moved at=30u
    let out_vcm = 1000 * max(abs(v(outp)[0] - v(vcm)[0]), abs(v(outn)[0] - v(vcm)[0]))
    let drift = max(abs(servop_moved_30us_v - servop_moved_10us_v), abs(servon_moved_30us_v - servon_moved_10us_v))
    let drift = drift / 20u
    set out_vcm_$mode = "$&out_vcm"
    set drift_$mode = "$&drift"
  end
  alter vinjp acmag = 1
  alter iinjp acmag = 0
  ac dec 40 10 100meg
  let tvdm = -(v(servop) - v(servon)) / (v(gatep) - v(gaten))
  let tvcm = -(v(servop) + v(servon)) / (v(gatep) + v(gaten))
  set voltage_plot = $curplot

  * Current into the servo outputs over current into the gates.
  alter vinjp acmag = 0
  alter iinjp acmag = 1
  ac dec 40 10 100meg
  let tidm = (i(vinjp) - i(vinjn)) / ((1 - i(vinjp)) + i(vinjn))
  let ticm = (i(vinjp) + i(vinjn)) / ((1 - i(vinjp)) - i(vinjn))
  let tvdm = {$voltage_plot}.tvdm
  let tvcm = {$voltage_plot}.tvcm

  * Middlebrook's combination of the two
  let tdm = (tvdm * tidm - 1) / (tvdm + tidm + 2)
  let tcm = (tvcm * ticm - 1) / (tvcm + ticm + 2)
  let magdm = mag(tdm)
  let magcm = mag(tcm)
  let phdm = 180 + cph(tdm) * 180 / pi
  let phcm = 180 + cph(tcm) * 180 / pi
  meas ac fdm when magdm=1 fall=last
  meas ac fcm when magcm=1 fall=last
  meas ac pmdm find phdm when magdm=1 fall=last
  meas ac pmcm find phcm when magcm=1 fall=last
  set pm_dm_$mode = "$&pmdm"
  set pm_cm_$mode = "$&pmcm"
  set f_dm_$mode = "$&fdm"
  set f_cm_$mode = "$&fcm"
end

* ---- margins -------------------------------------------------------------------
let pm_normal_dm_deg = $pm_dm_0
let pm_normal_cm_deg = $pm_cm_0
let pm_test_dm_deg   = $pm_dm_1
let pm_test_cm_deg   = $pm_cm_1
let pm_reset_dm_deg  = $pm_dm_2
let pm_reset_cm_deg  = $pm_cm_2
let fc_normal_dm_hz  = $f_dm_0
let fc_test_dm_hz    = $f_dm_1
let fc_reset_dm_hz   = $f_dm_2
let margins = vector(4)
let margins[0] = pm_normal_dm_deg
let margins[1] = pm_normal_cm_deg
let margins[2] = pm_test_dm_deg
let margins[3] = pm_test_cm_deg
let pm_deg = vecmin(margins)
let resets = vector(2)
let resets[0] = pm_reset_dm_deg
let resets[1] = pm_reset_cm_deg
let pm_reset_deg = vecmin(resets)
print pm_normal_dm_deg pm_normal_cm_deg pm_test_dm_deg pm_test_cm_deg
print pm_reset_dm_deg pm_reset_cm_deg fc_normal_dm_hz fc_test_dm_hz fc_reset_dm_hz
print pm_deg pm_reset_deg

* ---- operating points against rest ---------------------------------------------
let out_vcm_mv = max($out_vcm_0, $out_vcm_2)
let servo_drift_v_per_s = max($drift_0, $drift_2)
print out_vcm_mv servo_drift_v_per_s
.endc
.end
