* ------------------------------------------------------------------------
* openloop_state.inc   Stored steady states of the openloop bench
* ------------------------------------------------------------------------
*
* Written by benches/lib/state.tcl (make converter-state), do not edit.

let state_found = 0

* state ff_cold 20m_high vc0 1.26000 i0 0.019127 v0 1.07125 s_xpwm_a 1.26027 s_xpwm_ck 0.00089 s_xpwm_vb 0.39413 s_xpwm_s 1.30211 s_xpwm_wb 0.00035 s_xpwm_b -0.00208 s_xpwm_xbias_ckb 1.25866 s_xpwm_xbias_upn 1.24652 s_xpwm_xbias_pbp 0.40385 s_xpwm_xbias_dnn 0.36985 s_xpwm_xbias_nbp 0.68403 s_xpwm_xstretch_x 0.41318 s_xpwm_xa_ya 1.25999 s_xpwm_xa_yab -0.00000 s_xpwm_xb_wd 0.00004 s_xpwm_xb_wdb 1.25987 s_xpwm_xb_yb 0.62613 s_xpwm_xb_dd 1.29685 s_xpwm_xb_ybb 1.18221 s_xpwm_xnand_m 0.69654 s_xstage_xchain_s1 0.00003 s_xstage_xchain_s2 1.25995 s_xstage_xchain_s3 0.00026 s_xstage_xchain_s4 1.25903 s_xstage_xchain_s5 0.01159 s_pwm 1.25853 s_xstage_vdr 1.22843 s_xstage_xcore_vp 0.07342 s_xstage_xcore_vn 0.00570
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 1
  alterparam vc0 = 1.26
  alterparam i0 = 0.0191274
  alterparam v0 = 1.07125
  alterparam s_xpwm_a = 1.26027
  alterparam s_xpwm_ck = 0.000887934
  alterparam s_xpwm_vb = 0.394131
  alterparam s_xpwm_s = 1.30211
  alterparam s_xpwm_wb = 0.000352274
  alterparam s_xpwm_b = -0.00208174
  alterparam s_xpwm_xbias_ckb = 1.25866
  alterparam s_xpwm_xbias_upn = 1.24652
  alterparam s_xpwm_xbias_pbp = 0.403849
  alterparam s_xpwm_xbias_dnn = 0.369847
  alterparam s_xpwm_xbias_nbp = 0.684033
  alterparam s_xpwm_xstretch_x = 0.413179
  alterparam s_xpwm_xa_ya = 1.25999
  alterparam s_xpwm_xa_yab = -4.18575e-06
  alterparam s_xpwm_xb_wd = 3.64393e-05
  alterparam s_xpwm_xb_wdb = 1.25987
  alterparam s_xpwm_xb_yb = 0.626135
  alterparam s_xpwm_xb_dd = 1.29685
  alterparam s_xpwm_xb_ybb = 1.18221
  alterparam s_xpwm_xnand_m = 0.696537
  alterparam s_xstage_xchain_s1 = 3.18271e-05
  alterparam s_xstage_xchain_s2 = 1.25995
  alterparam s_xstage_xchain_s3 = 0.000258182
  alterparam s_xstage_xchain_s4 = 1.25903
  alterparam s_xstage_xchain_s5 = 0.0115944
  alterparam s_pwm = 1.25853
  alterparam s_xstage_vdr = 1.22843
  alterparam s_xstage_xcore_vp = 0.0734202
  alterparam s_xstage_xcore_vn = 0.00569966
  let state_found = 1
end

* state ff_cold 20m_low vc0 0.00000 i0 0.005521 v0 0.40011 s_xpwm_a 1.25915 s_xpwm_ck 0.00089 s_xpwm_vb 0.39295 s_xpwm_s 1.30263 s_xpwm_wb 0.00020 s_xpwm_b 1.25982 s_xpwm_xbias_ckb 1.25866 s_xpwm_xbias_upn 1.24652 s_xpwm_xbias_pbp 0.40386 s_xpwm_xbias_dnn 0.36867 s_xpwm_xbias_nbp 0.68405 s_xpwm_xstretch_x 0.41731 s_xpwm_xa_ya 1.25999 s_xpwm_xa_yab 0.00003 s_xpwm_xb_wd -0.00007 s_xpwm_xb_wdb 1.25996 s_xpwm_xb_yb 1.17850 s_xpwm_xb_dd 1.27269 s_xpwm_xb_ybb 0.00023 s_xpwm_xnand_m 0.00114 s_xstage_xchain_s1 1.25102 s_xstage_xchain_s2 0.02063 s_xstage_xchain_s3 0.68515 s_xstage_xchain_s4 1.36931 s_xstage_xchain_s5 0.02211 s_pwm 0.00223 s_xstage_vdr 1.17636 s_xstage_xcore_vp 0.34868 s_xstage_xcore_vn 0.03265
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 0
  alterparam vc0 = 0
  alterparam i0 = 0.00552112
  alterparam v0 = 0.400115
  alterparam s_xpwm_a = 1.25915
  alterparam s_xpwm_ck = 0.000892342
  alterparam s_xpwm_vb = 0.392954
  alterparam s_xpwm_s = 1.30263
  alterparam s_xpwm_wb = 0.000203089
  alterparam s_xpwm_b = 1.25982
  alterparam s_xpwm_xbias_ckb = 1.25866
  alterparam s_xpwm_xbias_upn = 1.24652
  alterparam s_xpwm_xbias_pbp = 0.403861
  alterparam s_xpwm_xbias_dnn = 0.368671
  alterparam s_xpwm_xbias_nbp = 0.684052
  alterparam s_xpwm_xstretch_x = 0.417309
  alterparam s_xpwm_xa_ya = 1.25999
  alterparam s_xpwm_xa_yab = 2.60262e-05
  alterparam s_xpwm_xb_wd = -6.62373e-05
  alterparam s_xpwm_xb_wdb = 1.25996
  alterparam s_xpwm_xb_yb = 1.1785
  alterparam s_xpwm_xb_dd = 1.27269
  alterparam s_xpwm_xb_ybb = 0.000229493
  alterparam s_xpwm_xnand_m = 0.00114452
  alterparam s_xstage_xchain_s1 = 1.25102
  alterparam s_xstage_xchain_s2 = 0.0206267
  alterparam s_xstage_xchain_s3 = 0.685153
  alterparam s_xstage_xchain_s4 = 1.36931
  alterparam s_xstage_xchain_s5 = 0.0221091
  alterparam s_pwm = 0.00223223
  alterparam s_xstage_vdr = 1.17636
  alterparam s_xstage_xcore_vp = 0.348677
  alterparam s_xstage_xcore_vn = 0.0326526
  let state_found = 1
end

* state ff_hot 20m_high vc0 1.26000 i0 0.020948 v0 1.07312 s_xpwm_a 1.26131 s_xpwm_ck 0.00348 s_xpwm_vb 0.56423 s_xpwm_s 1.29615 s_xpwm_wb 0.00111 s_xpwm_b 0.00761 s_xpwm_xbias_ckb 1.24321 s_xpwm_xbias_upn 1.21312 s_xpwm_xbias_pbp 0.56895 s_xpwm_xbias_dnn 0.49977 s_xpwm_xbias_nbp 0.64253 s_xpwm_xstretch_x 0.33244 s_xpwm_xa_ya 1.25978 s_xpwm_xa_yab 0.00088 s_xpwm_xb_wd 0.00591 s_xpwm_xb_wdb 1.22274 s_xpwm_xb_yb 0.56400 s_xpwm_xb_dd 1.31062 s_xpwm_xb_ybb 1.14702 s_xpwm_xnand_m 0.81334 s_xstage_xchain_s1 0.00706 s_xstage_xchain_s2 1.25495 s_xstage_xchain_s3 0.06095 s_xstage_xchain_s4 1.08196 s_xstage_xchain_s5 0.81655 s_pwm 1.25497 s_xstage_vdr 0.08332 s_xstage_xcore_vp 0.42039 s_xstage_xcore_vn -0.05857
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 1
  alterparam vc0 = 1.26
  alterparam i0 = 0.0209479
  alterparam v0 = 1.07312
  alterparam s_xpwm_a = 1.26131
  alterparam s_xpwm_ck = 0.00347917
  alterparam s_xpwm_vb = 0.564232
  alterparam s_xpwm_s = 1.29615
  alterparam s_xpwm_wb = 0.00110852
  alterparam s_xpwm_b = 0.00760819
  alterparam s_xpwm_xbias_ckb = 1.24321
  alterparam s_xpwm_xbias_upn = 1.21312
  alterparam s_xpwm_xbias_pbp = 0.568954
  alterparam s_xpwm_xbias_dnn = 0.499767
  alterparam s_xpwm_xbias_nbp = 0.64253
  alterparam s_xpwm_xstretch_x = 0.332437
  alterparam s_xpwm_xa_ya = 1.25978
  alterparam s_xpwm_xa_yab = 0.000876884
  alterparam s_xpwm_xb_wd = 0.00590632
  alterparam s_xpwm_xb_wdb = 1.22274
  alterparam s_xpwm_xb_yb = 0.563998
  alterparam s_xpwm_xb_dd = 1.31062
  alterparam s_xpwm_xb_ybb = 1.14702
  alterparam s_xpwm_xnand_m = 0.813335
  alterparam s_xstage_xchain_s1 = 0.00706086
  alterparam s_xstage_xchain_s2 = 1.25495
  alterparam s_xstage_xchain_s3 = 0.0609486
  alterparam s_xstage_xchain_s4 = 1.08196
  alterparam s_xstage_xchain_s5 = 0.816549
  alterparam s_pwm = 1.25497
  alterparam s_xstage_vdr = 0.0833222
  alterparam s_xstage_xcore_vp = 0.420388
  alterparam s_xstage_xcore_vn = -0.0585725
  let state_found = 1
end

* state ff_hot 20m_low vc0 0.00000 i0 0.021366 v0 0.38977 s_xpwm_a 1.24698 s_xpwm_ck 0.00349 s_xpwm_vb 0.56222 s_xpwm_s 1.29653 s_xpwm_wb 0.00093 s_xpwm_b 1.25419 s_xpwm_xbias_ckb 1.24321 s_xpwm_xbias_upn 1.21213 s_xpwm_xbias_pbp 0.56873 s_xpwm_xbias_dnn 0.49330 s_xpwm_xbias_nbp 0.64251 s_xpwm_xstretch_x 0.33669 s_xpwm_xa_ya 1.25976 s_xpwm_xa_yab 0.00177 s_xpwm_xb_wd 0.00263 s_xpwm_xb_wdb 1.25905 s_xpwm_xb_yb 1.12143 s_xpwm_xb_dd 1.26819 s_xpwm_xb_ybb 0.00483 s_xpwm_xnand_m 0.01611 s_xstage_xchain_s1 0.93532 s_xstage_xchain_s2 1.07321 s_xstage_xchain_s3 0.04182 s_xstage_xchain_s4 0.84459 s_xstage_xchain_s5 1.24554 s_pwm 0.03263 s_xstage_vdr 0.00333 s_xstage_xcore_vp 1.22901 s_xstage_xcore_vn 1.16682
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 0
  alterparam vc0 = 0
  alterparam i0 = 0.0213664
  alterparam v0 = 0.389768
  alterparam s_xpwm_a = 1.24698
  alterparam s_xpwm_ck = 0.00348783
  alterparam s_xpwm_vb = 0.562217
  alterparam s_xpwm_s = 1.29653
  alterparam s_xpwm_wb = 0.000933142
  alterparam s_xpwm_b = 1.25419
  alterparam s_xpwm_xbias_ckb = 1.24321
  alterparam s_xpwm_xbias_upn = 1.21213
  alterparam s_xpwm_xbias_pbp = 0.568727
  alterparam s_xpwm_xbias_dnn = 0.493298
  alterparam s_xpwm_xbias_nbp = 0.642508
  alterparam s_xpwm_xstretch_x = 0.336693
  alterparam s_xpwm_xa_ya = 1.25976
  alterparam s_xpwm_xa_yab = 0.00176579
  alterparam s_xpwm_xb_wd = 0.0026272
  alterparam s_xpwm_xb_wdb = 1.25905
  alterparam s_xpwm_xb_yb = 1.12143
  alterparam s_xpwm_xb_dd = 1.26819
  alterparam s_xpwm_xb_ybb = 0.00482726
  alterparam s_xpwm_xnand_m = 0.0161128
  alterparam s_xstage_xchain_s1 = 0.935322
  alterparam s_xstage_xchain_s2 = 1.07321
  alterparam s_xstage_xchain_s3 = 0.0418201
  alterparam s_xstage_xchain_s4 = 0.844595
  alterparam s_xstage_xchain_s5 = 1.24554
  alterparam s_pwm = 0.03263
  alterparam s_xstage_vdr = 0.00333201
  alterparam s_xstage_xcore_vp = 1.22901
  alterparam s_xstage_xcore_vn = 1.16682
  let state_found = 1
end

* state ss_cold 20m_high vc0 1.14000 i0 0.020000 v0 0.95363 s_xpwm_a 0.87137 s_xpwm_ck 0.00228 s_xpwm_vb 0.12283 s_xpwm_s 1.16861 s_xpwm_wb 0.00164 s_xpwm_b 0.01866 s_xpwm_xbias_ckb 1.09834 s_xpwm_xbias_upn 1.06817 s_xpwm_xbias_pbp 0.19565 s_xpwm_xbias_dnn 0.03611 s_xpwm_xbias_nbp 0.68851 s_xpwm_xstretch_x 0.19505 s_xpwm_xa_ya 1.13387 s_xpwm_xa_yab 0.00371 s_xpwm_xb_wd 0.00761 s_xpwm_xb_wdb 0.63304 s_xpwm_xb_yb 0.45558 s_xpwm_xb_dd 1.21772 s_xpwm_xb_ybb 1.16958 s_xpwm_xnand_m 0.11668 s_xstage_xchain_s1 0.16262 s_xstage_xchain_s2 0.16707 s_xstage_xchain_s3 0.61024 s_xstage_xchain_s4 1.22838 s_xstage_xchain_s5 0.00045 s_pwm 1.10638 s_xstage_vdr 1.13999 s_xstage_xcore_vp -0.00000 s_xstage_xcore_vn -0.00000
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 1
  alterparam vc0 = 1.14
  alterparam i0 = 0.02
  alterparam v0 = 0.953625
  alterparam s_xpwm_a = 0.871365
  alterparam s_xpwm_ck = 0.0022844
  alterparam s_xpwm_vb = 0.122833
  alterparam s_xpwm_s = 1.16861
  alterparam s_xpwm_wb = 0.00164225
  alterparam s_xpwm_b = 0.0186583
  alterparam s_xpwm_xbias_ckb = 1.09834
  alterparam s_xpwm_xbias_upn = 1.06817
  alterparam s_xpwm_xbias_pbp = 0.195655
  alterparam s_xpwm_xbias_dnn = 0.0361133
  alterparam s_xpwm_xbias_nbp = 0.688514
  alterparam s_xpwm_xstretch_x = 0.195047
  alterparam s_xpwm_xa_ya = 1.13387
  alterparam s_xpwm_xa_yab = 0.00371375
  alterparam s_xpwm_xb_wd = 0.00760783
  alterparam s_xpwm_xb_wdb = 0.633037
  alterparam s_xpwm_xb_yb = 0.455583
  alterparam s_xpwm_xb_dd = 1.21772
  alterparam s_xpwm_xb_ybb = 1.16958
  alterparam s_xpwm_xnand_m = 0.116684
  alterparam s_xstage_xchain_s1 = 0.162615
  alterparam s_xstage_xchain_s2 = 0.167067
  alterparam s_xstage_xchain_s3 = 0.610244
  alterparam s_xstage_xchain_s4 = 1.22838
  alterparam s_xstage_xchain_s5 = 0.000453873
  alterparam s_pwm = 1.10638
  alterparam s_xstage_vdr = 1.13999
  alterparam s_xstage_xcore_vp = -6.62238e-07
  alterparam s_xstage_xcore_vn = -9.61257e-07
  let state_found = 1
end

* state ss_cold 20m_low vc0 0.00000 i0 0.020000 v0 -0.15432 s_xpwm_a 0.87127 s_xpwm_ck 0.00230 s_xpwm_vb 0.12024 s_xpwm_s 1.16917 s_xpwm_wb 0.00173 s_xpwm_b 0.33117 s_xpwm_xbias_ckb 1.09834 s_xpwm_xbias_upn 1.06721 s_xpwm_xbias_pbp 0.19550 s_xpwm_xbias_dnn 0.03586 s_xpwm_xbias_nbp 0.68854 s_xpwm_xstretch_x 0.19905 s_xpwm_xa_ya 1.13347 s_xpwm_xa_yab 0.00382 s_xpwm_xb_wd 0.01862 s_xpwm_xb_wdb 1.04167 s_xpwm_xb_yb 1.03882 s_xpwm_xb_dd 1.09597 s_xpwm_xb_ybb 0.00639 s_xpwm_xnand_m 0.13032 s_xstage_xchain_s1 0.23582 s_xstage_xchain_s2 0.00809 s_xstage_xchain_s3 1.14530 s_xstage_xchain_s4 0.00019 s_xstage_xchain_s5 1.14002 s_pwm 1.16392 s_xstage_vdr 0.00000 s_xstage_xcore_vp 1.14000 s_xstage_xcore_vn 1.13999
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 0
  alterparam vc0 = 0
  alterparam i0 = 0.02
  alterparam v0 = -0.154315
  alterparam s_xpwm_a = 0.87127
  alterparam s_xpwm_ck = 0.00230034
  alterparam s_xpwm_vb = 0.120241
  alterparam s_xpwm_s = 1.16917
  alterparam s_xpwm_wb = 0.00173034
  alterparam s_xpwm_b = 0.331174
  alterparam s_xpwm_xbias_ckb = 1.09834
  alterparam s_xpwm_xbias_upn = 1.06721
  alterparam s_xpwm_xbias_pbp = 0.195497
  alterparam s_xpwm_xbias_dnn = 0.0358612
  alterparam s_xpwm_xbias_nbp = 0.688542
  alterparam s_xpwm_xstretch_x = 0.199049
  alterparam s_xpwm_xa_ya = 1.13347
  alterparam s_xpwm_xa_yab = 0.00381776
  alterparam s_xpwm_xb_wd = 0.0186226
  alterparam s_xpwm_xb_wdb = 1.04167
  alterparam s_xpwm_xb_yb = 1.03882
  alterparam s_xpwm_xb_dd = 1.09597
  alterparam s_xpwm_xb_ybb = 0.00638624
  alterparam s_xpwm_xnand_m = 0.130321
  alterparam s_xstage_xchain_s1 = 0.23582
  alterparam s_xstage_xchain_s2 = 0.00809373
  alterparam s_xstage_xchain_s3 = 1.1453
  alterparam s_xstage_xchain_s4 = 0.000190084
  alterparam s_xstage_xchain_s5 = 1.14002
  alterparam s_pwm = 1.16392
  alterparam s_xstage_vdr = 2.81303e-06
  alterparam s_xstage_xcore_vp = 1.14
  alterparam s_xstage_xcore_vn = 1.13999
  let state_found = 1
end

* state ss_hot 20m_high vc0 1.14000 i0 0.017449 v0 0.87619 s_xpwm_a 0.58313 s_xpwm_ck 0.01122 s_xpwm_vb 0.27966 s_xpwm_s 1.16092 s_xpwm_wb 0.00772 s_xpwm_b 0.25043 s_xpwm_xbias_ckb 1.05389 s_xpwm_xbias_upn 0.94915 s_xpwm_xbias_pbp 0.37112 s_xpwm_xbias_dnn 0.04834 s_xpwm_xbias_nbp 0.62884 s_xpwm_xstretch_x 0.17235 s_xpwm_xa_ya 1.11444 s_xpwm_xa_yab 0.00565 s_xpwm_xb_wd 0.03495 s_xpwm_xb_wdb 0.45328 s_xpwm_xb_yb 0.51500 s_xpwm_xb_dd 1.20259 s_xpwm_xb_ybb 1.15382 s_xpwm_xnand_m 0.02123 s_xstage_xchain_s1 0.89633 s_xstage_xchain_s2 0.05456 s_xstage_xchain_s3 0.48667 s_xstage_xchain_s4 1.22365 s_xstage_xchain_s5 0.00859 s_pwm 1.01588 s_xstage_vdr 1.12852 s_xstage_xcore_vp 0.03254 s_xstage_xcore_vn 0.00215
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 1
  alterparam vc0 = 1.14
  alterparam i0 = 0.0174488
  alterparam v0 = 0.876189
  alterparam s_xpwm_a = 0.583133
  alterparam s_xpwm_ck = 0.0112245
  alterparam s_xpwm_vb = 0.279655
  alterparam s_xpwm_s = 1.16092
  alterparam s_xpwm_wb = 0.00772039
  alterparam s_xpwm_b = 0.250428
  alterparam s_xpwm_xbias_ckb = 1.05389
  alterparam s_xpwm_xbias_upn = 0.949153
  alterparam s_xpwm_xbias_pbp = 0.371123
  alterparam s_xpwm_xbias_dnn = 0.0483369
  alterparam s_xpwm_xbias_nbp = 0.628841
  alterparam s_xpwm_xstretch_x = 0.172353
  alterparam s_xpwm_xa_ya = 1.11444
  alterparam s_xpwm_xa_yab = 0.00564646
  alterparam s_xpwm_xb_wd = 0.0349478
  alterparam s_xpwm_xb_wdb = 0.453279
  alterparam s_xpwm_xb_yb = 0.515002
  alterparam s_xpwm_xb_dd = 1.20259
  alterparam s_xpwm_xb_ybb = 1.15382
  alterparam s_xpwm_xnand_m = 0.0212329
  alterparam s_xstage_xchain_s1 = 0.896327
  alterparam s_xstage_xchain_s2 = 0.0545592
  alterparam s_xstage_xchain_s3 = 0.486673
  alterparam s_xstage_xchain_s4 = 1.22365
  alterparam s_xstage_xchain_s5 = 0.00858933
  alterparam s_pwm = 1.01588
  alterparam s_xstage_vdr = 1.12852
  alterparam s_xstage_xcore_vp = 0.0325392
  alterparam s_xstage_xcore_vn = 0.00215412
  let state_found = 1
end

* state ss_hot 20m_low vc0 0.00000 i0 0.020000 v0 -0.18624 s_xpwm_a 0.57174 s_xpwm_ck 0.01125 s_xpwm_vb 0.27675 s_xpwm_s 1.16161 s_xpwm_wb 0.00850 s_xpwm_b 0.24427 s_xpwm_xbias_ckb 1.05389 s_xpwm_xbias_upn 0.94505 s_xpwm_xbias_pbp 0.37089 s_xpwm_xbias_dnn 0.04803 s_xpwm_xbias_nbp 0.62882 s_xpwm_xstretch_x 0.17552 s_xpwm_xa_ya 1.11326 s_xpwm_xa_yab 0.00576 s_xpwm_xb_wd 0.06245 s_xpwm_xb_wdb 0.96538 s_xpwm_xb_yb 0.94142 s_xpwm_xb_dd 0.99254 s_xpwm_xb_ybb 0.36805 s_xpwm_xnand_m 0.01287 s_xstage_xchain_s1 1.05246 s_xstage_xchain_s2 -0.00487 s_xstage_xchain_s3 1.13887 s_xstage_xchain_s4 0.00005 s_xstage_xchain_s5 1.14000 s_pwm 0.99239 s_xstage_vdr 0.00008 s_xstage_xcore_vp 1.14000 s_xstage_xcore_vn 1.14000
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 0
  alterparam vc0 = 0
  alterparam i0 = 0.02
  alterparam v0 = -0.186244
  alterparam s_xpwm_a = 0.57174
  alterparam s_xpwm_ck = 0.011247
  alterparam s_xpwm_vb = 0.276746
  alterparam s_xpwm_s = 1.16161
  alterparam s_xpwm_wb = 0.00849851
  alterparam s_xpwm_b = 0.244269
  alterparam s_xpwm_xbias_ckb = 1.05389
  alterparam s_xpwm_xbias_upn = 0.945049
  alterparam s_xpwm_xbias_pbp = 0.370887
  alterparam s_xpwm_xbias_dnn = 0.0480345
  alterparam s_xpwm_xbias_nbp = 0.628817
  alterparam s_xpwm_xstretch_x = 0.175524
  alterparam s_xpwm_xa_ya = 1.11326
  alterparam s_xpwm_xa_yab = 0.0057641
  alterparam s_xpwm_xb_wd = 0.0624483
  alterparam s_xpwm_xb_wdb = 0.965376
  alterparam s_xpwm_xb_yb = 0.94142
  alterparam s_xpwm_xb_dd = 0.992542
  alterparam s_xpwm_xb_ybb = 0.368049
  alterparam s_xpwm_xnand_m = 0.0128673
  alterparam s_xstage_xchain_s1 = 1.05246
  alterparam s_xstage_xchain_s2 = -0.00486798
  alterparam s_xstage_xchain_s3 = 1.13887
  alterparam s_xstage_xchain_s4 = 5.28802e-05
  alterparam s_xstage_xchain_s5 = 1.14
  alterparam s_pwm = 0.992388
  alterparam s_xstage_vdr = 7.54161e-05
  alterparam s_xstage_xcore_vp = 1.14
  alterparam s_xstage_xcore_vn = 1.14
  let state_found = 1
end

* state tt 20m_high vc0 1.20000 i0 0.019999 v0 1.02998 s_xpwm_a 1.19721 s_xpwm_ck 0.00168 s_xpwm_vb 0.31698 s_xpwm_s 1.23788 s_xpwm_wb 0.00057 s_xpwm_b 0.00316 s_xpwm_xbias_ckb 1.18436 s_xpwm_xbias_upn 1.15595 s_xpwm_xbias_pbp 0.37404 s_xpwm_xbias_dnn 0.28970 s_xpwm_xbias_nbp 0.66901 s_xpwm_xstretch_x 0.29144 s_xpwm_xa_ya 1.19970 s_xpwm_xa_yab 0.00040 s_xpwm_xb_wd 0.00626 s_xpwm_xb_wdb 1.15809 s_xpwm_xb_yb 0.50925 s_xpwm_xb_dd 1.26017 s_xpwm_xb_ybb 1.22398 s_xpwm_xnand_m 0.58652 s_xstage_xchain_s1 0.01131 s_xstage_xchain_s2 1.18101 s_xstage_xchain_s3 0.06486 s_xstage_xchain_s4 0.84711 s_xstage_xchain_s5 0.29196 s_pwm 1.18933 s_xstage_vdr 1.21790 s_xstage_xcore_vp -0.00030 s_xstage_xcore_vn -0.00057
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 1
  alterparam vc0 = 1.2
  alterparam i0 = 0.0199992
  alterparam v0 = 1.02998
  alterparam s_xpwm_a = 1.19721
  alterparam s_xpwm_ck = 0.00167927
  alterparam s_xpwm_vb = 0.316979
  alterparam s_xpwm_s = 1.23788
  alterparam s_xpwm_wb = 0.000568182
  alterparam s_xpwm_b = 0.0031585
  alterparam s_xpwm_xbias_ckb = 1.18436
  alterparam s_xpwm_xbias_upn = 1.15595
  alterparam s_xpwm_xbias_pbp = 0.374037
  alterparam s_xpwm_xbias_dnn = 0.289703
  alterparam s_xpwm_xbias_nbp = 0.669011
  alterparam s_xpwm_xstretch_x = 0.291436
  alterparam s_xpwm_xa_ya = 1.1997
  alterparam s_xpwm_xa_yab = 0.000403543
  alterparam s_xpwm_xb_wd = 0.00625663
  alterparam s_xpwm_xb_wdb = 1.15809
  alterparam s_xpwm_xb_yb = 0.509254
  alterparam s_xpwm_xb_dd = 1.26017
  alterparam s_xpwm_xb_ybb = 1.22398
  alterparam s_xpwm_xnand_m = 0.586519
  alterparam s_xstage_xchain_s1 = 0.0113139
  alterparam s_xstage_xchain_s2 = 1.18101
  alterparam s_xstage_xchain_s3 = 0.0648606
  alterparam s_xstage_xchain_s4 = 0.847106
  alterparam s_xstage_xchain_s5 = 0.291961
  alterparam s_pwm = 1.18933
  alterparam s_xstage_vdr = 1.2179
  alterparam s_xstage_xcore_vp = -0.000301141
  alterparam s_xstage_xcore_vn = -0.000569001
  let state_found = 1
end

* state tt 20m_low vc0 0.00000 i0 0.025661 v0 0.25993 s_xpwm_a 1.15208 s_xpwm_ck 0.00170 s_xpwm_vb 0.31340 s_xpwm_s 1.23870 s_xpwm_wb 0.00042 s_xpwm_b 1.17068 s_xpwm_xbias_ckb 1.18436 s_xpwm_xbias_upn 1.15585 s_xpwm_xbias_pbp 0.37400 s_xpwm_xbias_dnn 0.28009 s_xpwm_xbias_nbp 0.66888 s_xpwm_xstretch_x 0.29756 s_xpwm_xa_ya 1.19970 s_xpwm_xa_yab 0.00086 s_xpwm_xb_wd 0.00202 s_xpwm_xb_wdb 1.19626 s_xpwm_xb_yb 1.10323 s_xpwm_xb_dd 1.21602 s_xpwm_xb_ybb 0.00231 s_xpwm_xnand_m 0.04706 s_xstage_xchain_s1 0.27067 s_xstage_xchain_s2 1.20171 s_xstage_xchain_s3 0.29602 s_xstage_xchain_s4 0.04820 s_xstage_xchain_s5 1.21472 s_pwm 0.09171 s_xstage_vdr 0.00651 s_xstage_xcore_vp 1.14598 s_xstage_xcore_vn 0.99890
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 0
  alterparam vc0 = 0
  alterparam i0 = 0.0256612
  alterparam v0 = 0.259927
  alterparam s_xpwm_a = 1.15208
  alterparam s_xpwm_ck = 0.00169667
  alterparam s_xpwm_vb = 0.313403
  alterparam s_xpwm_s = 1.2387
  alterparam s_xpwm_wb = 0.000419068
  alterparam s_xpwm_b = 1.17068
  alterparam s_xpwm_xbias_ckb = 1.18436
  alterparam s_xpwm_xbias_upn = 1.15585
  alterparam s_xpwm_xbias_pbp = 0.373995
  alterparam s_xpwm_xbias_dnn = 0.280093
  alterparam s_xpwm_xbias_nbp = 0.668876
  alterparam s_xpwm_xstretch_x = 0.297558
  alterparam s_xpwm_xa_ya = 1.1997
  alterparam s_xpwm_xa_yab = 0.000862848
  alterparam s_xpwm_xb_wd = 0.00201853
  alterparam s_xpwm_xb_wdb = 1.19626
  alterparam s_xpwm_xb_yb = 1.10323
  alterparam s_xpwm_xb_dd = 1.21602
  alterparam s_xpwm_xb_ybb = 0.00231117
  alterparam s_xpwm_xnand_m = 0.0470601
  alterparam s_xstage_xchain_s1 = 0.27067
  alterparam s_xstage_xchain_s2 = 1.20171
  alterparam s_xstage_xchain_s3 = 0.296023
  alterparam s_xstage_xchain_s4 = 0.0481978
  alterparam s_xstage_xchain_s5 = 1.21472
  alterparam s_pwm = 0.0917093
  alterparam s_xstage_vdr = 0.00650762
  alterparam s_xstage_xcore_vp = 1.14598
  alterparam s_xstage_xcore_vn = 0.998902
  let state_found = 1
end

if state_found eq 0
  echo "Error: no stored state of the openloop bench for this corner and load"
end
