* ------------------------------------------------------------------------
* converter_missing_key.inc   Converter state without s_b_gv
* ------------------------------------------------------------------------

let state_found = 0

* state tt 20m vc0 0.61234 i0 0.021346 v0 0.59876 s_bias 0.04000 s_a 0.08000 s_b 0.12000 s_pwm 0.16000 s_nand_m 0.20000 s_a_inb 0.24000 s_a_n2 0.28000 s_a_x2 0.32000 s_a_n2b 0.36000 s_a_win 0.40000 s_a_r 0.44000 s_a_x1 0.48000 s_a_pb 0.52000 s_a_ga 0.56000 s_b_inb 0.60000 s_b_n2 0.64000 s_b_x2 0.68000 s_b_n2b 0.72000 s_b_win 0.76000 s_b_r 0.80000 s_b_x1 0.84000 s_b_pb 0.88000 s_b_sp 0.96000 s_b_sn 1.00000
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam vc0 = 0.61234
  alterparam i0 = 0.021346
  alterparam v0 = 0.59876
  alterparam s_bias = 0.04
  alterparam s_a = 0.08
  alterparam s_b = 0.12
  alterparam s_pwm = 0.16
  alterparam s_nand_m = 0.2
  alterparam s_a_inb = 0.24
  alterparam s_a_n2 = 0.28
  alterparam s_a_x2 = 0.32
  alterparam s_a_n2b = 0.36
  alterparam s_a_win = 0.4
  alterparam s_a_r = 0.44
  alterparam s_a_x1 = 0.48
  alterparam s_a_pb = 0.52
  alterparam s_a_ga = 0.56
  alterparam s_b_inb = 0.6
  alterparam s_b_n2 = 0.64
  alterparam s_b_x2 = 0.68
  alterparam s_b_n2b = 0.72
  alterparam s_b_win = 0.76
  alterparam s_b_r = 0.8
  alterparam s_b_x1 = 0.84
  alterparam s_b_pb = 0.88
  alterparam s_b_sp = 0.96
  alterparam s_b_sn = 1
  let state_found = 1
end

if state_found eq 0
  echo "Error: no stored state of the converter bench for this corner and load"
end
