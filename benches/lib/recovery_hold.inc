* ------------------------------------------------------------------------
* recovery_hold.inc   Vn and LX while the bench switch holds Vn
* ------------------------------------------------------------------------
*
* The deck sets probe_hold_vn, probe_hold_lx and hold_end first. The
* switch must have held Vn low, or the run did not start in the diode
* mode, so a Vn above 0.3 V during the hold voids the run.

meas tran hold_vn_max max probe_hold_vn from=0 to=$&hold_end
meas tran hold_lx_min min probe_hold_lx from=0 to=$&hold_end
let hold_vn_max_mv = 1000 * hold_vn_max
let hold_lx_min_mv = 1000 * hold_lx_min
print hold_vn_max_mv hold_lx_min_mv
if hold_vn_max gt 0.3
  echo "Error: Vn reached $&hold_vn_max_mv mV during the hold, so the switch did not hold it low"
end
