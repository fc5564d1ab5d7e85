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
*   period vin_level vdd_level load_current           scalars
*
* The measured periods are the last five whole periods, framed at the
* middle of Mp's on-time so that each frame holds one whole off-time with
* both of its edges. Measures vn_cross may fail, once per missed period.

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
