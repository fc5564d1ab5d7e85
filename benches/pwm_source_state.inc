* ------------------------------------------------------------------------
* pwm_source_state.inc   Stored steady states of the pwm_source bench
* ------------------------------------------------------------------------
*
* Written by benches/lib/state.tcl (make pwm-state), do not edit.

let state_found = 0

* state tt 10k_high s_vctrl 1.10068 s_xpwm_a 1.19723 s_xpwm_ck 0.00168 s_xpwm_vb 0.31593 s_xpwm_s 1.23807 s_xpwm_wb 0.00058 s_xpwm_b 0.00269 s_xpwm_xbias_ckb 1.18441 s_xpwm_xbias_upn 1.15601 s_xpwm_xbias_pbp 0.37403 s_xpwm_xbias_dnn 0.28880 s_xpwm_xbias_nbp 0.66900 s_xpwm_xstretch_x 0.29300 s_xpwm_xa_ya 1.19969 s_xpwm_xa_yab 0.00040 s_xpwm_xb_wd 0.00479 s_xpwm_xb_wdb 1.17607 s_xpwm_xb_yb 0.57881 s_xpwm_xb_dd 1.25480 s_xpwm_xb_ybb 1.21372 s_xpwm_xnand_m 0.58655 s_xload_s1 0.01495 s_xload_s2 1.17003 s_xload_s3 0.14728 s_xload_s4 0.29065 s_xload_s5 1.14883 s_pwm 1.18905 s_vdr 0.00319
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & corner_end eq 1
  alterparam s_vctrl = 1.10068
  alterparam s_xpwm_a = 1.19723
  alterparam s_xpwm_ck = 0.00167687
  alterparam s_xpwm_vb = 0.315927
  alterparam s_xpwm_s = 1.23807
  alterparam s_xpwm_wb = 0.000579493
  alterparam s_xpwm_b = 0.0026866
  alterparam s_xpwm_xbias_ckb = 1.18441
  alterparam s_xpwm_xbias_upn = 1.15601
  alterparam s_xpwm_xbias_pbp = 0.37403
  alterparam s_xpwm_xbias_dnn = 0.288803
  alterparam s_xpwm_xbias_nbp = 0.669002
  alterparam s_xpwm_xstretch_x = 0.293002
  alterparam s_xpwm_xa_ya = 1.19969
  alterparam s_xpwm_xa_yab = 0.000399861
  alterparam s_xpwm_xb_wd = 0.00479078
  alterparam s_xpwm_xb_wdb = 1.17607
  alterparam s_xpwm_xb_yb = 0.578808
  alterparam s_xpwm_xb_dd = 1.2548
  alterparam s_xpwm_xb_ybb = 1.21372
  alterparam s_xpwm_xnand_m = 0.586553
  alterparam s_xload_s1 = 0.014946
  alterparam s_xload_s2 = 1.17003
  alterparam s_xload_s3 = 0.147279
  alterparam s_xload_s4 = 0.290652
  alterparam s_xload_s5 = 1.14883
  alterparam s_pwm = 1.18905
  alterparam s_vdr = 0.00318685
  let state_found = 1
end

* state tt 10k_low s_vctrl 0.10017 s_xpwm_a 1.14954 s_xpwm_ck 0.00169 s_xpwm_vb 0.31340 s_xpwm_s 1.23869 s_xpwm_wb 0.00044 s_xpwm_b 1.16284 s_xpwm_xbias_ckb 1.18441 s_xpwm_xbias_upn 1.15586 s_xpwm_xbias_pbp 0.37399 s_xpwm_xbias_dnn 0.27957 s_xpwm_xbias_nbp 0.66887 s_xpwm_xstretch_x 0.29739 s_xpwm_xa_ya 1.19968 s_xpwm_xa_yab 0.00033 s_xpwm_xb_wd 0.00174 s_xpwm_xb_wdb 1.19629 s_xpwm_xb_yb 1.06565 s_xpwm_xb_dd 1.22319 s_xpwm_xb_ybb 0.00328 s_xpwm_xnand_m 0.06962 s_xload_s1 0.19267 s_xload_s2 1.18996 s_xload_s3 0.31528 s_xload_s4 0.04134 s_xload_s5 1.21290 s_pwm 0.14028 s_vdr 0.00062
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & corner_end eq 0
  alterparam s_vctrl = 0.100173
  alterparam s_xpwm_a = 1.14954
  alterparam s_xpwm_ck = 0.00168922
  alterparam s_xpwm_vb = 0.313403
  alterparam s_xpwm_s = 1.23869
  alterparam s_xpwm_wb = 0.000444472
  alterparam s_xpwm_b = 1.16284
  alterparam s_xpwm_xbias_ckb = 1.18441
  alterparam s_xpwm_xbias_upn = 1.15586
  alterparam s_xpwm_xbias_pbp = 0.373986
  alterparam s_xpwm_xbias_dnn = 0.279572
  alterparam s_xpwm_xbias_nbp = 0.668866
  alterparam s_xpwm_xstretch_x = 0.297386
  alterparam s_xpwm_xa_ya = 1.19968
  alterparam s_xpwm_xa_yab = 0.00032945
  alterparam s_xpwm_xb_wd = 0.00174007
  alterparam s_xpwm_xb_wdb = 1.19629
  alterparam s_xpwm_xb_yb = 1.06565
  alterparam s_xpwm_xb_dd = 1.22319
  alterparam s_xpwm_xb_ybb = 0.00327729
  alterparam s_xpwm_xnand_m = 0.0696233
  alterparam s_xload_s1 = 0.192665
  alterparam s_xload_s2 = 1.18996
  alterparam s_xload_s3 = 0.31528
  alterparam s_xload_s4 = 0.0413366
  alterparam s_xload_s5 = 1.2129
  alterparam s_pwm = 0.140283
  alterparam s_vdr = 0.000624484
  let state_found = 1
end

if state_found eq 0
  echo "Error: no stored state of the pwm_source bench for this corner"
end
