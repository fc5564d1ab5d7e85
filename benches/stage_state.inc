* ------------------------------------------------------------------------
* stage_state.inc   Stored steady states of the stage bench
* ------------------------------------------------------------------------
*
* Written by benches/lib/state.tcl (make state), do not edit.

let state_found = 0

* state ff_cold 10m d0 0.29205 i0 0.022050 v0 0.53158
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam d0 = 0.292046
  alterparam i0 = 0.02205
  alterparam v0 = 0.531585
  let state_found = 1
end

* state ff_cold 20m d0 0.45317 i0 0.031376 v0 0.52533
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam d0 = 0.453165
  alterparam i0 = 0.031376
  alterparam v0 = 0.525328
  let state_found = 1
end

* state ff_cold 30m d0 0.55879 i0 0.040797 v0 0.52978
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam d0 = 0.558793
  alterparam i0 = 0.040797
  alterparam v0 = 0.529779
  let state_found = 1
end

* state ff_hot 10m d0 0.26314 i0 0.019639 v0 0.51496
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam d0 = 0.263137
  alterparam i0 = 0.019639
  alterparam v0 = 0.514959
  let state_found = 1
end

* state ff_hot 20m d0 0.41463 i0 0.030111 v0 0.51710
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam d0 = 0.414628
  alterparam i0 = 0.030111
  alterparam v0 = 0.517101
  let state_found = 1
end

* state ff_hot 30m d0 0.53655 i0 0.039491 v0 0.52528
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam d0 = 0.536551
  alterparam i0 = 0.039491
  alterparam v0 = 0.525282
  let state_found = 1
end

* state ss_cold 10m d0 0.46284 i0 0.011977 v0 0.54180
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam d0 = 0.462836
  alterparam i0 = 0.011977
  alterparam v0 = 0.541799
  let state_found = 1
end

* state ss_cold 20m d0 0.61823 i0 0.023406 v0 0.54988
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam d0 = 0.618229
  alterparam i0 = 0.023406
  alterparam v0 = 0.549881
  let state_found = 1
end

* state ss_cold 30m d0 0.68737 i0 0.033821 v0 0.56832
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam d0 = 0.687375
  alterparam i0 = 0.033821
  alterparam v0 = 0.568316
  let state_found = 1
end

* state ss_hot 10m d0 0.42640 i0 0.001382 v0 0.53904
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam d0 = 0.426396
  alterparam i0 = 0.001382
  alterparam v0 = 0.539042
  let state_found = 1
end

* state ss_hot 20m d0 0.55681 i0 0.015117 v0 0.55247
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam d0 = 0.55681
  alterparam i0 = 0.015117
  alterparam v0 = 0.552472
  let state_found = 1
end

* state ss_hot 30m d0 0.62632 i0 0.028330 v0 0.56919
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam d0 = 0.626324
  alterparam i0 = 0.02833
  alterparam v0 = 0.569194
  let state_found = 1
end

* state tt 10m d0 0.35120 i0 0.018321 v0 0.52825
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam d0 = 0.351205
  alterparam i0 = 0.018321
  alterparam v0 = 0.52825
  let state_found = 1
end

* state tt 20m d0 0.51735 i0 0.028655 v0 0.52994
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam d0 = 0.517351
  alterparam i0 = 0.028655
  alterparam v0 = 0.529938
  let state_found = 1
end

* state tt 30m d0 0.63316 i0 0.037825 v0 0.53923
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam d0 = 0.633164
  alterparam i0 = 0.037825
  alterparam v0 = 0.539229
  let state_found = 1
end

if state_found eq 0
  echo "Error: no stored state of the stage bench for this corner and load"
end
