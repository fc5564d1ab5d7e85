* ------------------------------------------------------------------------
* stage_state.inc   Stored steady states of the stage bench
* ------------------------------------------------------------------------
*
* Written by benches/lib/state.tcl (make state), do not edit.

let state_found = 0

* state ff_cold 10m d0 0.28631 i0 0.023624 v0 0.52046
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam d0 = 0.286307
  alterparam i0 = 0.023624
  alterparam v0 = 0.520461
  let state_found = 1
end

* state ff_cold 20m d0 0.45893 i0 0.034342 v0 0.50715
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam d0 = 0.458933
  alterparam i0 = 0.034342
  alterparam v0 = 0.507149
  let state_found = 1
end

* state ff_cold 30m d0 0.56502 i0 0.043584 v0 0.50975
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam d0 = 0.565022
  alterparam i0 = 0.043584
  alterparam v0 = 0.509749
  let state_found = 1
end

* state ff_hot 10m d0 0.23550 i0 0.014235 v0 0.51004
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam d0 = 0.2355
  alterparam i0 = 0.014235
  alterparam v0 = 0.510042
  let state_found = 1
end

* state ff_hot 20m d0 0.40281 i0 0.024839 v0 0.50963
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam d0 = 0.402811
  alterparam i0 = 0.024839
  alterparam v0 = 0.509632
  let state_found = 1
end

* state ff_hot 30m d0 0.53703 i0 0.035077 v0 0.51276
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam d0 = 0.537027
  alterparam i0 = 0.035077
  alterparam v0 = 0.512762
  let state_found = 1
end

* state ss_cold 10m d0 0.45396 i0 0.004620 v0 0.54014
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam d0 = 0.453956
  alterparam i0 = 0.00462
  alterparam v0 = 0.540135
  let state_found = 1
end

* state ss_cold 20m d0 0.60871 i0 0.017479 v0 0.54844
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam d0 = 0.608709
  alterparam i0 = 0.017479
  alterparam v0 = 0.548437
  let state_found = 1
end

* state ss_cold 30m d0 0.68693 i0 0.029906 v0 0.56311
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam d0 = 0.686925
  alterparam i0 = 0.029906
  alterparam v0 = 0.56311
  let state_found = 1
end

* state ss_hot 10m d0 0.40221 i0 -0.001349 v0 0.52691
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam d0 = 0.402206
  alterparam i0 = -0.001349
  alterparam v0 = 0.526915
  let state_found = 1
end

* state ss_hot 20m d0 0.54710 i0 0.007772 v0 0.54772
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam d0 = 0.547105
  alterparam i0 = 0.007772
  alterparam v0 = 0.547719
  let state_found = 1
end

* state ss_hot 30m d0 0.63017 i0 0.022117 v0 0.56468
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam d0 = 0.630169
  alterparam i0 = 0.022117
  alterparam v0 = 0.564679
  let state_found = 1
end

* state tt 10m d0 0.34238 i0 0.011985 v0 0.52485
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam d0 = 0.342376
  alterparam i0 = 0.011985
  alterparam v0 = 0.524853
  let state_found = 1
end

* state tt 20m d0 0.53412 i0 0.023387 v0 0.51793
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam d0 = 0.534118
  alterparam i0 = 0.023387
  alterparam v0 = 0.517925
  let state_found = 1
end

* state tt 30m d0 0.63512 i0 0.033721 v0 0.53368
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam d0 = 0.635122
  alterparam i0 = 0.033721
  alterparam v0 = 0.533679
  let state_found = 1
end

if state_found eq 0
  echo "Error: no stored state of the stage bench for this corner and load"
end
