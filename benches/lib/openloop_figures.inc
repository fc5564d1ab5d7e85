* ------------------------------------------------------------------------
* openloop_figures.inc   Figures of one end of the open-loop run
* ------------------------------------------------------------------------
*
* Included after each run of the open-loop deck. The deck sets these
* vectors and the variable end_tag (low or high) first.
*
*   probe_clk probe_lx probe_vout       node voltages
*   period tclk run_stop vin_level vdd_level    scalars
*
* The measured periods are the last five whole periods, each framed from
* half a period before the clock's rise to half a period after it, the
* last one around the rise at run_stop - period + tclk. LX rises with the
* clock, because the PWM output rises at line A's fixed fall, so each
* frame holds one LX rise well clear of its ends. The edge is placed by
* LX's first rising pass through VIN/2 in the frame, and timed from the
* clock's rise through VDD/2 in the same frame. A frame that lacks either
* crossing is counted in lx_missed_periods_TAG and leaves the edge
* unprinted. run_stop must be a whole number of periods.
*
* Prints vout_TAG_v, drift_TAG_mv, lx_missed_periods_TAG, lx_min_TAG_mv
* and, where no frame missed, lx_rise_at_TAG_ps. Keeps each in the variable of the same
* name for the deck's figures over both ends.

let frame_end = run_stop - period + tclk + period / 2
let frame_start = frame_end - 5 * period
if frame_start lt 0
  echo "Error: the measured periods start before the run"
end

* Output rail, over the same five periods
meas tran end_vout avg probe_vout from=$&frame_start to=$&frame_end
let first_end = frame_start + period
let last_start = frame_end - period
meas tran end_first avg probe_vout from=$&frame_start to=$&first_end
meas tran end_last avg probe_vout from=$&last_start to=$&frame_end

* LX rise against the clock in each frame
let clk_half = vdd_level / 2
let lx_half = vin_level / 2
let phase_sum = 0
let phase_missed = 0
let frame = 0
while frame lt 5
  let frame_from = frame_start + frame * period
  let frame_to = frame_from + period
  let clk_cross = -1
  let lx_cross = -1
  meas tran clk_cross when probe_clk=$&clk_half rise=1 from=$&frame_from to=$&frame_to
  meas tran lx_cross when probe_lx=$&lx_half rise=1 from=$&frame_from to=$&frame_to
  if clk_cross gt 0 & lx_cross gt 0
    let phase_sum = phase_sum + lx_cross - clk_cross
  else
    let phase_missed = phase_missed + 1
  end
  let frame = frame + 1
end

* Lowest LX, which shows how far LX falls where it has no edge
meas tran end_lx_min min probe_lx from=$&frame_start to=$&frame_end

let vout_{$end_tag}_v = end_vout
let drift_{$end_tag}_mv = 1000 * abs(end_last - end_first)
let lx_missed_periods_{$end_tag} = phase_missed
let lx_min_{$end_tag}_mv = 1000 * end_lx_min
print vout_{$end_tag}_v drift_{$end_tag}_mv lx_missed_periods_{$end_tag} lx_min_{$end_tag}_mv
set vout_{$end_tag}_v = "$&end_vout"
let end_drift = 1000 * abs(end_last - end_first)
set drift_{$end_tag}_mv = "$&end_drift"
set lx_missed_periods_{$end_tag} = "$&phase_missed"
if phase_missed eq 0
  let lx_rise_at_{$end_tag}_ps = 1e12 * phase_sum / 5
  print lx_rise_at_{$end_tag}_ps
  let end_phase = 1e12 * phase_sum / 5
  set lx_rise_at_{$end_tag}_ps = "$&end_phase"
end
