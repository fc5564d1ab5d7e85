* ------------------------------------------------------------------------
* stage_state.inc   Stored steady states of the stage bench
* ------------------------------------------------------------------------
*
* Written by benches/lib/state.tcl (make state), do not edit.

let state_found = 0

* state tt 20m d0 0.52363 i0 v0 0.59929
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam d0 = 0.52363
  alterparam v0 = 0.59929
  let state_found = 1
end

if state_found eq 0
  echo "Error: no stored state of the stage bench for this corner and load"
end
