* ------------------------------------------------------------------------
* figures.inc   Figures of the power stage over the measured periods
* ------------------------------------------------------------------------
*
* Included at the end of a bench's .control block, after the run. The
* bench sets the vectors below first.
*
*   probe_lx probe_vn probe_vp probe_vout probe_pwm   node voltages
*   probe_iin      current into VIN
*   probe_ipgnd    current out of the stage into PGND
*   probe_pin1     power into VIN and VDD of the block
*   probe_pin2     power into VDD of the reference clock buffer
*   probe_ref      output of the reference clock buffer
*   probe_ifloor   current into a replica of the reference's clock load
*   period vin_level vdd_level load_current           scalars
*
* The measured periods are the last five whole periods, framed at the
* middle of Mp's on-time so that each frame holds one whole off-time with
* both of its edges. Measures vn_cross and the lx_rise and lx_fall measures
* may fail, once per missed period.
*
* An edge is timed from the last pass of its start level before the first
* pass of its end level inside the frame. LX's fall must end after Vp
* rises through VIN/2 and its rise after Vp falls through VIN/2, so an
* edge that starts just before the Vp crossing is still timed whole, and
* the sag and undershoot of LX do not move it.

* Frames
let vp_half = vin_level / 2
meas tran frame_off when probe_vp=$&vp_half rise=last
meas tran frame_on when probe_vp=$&vp_half fall=last to=$&frame_off
let frame_end = (frame_on + frame_off) / 2
let frame_start = frame_end - 5 * period
if frame_start lt time[0]
  echo "Error: the measured periods start before the saved data"
end

* Output rail
meas tran window_vout avg probe_vout from=$&frame_start to=$&frame_end
meas tran window_vout_pp pp probe_vout from=$&frame_start to=$&frame_end
meas tran window_lx_min min probe_lx from=$&frame_start to=$&frame_end
let first_end = frame_start + period
let last_start = frame_end - period
meas tran first_vout avg probe_vout from=$&frame_start to=$&first_end
meas tran last_vout avg probe_vout from=$&last_start to=$&frame_end

* Supply power
meas tran window_pin1 avg probe_pin1 from=$&frame_start to=$&frame_end
meas tran window_pin2 avg probe_pin2 from=$&frame_start to=$&frame_end

* Gate windows and overlap current
let mp_off = probe_vp gt vp_half
let pwm_high = probe_pwm gt (vdd_level / 2)
let mp_on_gate = probe_vp lt (vin_level - 0.3)
let mn_on_gate = probe_vn gt 0.3
let lesser = (probe_iin + probe_ipgnd - abs(probe_iin - probe_ipgnd)) / 2
let overlap = (lesser + abs(lesser)) / 2 * mp_on_gate * mn_on_gate

* Each measured period
let vclk_worst = -1e9
let missed = 0
let off_least = 1e9
let charge_most = -1e9
let duty_sum = 0
let stretch_sum = 0
let frame = 0
while frame lt 5
  let frame_from = frame_start + frame * period
  let frame_to = frame_from + period

  let vn_cross = -1
  meas tran vn_cross when probe_vn=0.45 rise=1 from=$&frame_from to=$&frame_to
  if vn_cross lt 0
    let missed = missed + 1
    let vclk_frame = vin_level
  else
    meas tran lx_at_cross find probe_lx at=$&vn_cross
    let vclk_frame = lx_at_cross
  end
  if vclk_frame gt vclk_worst
    let vclk_worst = vclk_frame
  end

  meas tran frame_off_share avg mp_off from=$&frame_from to=$&frame_to
  if frame_off_share lt off_least
    let off_least = frame_off_share
  end

  meas tran frame_charge integ overlap from=$&frame_from to=$&frame_to
  if frame_charge gt charge_most
    let charge_most = frame_charge
  end

  meas tran frame_high avg pwm_high from=$&frame_from to=$&frame_to
  let duty_sum = duty_sum + frame_high
  let stretch_sum = stretch_sum + (1 - frame_off_share) - frame_high

  let frame = frame + 1
end

* Edge levels and clock load current
let lx_low = 0.2 * vin_level
let lx_high = 0.7 * vin_level
let ref_low = 0.2 * vdd_level
let ref_high = 0.7 * vdd_level
let floor_in = (probe_ifloor + abs(probe_ifloor)) / 2

* Edges and clock load charge of each measured period
let lx_rise_sum = 0
let lx_fall_sum = 0
let ref_rise_sum = 0
let ref_fall_sum = 0
let floor_sum = 0
let lx_missed = 0
let ref_missed = 0
let frame = 0
while frame lt 5
  let frame_from = frame_start + frame * period
  let frame_to = frame_from + period

  let vp_rise_at = -1
  let vp_fall_at = -1
  meas tran vp_rise_at when probe_vp=$&vp_half rise=1 from=$&frame_from to=$&frame_to
  if vp_rise_at gt 0
    meas tran vp_fall_at when probe_vp=$&vp_half fall=1 from=$&vp_rise_at to=$&frame_to
  end

  * LX fall
  let lx_fall_end = -1
  let lx_fall_start = -1
  if vp_rise_at gt 0
    meas tran lx_fall_end when probe_lx=$&lx_low fall=1 from=$&vp_rise_at to=$&frame_to
  end
  if lx_fall_end gt 0
    meas tran lx_fall_start when probe_lx=$&lx_high fall=last from=$&frame_from to=$&lx_fall_end
  end

  * LX rise
  let lx_rise_end = -1
  let lx_rise_start = -1
  if vp_fall_at gt 0 & lx_fall_end gt 0
    let rise_from = vp_fall_at
    if lx_fall_end gt rise_from
      let rise_from = lx_fall_end
    end
    meas tran lx_rise_end when probe_lx=$&lx_high rise=1 from=$&rise_from to=$&frame_to
  end
  if lx_rise_end gt 0
    meas tran lx_rise_start when probe_lx=$&lx_low rise=last from=$&lx_fall_end to=$&lx_rise_end
  end

  if lx_fall_start gt 0 & lx_rise_start gt 0
    let lx_fall_sum = lx_fall_sum + lx_fall_end - lx_fall_start
    let lx_rise_sum = lx_rise_sum + lx_rise_end - lx_rise_start
  else
    let lx_missed = lx_missed + 1
  end

  * Reference output. Its edges keep their own phase to the frame, and
  * each start is searched for up to one period back.
  let ref_rise_end = -1
  let ref_rise_start = -1
  let ref_fall_end = -1
  let ref_fall_start = -1
  meas tran ref_rise_end when probe_ref=$&ref_high rise=1 from=$&frame_from to=$&frame_to
  if ref_rise_end gt 0
    let back = ref_rise_end - period
    meas tran ref_rise_start when probe_ref=$&ref_low rise=last from=$&back to=$&ref_rise_end
  end
  meas tran ref_fall_end when probe_ref=$&ref_low fall=1 from=$&frame_from to=$&frame_to
  if ref_fall_end gt 0
    let back = ref_fall_end - period
    meas tran ref_fall_start when probe_ref=$&ref_high fall=last from=$&back to=$&ref_fall_end
  end

  if ref_rise_start gt 0 & ref_fall_start gt 0
    let ref_rise_sum = ref_rise_sum + ref_rise_end - ref_rise_start
    let ref_fall_sum = ref_fall_sum + ref_fall_end - ref_fall_start
  else
    let ref_missed = ref_missed + 1
  end

  meas tran frame_floor integ floor_in from=$&frame_from to=$&frame_to
  let floor_sum = floor_sum + frame_floor

  let frame = frame + 1
end

* Figures
let vout_v = window_vout
let drift_mv = 1000 * abs(last_vout - first_vout)
let ripple_pct = 100 * window_vout_pp / window_vout
let lx_min_mv = 1000 * window_lx_min
let vclk_at_mn_on_mv = 1000 * vclk_worst
let mn_missed_periods = missed
let mp_off_ps = 1e12 * period * off_least
let shoot_through_fc = 1e15 * charge_most
let shoot_through_pct = 100 * charge_most / (period * load_current)
let duty_pct = 100 * duty_sum / 5
let stretch_ps = 1e12 * period * stretch_sum / 5
let pin1_mw = 1000 * window_pin1
let pin2_mw = 1000 * window_pin2
let pout_mw = 1000 * window_vout * load_current
print vout_v drift_mv ripple_pct lx_min_mv
print vclk_at_mn_on_mv mn_missed_periods mp_off_ps
print shoot_through_fc shoot_through_pct duty_pct stretch_ps
print pin1_mw pin2_mw pout_mw

* Edges. LX misses its fall where the chain swallows the off pulse at the
* slow corners, which the other figures must survive, so such a run only
* prints the count and leaves the LX edges out. A reference output that
* misses a crossing voids the run.
let lx_edge_missed_periods = lx_missed
print lx_edge_missed_periods
if lx_missed eq 0
  let lx_rise_ps = 1e12 * lx_rise_sum / 5
  let lx_fall_ps = 1e12 * lx_fall_sum / 5
  print lx_rise_ps lx_fall_ps
end
if ref_missed gt 0
  echo "Error: the reference output misses an edge crossing in $&ref_missed of the measured periods"
else
  let ref_rise_ps = 1e12 * ref_rise_sum / 5
  let ref_fall_ps = 1e12 * ref_fall_sum / 5
  print ref_rise_ps ref_fall_ps
end
if lx_missed eq 0 & ref_missed eq 0
  let ref_fall_ratio = ref_fall_ps / lx_fall_ps
  print ref_fall_ratio
end

* Clock load floor
let pin2_floor_mw = 1000 * vdd_level * floor_sum / (5 * period)
print pin2_floor_mw

* Efficiency
if pin1_mw gt 0
  let eff_raw_pct = 100 * pout_mw / pin1_mw
  print eff_raw_pct
else
  echo "Error: Pin1 is not positive, so no efficiency is printed"
end
if pin1_mw - pin2_mw gt 0
  let eff_effective_pct = 100 * pout_mw / (pin1_mw - pin2_mw)
  print eff_effective_pct
else
  echo "Error: Pin1 - Pin2 is not positive, so no efficiency is printed"
end
if pin1_mw - pin2_floor_mw gt 0
  let eff_floor_pct = 100 * pout_mw / (pin1_mw - pin2_floor_mw)
  print eff_floor_pct
else
  echo "Error: Pin1 - Pin2 floor is not positive, so no floor efficiency is printed"
end
