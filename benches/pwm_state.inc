* ------------------------------------------------------------------------
* pwm_state.inc   Stored steady states of the pwm bench
* ------------------------------------------------------------------------
*
* Written by benches/lib/state.tcl (make pwm-state), do not edit.

let state_found = 0

* state ff_cold sweep s_xpwm_a 1.25915 s_xpwm_ck 0.00088 s_xpwm_vb 0.39297 s_xpwm_s 1.30263 s_xpwm_wb 0.00020 s_xpwm_b 1.25982 s_xpwm_xbias_ckb 1.25867 s_xpwm_xbias_upn 1.24652 s_xpwm_xbias_pbp 0.40384 s_xpwm_xbias_dnn 0.36869 s_xpwm_xbias_nbp 0.68406 s_xpwm_xstretch_x 0.41728 s_xpwm_xa_ya 1.25999 s_xpwm_xa_yab 0.00003 s_xpwm_xb_wd -0.00007 s_xpwm_xb_wdb 1.25996 s_xpwm_xb_yb 1.17847 s_xpwm_xb_dd 1.27269 s_xpwm_xb_ybb 0.00023 s_xpwm_xnand_m 0.00115 s_xload_s1 1.25104 s_xload_s2 0.02066 s_xload_s3 0.68341 s_xload_s4 1.36870 s_xload_s5 0.00238 s_pwm 0.00224 s_vdr 1.25883
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5
  alterparam s_xpwm_a = 1.25915
  alterparam s_xpwm_ck = 0.000883668
  alterparam s_xpwm_vb = 0.392973
  alterparam s_xpwm_s = 1.30263
  alterparam s_xpwm_wb = 0.000203031
  alterparam s_xpwm_b = 1.25982
  alterparam s_xpwm_xbias_ckb = 1.25867
  alterparam s_xpwm_xbias_upn = 1.24652
  alterparam s_xpwm_xbias_pbp = 0.403836
  alterparam s_xpwm_xbias_dnn = 0.368686
  alterparam s_xpwm_xbias_nbp = 0.684057
  alterparam s_xpwm_xstretch_x = 0.417276
  alterparam s_xpwm_xa_ya = 1.25999
  alterparam s_xpwm_xa_yab = 2.61677e-05
  alterparam s_xpwm_xb_wd = -6.63558e-05
  alterparam s_xpwm_xb_wdb = 1.25996
  alterparam s_xpwm_xb_yb = 1.17847
  alterparam s_xpwm_xb_dd = 1.27269
  alterparam s_xpwm_xb_ybb = 0.000229603
  alterparam s_xpwm_xnand_m = 0.0011462
  alterparam s_xload_s1 = 1.25104
  alterparam s_xload_s2 = 0.0206617
  alterparam s_xload_s3 = 0.683409
  alterparam s_xload_s4 = 1.3687
  alterparam s_xload_s5 = 0.00237695
  alterparam s_pwm = 0.00224085
  alterparam s_vdr = 1.25883
  let state_found = 1
end

* state ff_hot sweep s_xpwm_a 1.24696 s_xpwm_ck 0.00349 s_xpwm_vb 0.56223 s_xpwm_s 1.29653 s_xpwm_wb 0.00093 s_xpwm_b 1.25419 s_xpwm_xbias_ckb 1.24322 s_xpwm_xbias_upn 1.21212 s_xpwm_xbias_pbp 0.56872 s_xpwm_xbias_dnn 0.49330 s_xpwm_xbias_nbp 0.64251 s_xpwm_xstretch_x 0.33667 s_xpwm_xa_ya 1.25976 s_xpwm_xa_yab 0.00177 s_xpwm_xb_wd 0.00263 s_xpwm_xb_wdb 1.25905 s_xpwm_xb_yb 1.12141 s_xpwm_xb_dd 1.26819 s_xpwm_xb_ybb 0.00483 s_xpwm_xnand_m 0.01609 s_xload_s1 0.93499 s_xload_s2 1.07356 s_xload_s3 0.04184 s_xload_s4 0.84418 s_xload_s5 1.24566 s_pwm 0.03260 s_vdr -0.00514
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5
  alterparam s_xpwm_a = 1.24696
  alterparam s_xpwm_ck = 0.00348908
  alterparam s_xpwm_vb = 0.562227
  alterparam s_xpwm_s = 1.29653
  alterparam s_xpwm_wb = 0.000933083
  alterparam s_xpwm_b = 1.25419
  alterparam s_xpwm_xbias_ckb = 1.24322
  alterparam s_xpwm_xbias_upn = 1.21212
  alterparam s_xpwm_xbias_pbp = 0.568716
  alterparam s_xpwm_xbias_dnn = 0.493297
  alterparam s_xpwm_xbias_nbp = 0.64251
  alterparam s_xpwm_xstretch_x = 0.336668
  alterparam s_xpwm_xa_ya = 1.25976
  alterparam s_xpwm_xa_yab = 0.00176629
  alterparam s_xpwm_xb_wd = 0.00262694
  alterparam s_xpwm_xb_wdb = 1.25905
  alterparam s_xpwm_xb_yb = 1.12141
  alterparam s_xpwm_xb_dd = 1.26819
  alterparam s_xpwm_xb_ybb = 0.00482774
  alterparam s_xpwm_xnand_m = 0.0160947
  alterparam s_xload_s1 = 0.934995
  alterparam s_xload_s2 = 1.07356
  alterparam s_xload_s3 = 0.0418358
  alterparam s_xload_s4 = 0.844181
  alterparam s_xload_s5 = 1.24566
  alterparam s_pwm = 0.0325984
  alterparam s_vdr = -0.00513911
  let state_found = 1
end

* state ss_cold sweep s_xpwm_a 0.87127 s_xpwm_ck 0.00230 s_xpwm_vb 0.12024 s_xpwm_s 1.16918 s_xpwm_wb 0.00173 s_xpwm_b 0.33138 s_xpwm_xbias_ckb 1.09838 s_xpwm_xbias_upn 1.06722 s_xpwm_xbias_pbp 0.19549 s_xpwm_xbias_dnn 0.03592 s_xpwm_xbias_nbp 0.68855 s_xpwm_xstretch_x 0.19911 s_xpwm_xa_ya 1.13347 s_xpwm_xa_yab 0.00382 s_xpwm_xb_wd 0.01862 s_xpwm_xb_wdb 1.04170 s_xpwm_xb_yb 1.03885 s_xpwm_xb_dd 1.09598 s_xpwm_xb_ybb 0.00634 s_xpwm_xnand_m 0.13033 s_xload_s1 0.23590 s_xload_s2 0.00816 s_xload_s3 1.14531 s_xload_s4 0.00019 s_xload_s5 1.14002 s_pwm 1.16396 s_vdr 0.00000
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5
  alterparam s_xpwm_a = 0.871272
  alterparam s_xpwm_ck = 0.0022975
  alterparam s_xpwm_vb = 0.120239
  alterparam s_xpwm_s = 1.16918
  alterparam s_xpwm_wb = 0.00172931
  alterparam s_xpwm_b = 0.331375
  alterparam s_xpwm_xbias_ckb = 1.09838
  alterparam s_xpwm_xbias_upn = 1.06722
  alterparam s_xpwm_xbias_pbp = 0.195491
  alterparam s_xpwm_xbias_dnn = 0.0359193
  alterparam s_xpwm_xbias_nbp = 0.688547
  alterparam s_xpwm_xstretch_x = 0.199113
  alterparam s_xpwm_xa_ya = 1.13347
  alterparam s_xpwm_xa_yab = 0.00381736
  alterparam s_xpwm_xb_wd = 0.0186197
  alterparam s_xpwm_xb_wdb = 1.0417
  alterparam s_xpwm_xb_yb = 1.03885
  alterparam s_xpwm_xb_dd = 1.09598
  alterparam s_xpwm_xb_ybb = 0.0063437
  alterparam s_xpwm_xnand_m = 0.13033
  alterparam s_xload_s1 = 0.235903
  alterparam s_xload_s2 = 0.00816095
  alterparam s_xload_s3 = 1.14531
  alterparam s_xload_s4 = 0.000189617
  alterparam s_xload_s5 = 1.14002
  alterparam s_pwm = 1.16396
  alterparam s_vdr = 2.07818e-06
  let state_found = 1
end

* state ss_hot sweep s_xpwm_a 0.57160 s_xpwm_ck 0.01117 s_xpwm_vb 0.27675 s_xpwm_s 1.16161 s_xpwm_wb 0.00850 s_xpwm_b 0.24451 s_xpwm_xbias_ckb 1.05394 s_xpwm_xbias_upn 0.94499 s_xpwm_xbias_pbp 0.37088 s_xpwm_xbias_dnn 0.04804 s_xpwm_xbias_nbp 0.62882 s_xpwm_xstretch_x 0.17557 s_xpwm_xa_ya 1.11326 s_xpwm_xa_yab 0.00576 s_xpwm_xb_wd 0.06244 s_xpwm_xb_wdb 0.96535 s_xpwm_xb_yb 0.94141 s_xpwm_xb_dd 0.99252 s_xpwm_xb_ybb 0.36818 s_xpwm_xnand_m 0.01293 s_xload_s1 1.05265 s_xload_s2 -0.00486 s_xload_s3 1.13887 s_xload_s4 0.00005 s_xload_s5 1.14000 s_pwm 0.99224 s_vdr 0.00008
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5
  alterparam s_xpwm_a = 0.571597
  alterparam s_xpwm_ck = 0.0111738
  alterparam s_xpwm_vb = 0.276746
  alterparam s_xpwm_s = 1.16161
  alterparam s_xpwm_wb = 0.00849863
  alterparam s_xpwm_b = 0.244507
  alterparam s_xpwm_xbias_ckb = 1.05394
  alterparam s_xpwm_xbias_upn = 0.944988
  alterparam s_xpwm_xbias_pbp = 0.370881
  alterparam s_xpwm_xbias_dnn = 0.0480356
  alterparam s_xpwm_xbias_nbp = 0.628817
  alterparam s_xpwm_xstretch_x = 0.175565
  alterparam s_xpwm_xa_ya = 1.11326
  alterparam s_xpwm_xa_yab = 0.00576362
  alterparam s_xpwm_xb_wd = 0.0624437
  alterparam s_xpwm_xb_wdb = 0.96535
  alterparam s_xpwm_xb_yb = 0.941412
  alterparam s_xpwm_xb_dd = 0.992524
  alterparam s_xpwm_xb_ybb = 0.368179
  alterparam s_xpwm_xnand_m = 0.0129287
  alterparam s_xload_s1 = 1.05265
  alterparam s_xload_s2 = -0.00486224
  alterparam s_xload_s3 = 1.13887
  alterparam s_xload_s4 = 5.29005e-05
  alterparam s_xload_s5 = 1.14
  alterparam s_pwm = 0.992239
  alterparam s_vdr = 7.53894e-05
  let state_found = 1
end

* state tt sweep s_xpwm_a 1.15206 s_xpwm_ck 0.00169 s_xpwm_vb 0.31340 s_xpwm_s 1.23870 s_xpwm_wb 0.00042 s_xpwm_b 1.17065 s_xpwm_xbias_ckb 1.18441 s_xpwm_xbias_upn 1.15584 s_xpwm_xbias_pbp 0.37398 s_xpwm_xbias_dnn 0.28008 s_xpwm_xbias_nbp 0.66888 s_xpwm_xstretch_x 0.29759 s_xpwm_xa_ya 1.19970 s_xpwm_xa_yab 0.00086 s_xpwm_xb_wd 0.00202 s_xpwm_xb_wdb 1.19626 s_xpwm_xb_yb 1.10322 s_xpwm_xb_dd 1.21602 s_xpwm_xb_ybb 0.00231 s_xpwm_xnand_m 0.04714 s_xload_s1 0.27039 s_xload_s2 1.20162 s_xload_s3 0.29642 s_xload_s4 0.04795 s_xload_s5 1.21440 s_pwm 0.09192 s_vdr 0.00067
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5
  alterparam s_xpwm_a = 1.15206
  alterparam s_xpwm_ck = 0.00168928
  alterparam s_xpwm_vb = 0.313398
  alterparam s_xpwm_s = 1.2387
  alterparam s_xpwm_wb = 0.000419005
  alterparam s_xpwm_b = 1.17065
  alterparam s_xpwm_xbias_ckb = 1.18441
  alterparam s_xpwm_xbias_upn = 1.15584
  alterparam s_xpwm_xbias_pbp = 0.373984
  alterparam s_xpwm_xbias_dnn = 0.280084
  alterparam s_xpwm_xbias_nbp = 0.668878
  alterparam s_xpwm_xstretch_x = 0.29759
  alterparam s_xpwm_xa_ya = 1.1997
  alterparam s_xpwm_xa_yab = 0.000858043
  alterparam s_xpwm_xb_wd = 0.00201806
  alterparam s_xpwm_xb_wdb = 1.19626
  alterparam s_xpwm_xb_yb = 1.10322
  alterparam s_xpwm_xb_dd = 1.21602
  alterparam s_xpwm_xb_ybb = 0.00230761
  alterparam s_xpwm_xnand_m = 0.0471389
  alterparam s_xload_s1 = 0.270389
  alterparam s_xload_s2 = 1.20162
  alterparam s_xload_s3 = 0.296422
  alterparam s_xload_s4 = 0.0479487
  alterparam s_xload_s5 = 1.2144
  alterparam s_pwm = 0.0919152
  alterparam s_vdr = 0.00066533
  let state_found = 1
end

if state_found eq 0
  echo "Error: no stored state of the pwm bench for this corner"
end
