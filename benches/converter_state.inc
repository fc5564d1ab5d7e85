* ------------------------------------------------------------------------
* converter_state.inc   Stored steady states of the converter bench
* ------------------------------------------------------------------------
*
* Written by benches/lib/state.tcl (make converter-state), do not edit.

let state_found = 0

* state ff_cold 10m vc0 0.00000 i0 -0.004204 v0 0.60291 s_xpwm_a 1.25915 s_xpwm_ck 0.00089 s_xpwm_vb 0.39295 s_xpwm_s 1.30263 s_xpwm_wb 0.00020 s_xpwm_b 1.25982 s_xpwm_xbias_ckb 1.25866 s_xpwm_xbias_upn 1.24652 s_xpwm_xbias_pbp 0.40386 s_xpwm_xbias_dnn 0.36867 s_xpwm_xbias_nbp 0.68405 s_xpwm_xstretch_x 0.41731 s_xpwm_xa_ya 1.25999 s_xpwm_xa_yab 0.00003 s_xpwm_xb_wd -0.00007 s_xpwm_xb_wdb 1.25996 s_xpwm_xb_yb 1.17850 s_xpwm_xb_dd 1.27269 s_xpwm_xb_ybb 0.00023 s_xpwm_xnand_m 0.00114 s_xstage_xchain_s1 1.25102 s_xstage_xchain_s2 0.02063 s_xstage_xchain_s3 0.68514 s_xstage_xchain_s4 1.36927 s_xstage_xchain_s5 0.02184 s_pwm 0.00223 s_xstage_vdr 1.17817 s_xstage_xcore_vp 0.33703 s_xstage_xcore_vn 0.02872
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam vc0 = 0
  alterparam i0 = -0.00420354
  alterparam v0 = 0.602908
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
  alterparam s_xpwm_xa_yab = 2.6026e-05
  alterparam s_xpwm_xb_wd = -6.62373e-05
  alterparam s_xpwm_xb_wdb = 1.25996
  alterparam s_xpwm_xb_yb = 1.1785
  alterparam s_xpwm_xb_dd = 1.27269
  alterparam s_xpwm_xb_ybb = 0.000229492
  alterparam s_xpwm_xnand_m = 0.00114453
  alterparam s_xstage_xchain_s1 = 1.25102
  alterparam s_xstage_xchain_s2 = 0.020627
  alterparam s_xstage_xchain_s3 = 0.685136
  alterparam s_xstage_xchain_s4 = 1.36927
  alterparam s_xstage_xchain_s5 = 0.0218371
  alterparam s_pwm = 0.00223225
  alterparam s_xstage_vdr = 1.17817
  alterparam s_xstage_xcore_vp = 0.33703
  alterparam s_xstage_xcore_vn = 0.0287191
  let state_found = 1
end

* state ff_cold 20m vc0 0.63381 i0 0.005969 v0 0.60155 s_xpwm_a 1.23825 s_xpwm_ck 0.00089 s_xpwm_vb 0.39288 s_xpwm_s 1.30255 s_xpwm_wb 0.00033 s_xpwm_b 1.24838 s_xpwm_xbias_ckb 1.25866 s_xpwm_xbias_upn 1.24653 s_xpwm_xbias_pbp 0.40387 s_xpwm_xbias_dnn 0.36639 s_xpwm_xbias_nbp 0.68402 s_xpwm_xstretch_x 0.41624 s_xpwm_xa_ya 1.25999 s_xpwm_xa_yab 0.00107 s_xpwm_xb_wd 0.00002 s_xpwm_xb_wdb 1.25995 s_xpwm_xb_yb 0.96707 s_xpwm_xb_dd 1.29388 s_xpwm_xb_ybb 0.00354 s_xpwm_xnand_m 0.00595 s_xstage_xchain_s1 0.58337 s_xstage_xchain_s2 1.36807 s_xstage_xchain_s3 0.00117 s_xstage_xchain_s4 1.25877 s_xstage_xchain_s5 0.02485 s_pwm 0.01100 s_xstage_vdr 1.17248 s_xstage_xcore_vp 0.37049 s_xstage_xcore_vn 0.04259
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam vc0 = 0.633814
  alterparam i0 = 0.00596866
  alterparam v0 = 0.601554
  alterparam s_xpwm_a = 1.23825
  alterparam s_xpwm_ck = 0.000892808
  alterparam s_xpwm_vb = 0.392879
  alterparam s_xpwm_s = 1.30255
  alterparam s_xpwm_wb = 0.000327909
  alterparam s_xpwm_b = 1.24838
  alterparam s_xpwm_xbias_ckb = 1.25866
  alterparam s_xpwm_xbias_upn = 1.24653
  alterparam s_xpwm_xbias_pbp = 0.403867
  alterparam s_xpwm_xbias_dnn = 0.366392
  alterparam s_xpwm_xbias_nbp = 0.684022
  alterparam s_xpwm_xstretch_x = 0.416245
  alterparam s_xpwm_xa_ya = 1.25999
  alterparam s_xpwm_xa_yab = 0.00106555
  alterparam s_xpwm_xb_wd = 2.27925e-05
  alterparam s_xpwm_xb_wdb = 1.25995
  alterparam s_xpwm_xb_yb = 0.967073
  alterparam s_xpwm_xb_dd = 1.29388
  alterparam s_xpwm_xb_ybb = 0.00353662
  alterparam s_xpwm_xnand_m = 0.00595256
  alterparam s_xstage_xchain_s1 = 0.583365
  alterparam s_xstage_xchain_s2 = 1.36807
  alterparam s_xstage_xchain_s3 = 0.00117193
  alterparam s_xstage_xchain_s4 = 1.25877
  alterparam s_xstage_xchain_s5 = 0.0248493
  alterparam s_pwm = 0.0109999
  alterparam s_xstage_vdr = 1.17248
  alterparam s_xstage_xcore_vp = 0.370488
  alterparam s_xstage_xcore_vn = 0.0425906
  let state_found = 1
end

* state ff_cold 30m vc0 0.84104 i0 0.017258 v0 0.60227 s_xpwm_a 1.22151 s_xpwm_ck 0.00089 s_xpwm_vb 0.39288 s_xpwm_s 1.30243 s_xpwm_wb 0.00038 s_xpwm_b 0.89438 s_xpwm_xbias_ckb 1.25866 s_xpwm_xbias_upn 1.24640 s_xpwm_xbias_pbp 0.40381 s_xpwm_xbias_dnn 0.36209 s_xpwm_xbias_nbp 0.68394 s_xpwm_xstretch_x 0.41544 s_xpwm_xa_ya 1.25998 s_xpwm_xa_yab -0.00284 s_xpwm_xb_wd 0.00026 s_xpwm_xb_wdb 1.26003 s_xpwm_xb_yb 0.85306 s_xpwm_xb_dd 1.29528 s_xpwm_xb_ybb 0.02674 s_xpwm_xnand_m 0.39637 s_xstage_xchain_s1 -0.00091 s_xstage_xchain_s2 1.25936 s_xstage_xchain_s3 0.00036 s_xstage_xchain_s4 1.25872 s_xstage_xchain_s5 0.02445 s_pwm 1.33605 s_xstage_vdr 1.17514 s_xstage_xcore_vp 0.35089 s_xstage_xcore_vn 0.03420
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam vc0 = 0.841039
  alterparam i0 = 0.0172581
  alterparam v0 = 0.602267
  alterparam s_xpwm_a = 1.22151
  alterparam s_xpwm_ck = 0.000892061
  alterparam s_xpwm_vb = 0.392881
  alterparam s_xpwm_s = 1.30243
  alterparam s_xpwm_wb = 0.000380061
  alterparam s_xpwm_b = 0.89438
  alterparam s_xpwm_xbias_ckb = 1.25866
  alterparam s_xpwm_xbias_upn = 1.2464
  alterparam s_xpwm_xbias_pbp = 0.403811
  alterparam s_xpwm_xbias_dnn = 0.362092
  alterparam s_xpwm_xbias_nbp = 0.68394
  alterparam s_xpwm_xstretch_x = 0.415437
  alterparam s_xpwm_xa_ya = 1.25998
  alterparam s_xpwm_xa_yab = -0.00284376
  alterparam s_xpwm_xb_wd = 0.000256439
  alterparam s_xpwm_xb_wdb = 1.26003
  alterparam s_xpwm_xb_yb = 0.853065
  alterparam s_xpwm_xb_dd = 1.29528
  alterparam s_xpwm_xb_ybb = 0.0267435
  alterparam s_xpwm_xnand_m = 0.396367
  alterparam s_xstage_xchain_s1 = -0.000911284
  alterparam s_xstage_xchain_s2 = 1.25936
  alterparam s_xstage_xchain_s3 = 0.000359036
  alterparam s_xstage_xchain_s4 = 1.25872
  alterparam s_xstage_xchain_s5 = 0.0244485
  alterparam s_pwm = 1.33605
  alterparam s_xstage_vdr = 1.17514
  alterparam s_xstage_xcore_vp = 0.350892
  alterparam s_xstage_xcore_vn = 0.0342045
  let state_found = 1
end

* state ff_hot 10m vc0 0.00000 i0 0.016159 v0 0.64659 s_xpwm_a 1.24698 s_xpwm_ck 0.00349 s_xpwm_vb 0.56222 s_xpwm_s 1.29653 s_xpwm_wb 0.00093 s_xpwm_b 1.25419 s_xpwm_xbias_ckb 1.24321 s_xpwm_xbias_upn 1.21213 s_xpwm_xbias_pbp 0.56873 s_xpwm_xbias_dnn 0.49330 s_xpwm_xbias_nbp 0.64251 s_xpwm_xstretch_x 0.33669 s_xpwm_xa_ya 1.25976 s_xpwm_xa_yab 0.00177 s_xpwm_xb_wd 0.00263 s_xpwm_xb_wdb 1.25905 s_xpwm_xb_yb 1.12143 s_xpwm_xb_dd 1.26819 s_xpwm_xb_ybb 0.00483 s_xpwm_xnand_m 0.01611 s_xstage_xchain_s1 0.93532 s_xstage_xchain_s2 1.07321 s_xstage_xchain_s3 0.04183 s_xstage_xchain_s4 0.84460 s_xstage_xchain_s5 1.24543 s_pwm 0.03263 s_xstage_vdr -0.00263 s_xstage_xcore_vp 1.20919 s_xstage_xcore_vn 0.74462
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam vc0 = 0
  alterparam i0 = 0.0161592
  alterparam v0 = 0.646586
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
  alterparam s_xstage_xchain_s3 = 0.0418255
  alterparam s_xstage_xchain_s4 = 0.844604
  alterparam s_xstage_xchain_s5 = 1.24543
  alterparam s_pwm = 0.03263
  alterparam s_xstage_vdr = -0.00263109
  alterparam s_xstage_xcore_vp = 1.20919
  alterparam s_xstage_xcore_vn = 0.744624
  let state_found = 1
end

* state ff_hot 20m vc0 0.63351 i0 0.029091 v0 0.60323 s_xpwm_a 1.21299 s_xpwm_ck 0.00349 s_xpwm_vb 0.56212 s_xpwm_s 1.29646 s_xpwm_wb 0.00109 s_xpwm_b 1.10091 s_xpwm_xbias_ckb 1.24321 s_xpwm_xbias_upn 1.21131 s_xpwm_xbias_pbp 0.56847 s_xpwm_xbias_dnn 0.48045 s_xpwm_xbias_nbp 0.64230 s_xpwm_xstretch_x 0.33543 s_xpwm_xa_ya 1.25979 s_xpwm_xa_yab 0.00071 s_xpwm_xb_wd 0.00321 s_xpwm_xb_wdb 1.25744 s_xpwm_xb_yb 0.87851 s_xpwm_xb_dd 1.29072 s_xpwm_xb_ybb 0.05118 s_xpwm_xnand_m 0.23474 s_xstage_xchain_s1 0.00994 s_xstage_xchain_s2 1.25180 s_xstage_xchain_s3 0.04873 s_xstage_xchain_s4 0.82375 s_xstage_xchain_s5 1.26134 s_pwm 0.58270 s_xstage_vdr -0.00001 s_xstage_xcore_vp 1.20037 s_xstage_xcore_vn 0.35469
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam vc0 = 0.633511
  alterparam i0 = 0.0290908
  alterparam v0 = 0.603233
  alterparam s_xpwm_a = 1.21299
  alterparam s_xpwm_ck = 0.003488
  alterparam s_xpwm_vb = 0.562115
  alterparam s_xpwm_s = 1.29646
  alterparam s_xpwm_wb = 0.00109391
  alterparam s_xpwm_b = 1.10091
  alterparam s_xpwm_xbias_ckb = 1.24321
  alterparam s_xpwm_xbias_upn = 1.21131
  alterparam s_xpwm_xbias_pbp = 0.568466
  alterparam s_xpwm_xbias_dnn = 0.480452
  alterparam s_xpwm_xbias_nbp = 0.642296
  alterparam s_xpwm_xstretch_x = 0.335432
  alterparam s_xpwm_xa_ya = 1.25979
  alterparam s_xpwm_xa_yab = 0.000707214
  alterparam s_xpwm_xb_wd = 0.00320662
  alterparam s_xpwm_xb_wdb = 1.25744
  alterparam s_xpwm_xb_yb = 0.878506
  alterparam s_xpwm_xb_dd = 1.29072
  alterparam s_xpwm_xb_ybb = 0.051178
  alterparam s_xpwm_xnand_m = 0.234743
  alterparam s_xstage_xchain_s1 = 0.00994105
  alterparam s_xstage_xchain_s2 = 1.2518
  alterparam s_xstage_xchain_s3 = 0.0487281
  alterparam s_xstage_xchain_s4 = 0.823753
  alterparam s_xstage_xchain_s5 = 1.26134
  alterparam s_pwm = 0.582703
  alterparam s_xstage_vdr = -6.54767e-06
  alterparam s_xstage_xcore_vp = 1.20037
  alterparam s_xstage_xcore_vn = 0.354694
  let state_found = 1
end

* state ff_hot 30m vc0 0.91237 i0 0.041032 v0 0.60228 s_xpwm_a 1.26651 s_xpwm_ck 0.00349 s_xpwm_vb 0.56267 s_xpwm_s 1.29635 s_xpwm_wb 0.00112 s_xpwm_b 0.25720 s_xpwm_xbias_ckb 1.24321 s_xpwm_xbias_upn 1.21328 s_xpwm_xbias_pbp 0.56898 s_xpwm_xbias_dnn 0.50036 s_xpwm_xbias_nbp 0.64253 s_xpwm_xstretch_x 0.33469 s_xpwm_xa_ya 1.25977 s_xpwm_xa_yab 0.00121 s_xpwm_xb_wd 0.00406 s_xpwm_xb_wdb 1.25261 s_xpwm_xb_yb 0.74585 s_xpwm_xb_dd 1.29587 s_xpwm_xb_ybb 0.43800 s_xpwm_xnand_m 0.86682 s_xstage_xchain_s1 0.01021 s_xstage_xchain_s2 1.24966 s_xstage_xchain_s3 0.04849 s_xstage_xchain_s4 0.83833 s_xstage_xchain_s5 1.24733 s_pwm 1.28988 s_xstage_vdr 0.02344 s_xstage_xcore_vp 1.14862 s_xstage_xcore_vn -0.15970
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam vc0 = 0.912368
  alterparam i0 = 0.0410325
  alterparam v0 = 0.602278
  alterparam s_xpwm_a = 1.26651
  alterparam s_xpwm_ck = 0.00348557
  alterparam s_xpwm_vb = 0.562667
  alterparam s_xpwm_s = 1.29635
  alterparam s_xpwm_wb = 0.00112007
  alterparam s_xpwm_b = 0.257197
  alterparam s_xpwm_xbias_ckb = 1.24321
  alterparam s_xpwm_xbias_upn = 1.21328
  alterparam s_xpwm_xbias_pbp = 0.568983
  alterparam s_xpwm_xbias_dnn = 0.500363
  alterparam s_xpwm_xbias_nbp = 0.642526
  alterparam s_xpwm_xstretch_x = 0.334688
  alterparam s_xpwm_xa_ya = 1.25977
  alterparam s_xpwm_xa_yab = 0.00120789
  alterparam s_xpwm_xb_wd = 0.00405905
  alterparam s_xpwm_xb_wdb = 1.25261
  alterparam s_xpwm_xb_yb = 0.745852
  alterparam s_xpwm_xb_dd = 1.29587
  alterparam s_xpwm_xb_ybb = 0.437997
  alterparam s_xpwm_xnand_m = 0.866824
  alterparam s_xstage_xchain_s1 = 0.0102119
  alterparam s_xstage_xchain_s2 = 1.24966
  alterparam s_xstage_xchain_s3 = 0.0484904
  alterparam s_xstage_xchain_s4 = 0.838325
  alterparam s_xstage_xchain_s5 = 1.24733
  alterparam s_pwm = 1.28988
  alterparam s_xstage_vdr = 0.0234367
  alterparam s_xstage_xcore_vp = 1.14862
  alterparam s_xstage_xcore_vn = -0.1597
  let state_found = 1
end

* state ss_cold 10m vc0 0.85164 i0 0.005646 v0 0.59696 s_xpwm_a 0.86746 s_xpwm_ck 0.00229 s_xpwm_vb 0.12149 s_xpwm_s 1.16881 s_xpwm_wb 0.00165 s_xpwm_b 0.02278 s_xpwm_xbias_ckb 1.09834 s_xpwm_xbias_upn 1.06692 s_xpwm_xbias_pbp 0.19549 s_xpwm_xbias_dnn 0.03534 s_xpwm_xbias_nbp 0.68844 s_xpwm_xstretch_x 0.19675 s_xpwm_xa_ya 1.13370 s_xpwm_xa_yab 0.00367 s_xpwm_xb_wd 0.01280 s_xpwm_xb_wdb 1.01040 s_xpwm_xb_yb 0.73101 s_xpwm_xb_dd 1.19007 s_xpwm_xb_ybb 1.10893 s_xpwm_xnand_m 0.11319 s_xstage_xchain_s1 0.35263 s_xstage_xchain_s2 -0.00152 s_xstage_xchain_s3 1.13634 s_xstage_xchain_s4 0.01113 s_xstage_xchain_s5 0.71460 s_pwm 1.09125 s_xstage_vdr 1.22897 s_xstage_xcore_vp 0.00041 s_xstage_xcore_vn 0.00005
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam vc0 = 0.851644
  alterparam i0 = 0.00564636
  alterparam v0 = 0.596958
  alterparam s_xpwm_a = 0.867464
  alterparam s_xpwm_ck = 0.00229223
  alterparam s_xpwm_vb = 0.121489
  alterparam s_xpwm_s = 1.16881
  alterparam s_xpwm_wb = 0.00165469
  alterparam s_xpwm_b = 0.0227809
  alterparam s_xpwm_xbias_ckb = 1.09834
  alterparam s_xpwm_xbias_upn = 1.06692
  alterparam s_xpwm_xbias_pbp = 0.195488
  alterparam s_xpwm_xbias_dnn = 0.0353385
  alterparam s_xpwm_xbias_nbp = 0.688441
  alterparam s_xpwm_xstretch_x = 0.196752
  alterparam s_xpwm_xa_ya = 1.1337
  alterparam s_xpwm_xa_yab = 0.0036737
  alterparam s_xpwm_xb_wd = 0.0127999
  alterparam s_xpwm_xb_wdb = 1.0104
  alterparam s_xpwm_xb_yb = 0.731011
  alterparam s_xpwm_xb_dd = 1.19007
  alterparam s_xpwm_xb_ybb = 1.10893
  alterparam s_xpwm_xnand_m = 0.113193
  alterparam s_xstage_xchain_s1 = 0.352631
  alterparam s_xstage_xchain_s2 = -0.00152344
  alterparam s_xstage_xchain_s3 = 1.13634
  alterparam s_xstage_xchain_s4 = 0.011132
  alterparam s_xstage_xchain_s5 = 0.714602
  alterparam s_pwm = 1.09125
  alterparam s_xstage_vdr = 1.22897
  alterparam s_xstage_xcore_vp = 0.000414485
  alterparam s_xstage_xcore_vn = 4.60629e-05
  let state_found = 1
end

* state ss_cold 20m vc0 0.95355 i0 0.015527 v0 0.59737 s_xpwm_a 0.86894 s_xpwm_ck 0.00229 s_xpwm_vb 0.12234 s_xpwm_s 1.16867 s_xpwm_wb 0.00166 s_xpwm_b 0.02416 s_xpwm_xbias_ckb 1.09834 s_xpwm_xbias_upn 1.06731 s_xpwm_xbias_pbp 0.19555 s_xpwm_xbias_dnn 0.03566 s_xpwm_xbias_nbp 0.68846 s_xpwm_xstretch_x 0.19567 s_xpwm_xa_ya 1.13379 s_xpwm_xa_yab 0.00368 s_xpwm_xb_wd 0.01184 s_xpwm_xb_wdb 0.94316 s_xpwm_xb_yb 0.60881 s_xpwm_xb_dd 1.19485 s_xpwm_xb_ybb 1.17737 s_xpwm_xnand_m 0.11483 s_xstage_xchain_s1 0.29795 s_xstage_xchain_s2 0.05510 s_xstage_xchain_s3 1.08970 s_xstage_xchain_s4 0.45154 s_xstage_xchain_s5 -0.01657 s_pwm 1.09566 s_xstage_vdr 1.13722 s_xstage_xcore_vp -0.00065 s_xstage_xcore_vn -0.00018
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam vc0 = 0.953547
  alterparam i0 = 0.0155274
  alterparam v0 = 0.597367
  alterparam s_xpwm_a = 0.868939
  alterparam s_xpwm_ck = 0.00228733
  alterparam s_xpwm_vb = 0.122341
  alterparam s_xpwm_s = 1.16867
  alterparam s_xpwm_wb = 0.00165892
  alterparam s_xpwm_b = 0.0241592
  alterparam s_xpwm_xbias_ckb = 1.09834
  alterparam s_xpwm_xbias_upn = 1.06731
  alterparam s_xpwm_xbias_pbp = 0.195551
  alterparam s_xpwm_xbias_dnn = 0.0356619
  alterparam s_xpwm_xbias_nbp = 0.688461
  alterparam s_xpwm_xstretch_x = 0.19567
  alterparam s_xpwm_xa_ya = 1.13379
  alterparam s_xpwm_xa_yab = 0.00368403
  alterparam s_xpwm_xb_wd = 0.0118359
  alterparam s_xpwm_xb_wdb = 0.943156
  alterparam s_xpwm_xb_yb = 0.608805
  alterparam s_xpwm_xb_dd = 1.19485
  alterparam s_xpwm_xb_ybb = 1.17737
  alterparam s_xpwm_xnand_m = 0.114831
  alterparam s_xstage_xchain_s1 = 0.297954
  alterparam s_xstage_xchain_s2 = 0.0551024
  alterparam s_xstage_xchain_s3 = 1.0897
  alterparam s_xstage_xchain_s4 = 0.451543
  alterparam s_xstage_xchain_s5 = -0.0165748
  alterparam s_pwm = 1.09566
  alterparam s_xstage_vdr = 1.13722
  alterparam s_xstage_xcore_vp = -0.000654411
  alterparam s_xstage_xcore_vn = -0.000182036
  let state_found = 1
end

* state ss_cold 30m vc0 1.04774 i0 0.039446 v0 0.70704 s_xpwm_a 0.86971 s_xpwm_ck 0.00229 s_xpwm_vb 0.12247 s_xpwm_s 1.16866 s_xpwm_wb 0.00165 s_xpwm_b 0.02047 s_xpwm_xbias_ckb 1.09834 s_xpwm_xbias_upn 1.06777 s_xpwm_xbias_pbp 0.19560 s_xpwm_xbias_dnn 0.03579 s_xpwm_xbias_nbp 0.68848 s_xpwm_xstretch_x 0.19550 s_xpwm_xa_ya 1.13382 s_xpwm_xa_yab 0.00369 s_xpwm_xb_wd 0.01003 s_xpwm_xb_wdb 0.81290 s_xpwm_xb_yb 0.51752 s_xpwm_xb_dd 1.20096 s_xpwm_xb_ybb 1.17598 s_xpwm_xnand_m 0.11547 s_xstage_xchain_s1 0.20996 s_xstage_xchain_s2 0.08221 s_xstage_xchain_s3 0.95762 s_xstage_xchain_s4 1.10787 s_xstage_xchain_s5 -0.00284 s_pwm 1.10357 s_xstage_vdr 1.13929 s_xstage_xcore_vp -0.00016 s_xstage_xcore_vn -0.00006
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam vc0 = 1.04774
  alterparam i0 = 0.0394456
  alterparam v0 = 0.707039
  alterparam s_xpwm_a = 0.869708
  alterparam s_xpwm_ck = 0.00228645
  alterparam s_xpwm_vb = 0.122473
  alterparam s_xpwm_s = 1.16866
  alterparam s_xpwm_wb = 0.00165097
  alterparam s_xpwm_b = 0.0204653
  alterparam s_xpwm_xbias_ckb = 1.09834
  alterparam s_xpwm_xbias_upn = 1.06777
  alterparam s_xpwm_xbias_pbp = 0.195601
  alterparam s_xpwm_xbias_dnn = 0.0357883
  alterparam s_xpwm_xbias_nbp = 0.688483
  alterparam s_xpwm_xstretch_x = 0.195504
  alterparam s_xpwm_xa_ya = 1.13382
  alterparam s_xpwm_xa_yab = 0.00369236
  alterparam s_xpwm_xb_wd = 0.010028
  alterparam s_xpwm_xb_wdb = 0.812898
  alterparam s_xpwm_xb_yb = 0.517524
  alterparam s_xpwm_xb_dd = 1.20096
  alterparam s_xpwm_xb_ybb = 1.17598
  alterparam s_xpwm_xnand_m = 0.115475
  alterparam s_xstage_xchain_s1 = 0.209956
  alterparam s_xstage_xchain_s2 = 0.0822087
  alterparam s_xstage_xchain_s3 = 0.957617
  alterparam s_xstage_xchain_s4 = 1.10787
  alterparam s_xstage_xchain_s5 = -0.00284068
  alterparam s_pwm = 1.10357
  alterparam s_xstage_vdr = 1.13929
  alterparam s_xstage_xcore_vp = -0.000163342
  alterparam s_xstage_xcore_vn = -6.39461e-05
  let state_found = 1
end

* state ss_hot 10m vc0 0.84688 i0 -0.000551 v0 0.60262 s_xpwm_a 0.57267 s_xpwm_ck 0.01123 s_xpwm_vb 0.27844 s_xpwm_s 1.16127 s_xpwm_wb 0.00811 s_xpwm_b 0.24778 s_xpwm_xbias_ckb 1.05389 s_xpwm_xbias_upn 0.94584 s_xpwm_xbias_pbp 0.37095 s_xpwm_xbias_dnn 0.04819 s_xpwm_xbias_nbp 0.62881 s_xpwm_xstretch_x 0.17349 s_xpwm_xa_ya 1.11392 s_xpwm_xa_yab 0.00568 s_xpwm_xb_wd 0.04536 s_xpwm_xb_wdb 0.66838 s_xpwm_xb_yb 0.61463 s_xpwm_xb_dd 1.10744 s_xpwm_xb_ybb 1.15327 s_xpwm_xnand_m 0.01654 s_xstage_xchain_s1 1.09481 s_xstage_xchain_s2 0.02133 s_xstage_xchain_s3 1.09966 s_xstage_xchain_s4 0.36453 s_xstage_xchain_s5 0.12733 s_pwm 0.94258 s_xstage_vdr 1.08147 s_xstage_xcore_vp 0.35223 s_xstage_xcore_vn 0.04629
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam vc0 = 0.846881
  alterparam i0 = -0.000550784
  alterparam v0 = 0.602624
  alterparam s_xpwm_a = 0.572672
  alterparam s_xpwm_ck = 0.011233
  alterparam s_xpwm_vb = 0.278437
  alterparam s_xpwm_s = 1.16127
  alterparam s_xpwm_wb = 0.00811115
  alterparam s_xpwm_b = 0.247779
  alterparam s_xpwm_xbias_ckb = 1.05389
  alterparam s_xpwm_xbias_upn = 0.945837
  alterparam s_xpwm_xbias_pbp = 0.370954
  alterparam s_xpwm_xbias_dnn = 0.0481903
  alterparam s_xpwm_xbias_nbp = 0.628808
  alterparam s_xpwm_xstretch_x = 0.173489
  alterparam s_xpwm_xa_ya = 1.11392
  alterparam s_xpwm_xa_yab = 0.00567652
  alterparam s_xpwm_xb_wd = 0.0453611
  alterparam s_xpwm_xb_wdb = 0.668381
  alterparam s_xpwm_xb_yb = 0.614628
  alterparam s_xpwm_xb_dd = 1.10744
  alterparam s_xpwm_xb_ybb = 1.15327
  alterparam s_xpwm_xnand_m = 0.0165352
  alterparam s_xstage_xchain_s1 = 1.09481
  alterparam s_xstage_xchain_s2 = 0.0213324
  alterparam s_xstage_xchain_s3 = 1.09966
  alterparam s_xstage_xchain_s4 = 0.364529
  alterparam s_xstage_xchain_s5 = 0.127328
  alterparam s_pwm = 0.942576
  alterparam s_xstage_vdr = 1.08147
  alterparam s_xstage_xcore_vp = 0.352228
  alterparam s_xstage_xcore_vn = 0.0462893
  let state_found = 1
end

* state ss_hot 20m vc0 1.03456 i0 0.009683 v0 0.60155 s_xpwm_a 0.57689 s_xpwm_ck 0.01123 s_xpwm_vb 0.27906 s_xpwm_s 1.16105 s_xpwm_wb 0.00786 s_xpwm_b 0.26366 s_xpwm_xbias_ckb 1.05389 s_xpwm_xbias_upn 0.94717 s_xpwm_xbias_pbp 0.37102 s_xpwm_xbias_dnn 0.04829 s_xpwm_xbias_nbp 0.62882 s_xpwm_xstretch_x 0.17291 s_xpwm_xa_ya 1.11417 s_xpwm_xa_yab 0.00566 s_xpwm_xb_wd 0.03719 s_xpwm_xb_wdb 0.49918 s_xpwm_xb_yb 0.54053 s_xpwm_xb_dd 1.15023 s_xpwm_xb_ybb 1.15531 s_xpwm_xnand_m 0.02047 s_xstage_xchain_s1 1.00256 s_xstage_xchain_s2 0.02433 s_xstage_xchain_s3 0.77867 s_xstage_xchain_s4 1.21685 s_xstage_xchain_s5 0.01461 s_pwm 0.98190 s_xstage_vdr 1.10375 s_xstage_xcore_vp 0.09766 s_xstage_xcore_vn 0.02464
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam vc0 = 1.03456
  alterparam i0 = 0.00968341
  alterparam v0 = 0.601555
  alterparam s_xpwm_a = 0.57689
  alterparam s_xpwm_ck = 0.0112287
  alterparam s_xpwm_vb = 0.279058
  alterparam s_xpwm_s = 1.16105
  alterparam s_xpwm_wb = 0.00785655
  alterparam s_xpwm_b = 0.263665
  alterparam s_xpwm_xbias_ckb = 1.05389
  alterparam s_xpwm_xbias_upn = 0.947169
  alterparam s_xpwm_xbias_pbp = 0.371023
  alterparam s_xpwm_xbias_dnn = 0.0482941
  alterparam s_xpwm_xbias_nbp = 0.628824
  alterparam s_xpwm_xstretch_x = 0.172908
  alterparam s_xpwm_xa_ya = 1.11417
  alterparam s_xpwm_xa_yab = 0.00566297
  alterparam s_xpwm_xb_wd = 0.0371853
  alterparam s_xpwm_xb_wdb = 0.499179
  alterparam s_xpwm_xb_yb = 0.540534
  alterparam s_xpwm_xb_dd = 1.15023
  alterparam s_xpwm_xb_ybb = 1.15531
  alterparam s_xpwm_xnand_m = 0.0204736
  alterparam s_xstage_xchain_s1 = 1.00256
  alterparam s_xstage_xchain_s2 = 0.0243275
  alterparam s_xstage_xchain_s3 = 0.778675
  alterparam s_xstage_xchain_s4 = 1.21685
  alterparam s_xstage_xchain_s5 = 0.0146132
  alterparam s_pwm = 0.981898
  alterparam s_xstage_vdr = 1.10375
  alterparam s_xstage_xcore_vp = 0.0976566
  alterparam s_xstage_xcore_vn = 0.0246403
  let state_found = 1
end

* state ss_hot 30m vc0 1.13414 i0 0.022830 v0 0.60017 s_xpwm_a 0.58272 s_xpwm_ck 0.01122 s_xpwm_vb 0.27962 s_xpwm_s 1.16092 s_xpwm_wb 0.00773 s_xpwm_b 0.25158 s_xpwm_xbias_ckb 1.05389 s_xpwm_xbias_upn 0.94902 s_xpwm_xbias_pbp 0.37112 s_xpwm_xbias_dnn 0.04833 s_xpwm_xbias_nbp 0.62884 s_xpwm_xstretch_x 0.17238 s_xpwm_xa_ya 1.11443 s_xpwm_xa_yab 0.00565 s_xpwm_xb_wd 0.03503 s_xpwm_xb_wdb 0.45527 s_xpwm_xb_yb 0.51625 s_xpwm_xb_dd 1.19939 s_xpwm_xb_ybb 1.15389 s_xpwm_xnand_m 0.02124 s_xstage_xchain_s1 0.90235 s_xstage_xchain_s2 0.05097 s_xstage_xchain_s3 0.50217 s_xstage_xchain_s4 1.22580 s_xstage_xchain_s5 0.00989 s_pwm 1.01421 s_xstage_vdr 1.12774 s_xstage_xcore_vp 0.03320 s_xstage_xcore_vn 0.01087
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam vc0 = 1.13414
  alterparam i0 = 0.0228295
  alterparam v0 = 0.600166
  alterparam s_xpwm_a = 0.582718
  alterparam s_xpwm_ck = 0.0112248
  alterparam s_xpwm_vb = 0.279622
  alterparam s_xpwm_s = 1.16092
  alterparam s_xpwm_wb = 0.00772729
  alterparam s_xpwm_b = 0.251581
  alterparam s_xpwm_xbias_ckb = 1.05389
  alterparam s_xpwm_xbias_upn = 0.949018
  alterparam s_xpwm_xbias_pbp = 0.371117
  alterparam s_xpwm_xbias_dnn = 0.0483303
  alterparam s_xpwm_xbias_nbp = 0.62884
  alterparam s_xpwm_xstretch_x = 0.172384
  alterparam s_xpwm_xa_ya = 1.11443
  alterparam s_xpwm_xa_yab = 0.00564726
  alterparam s_xpwm_xb_wd = 0.0350302
  alterparam s_xpwm_xb_wdb = 0.455274
  alterparam s_xpwm_xb_yb = 0.51625
  alterparam s_xpwm_xb_dd = 1.19939
  alterparam s_xpwm_xb_ybb = 1.15389
  alterparam s_xpwm_xnand_m = 0.0212366
  alterparam s_xstage_xchain_s1 = 0.902349
  alterparam s_xstage_xchain_s2 = 0.0509725
  alterparam s_xstage_xchain_s3 = 0.50217
  alterparam s_xstage_xchain_s4 = 1.2258
  alterparam s_xstage_xchain_s5 = 0.00989227
  alterparam s_pwm = 1.01421
  alterparam s_xstage_vdr = 1.12774
  alterparam s_xstage_xcore_vp = 0.0331972
  alterparam s_xstage_xcore_vn = 0.010872
  let state_found = 1
end

* state tt 10m vc0 0.39032 i0 0.021621 v0 0.60094 s_xpwm_a 1.15445 s_xpwm_ck 0.00170 s_xpwm_vb 0.31348 s_xpwm_s 1.23860 s_xpwm_wb 0.00055 s_xpwm_b 1.03278 s_xpwm_xbias_ckb 1.18436 s_xpwm_xbias_upn 1.15589 s_xpwm_xbias_pbp 0.37399 s_xpwm_xbias_dnn 0.28030 s_xpwm_xbias_nbp 0.66886 s_xpwm_xstretch_x 0.29651 s_xpwm_xa_ya 1.19970 s_xpwm_xa_yab -0.00081 s_xpwm_xb_wd 0.00174 s_xpwm_xb_wdb 1.19649 s_xpwm_xb_yb 0.94236 s_xpwm_xb_dd 1.23972 s_xpwm_xb_ybb 0.01780 s_xpwm_xnand_m 0.21728 s_xstage_xchain_s1 0.01474 s_xstage_xchain_s2 1.15466 s_xstage_xchain_s3 0.34646 s_xstage_xchain_s4 0.03242 s_xstage_xchain_s5 1.21022 s_pwm 0.90128 s_xstage_vdr 0.00357 s_xstage_xcore_vp 1.18123 s_xstage_xcore_vn -0.17407
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam vc0 = 0.390319
  alterparam i0 = 0.0216214
  alterparam v0 = 0.600937
  alterparam s_xpwm_a = 1.15445
  alterparam s_xpwm_ck = 0.00169578
  alterparam s_xpwm_vb = 0.313482
  alterparam s_xpwm_s = 1.2386
  alterparam s_xpwm_wb = 0.000545233
  alterparam s_xpwm_b = 1.03278
  alterparam s_xpwm_xbias_ckb = 1.18436
  alterparam s_xpwm_xbias_upn = 1.15589
  alterparam s_xpwm_xbias_pbp = 0.373994
  alterparam s_xpwm_xbias_dnn = 0.280299
  alterparam s_xpwm_xbias_nbp = 0.668864
  alterparam s_xpwm_xstretch_x = 0.296511
  alterparam s_xpwm_xa_ya = 1.1997
  alterparam s_xpwm_xa_yab = -0.000810654
  alterparam s_xpwm_xb_wd = 0.00174074
  alterparam s_xpwm_xb_wdb = 1.19649
  alterparam s_xpwm_xb_yb = 0.942358
  alterparam s_xpwm_xb_dd = 1.23972
  alterparam s_xpwm_xb_ybb = 0.017795
  alterparam s_xpwm_xnand_m = 0.217279
  alterparam s_xstage_xchain_s1 = 0.0147352
  alterparam s_xstage_xchain_s2 = 1.15466
  alterparam s_xstage_xchain_s3 = 0.346458
  alterparam s_xstage_xchain_s4 = 0.0324227
  alterparam s_xstage_xchain_s5 = 1.21022
  alterparam s_pwm = 0.901279
  alterparam s_xstage_vdr = 0.00357037
  alterparam s_xstage_xcore_vp = 1.18123
  alterparam s_xstage_xcore_vn = -0.174066
  let state_found = 1
end

* state tt 20m vc0 0.78827 i0 0.031596 v0 0.59968 s_xpwm_a 1.19743 s_xpwm_ck 0.00169 s_xpwm_vb 0.31393 s_xpwm_s 1.23851 s_xpwm_wb 0.00057 s_xpwm_b -0.00178 s_xpwm_xbias_ckb 1.18436 s_xpwm_xbias_upn 1.15604 s_xpwm_xbias_pbp 0.37403 s_xpwm_xbias_dnn 0.28712 s_xpwm_xbias_nbp 0.66898 s_xpwm_xstretch_x 0.29597 s_xpwm_xa_ya 1.19968 s_xpwm_xa_yab 0.00042 s_xpwm_xb_wd 0.00226 s_xpwm_xb_wdb 1.19321 s_xpwm_xb_yb 0.76374 s_xpwm_xb_dd 1.24790 s_xpwm_xb_ybb 0.64617 s_xpwm_xnand_m 0.58711 s_xstage_xchain_s1 0.02467 s_xstage_xchain_s2 1.15661 s_xstage_xchain_s3 0.33532 s_xstage_xchain_s4 0.04375 s_xstage_xchain_s5 1.21047 s_pwm 1.18994 s_xstage_vdr 0.01050 s_xstage_xcore_vp 0.70342 s_xstage_xcore_vn -0.10421
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam vc0 = 0.788266
  alterparam i0 = 0.0315964
  alterparam v0 = 0.599676
  alterparam s_xpwm_a = 1.19743
  alterparam s_xpwm_ck = 0.00169364
  alterparam s_xpwm_vb = 0.313932
  alterparam s_xpwm_s = 1.23851
  alterparam s_xpwm_wb = 0.000571633
  alterparam s_xpwm_b = -0.00177823
  alterparam s_xpwm_xbias_ckb = 1.18436
  alterparam s_xpwm_xbias_upn = 1.15604
  alterparam s_xpwm_xbias_pbp = 0.374033
  alterparam s_xpwm_xbias_dnn = 0.287121
  alterparam s_xpwm_xbias_nbp = 0.668984
  alterparam s_xpwm_xstretch_x = 0.295973
  alterparam s_xpwm_xa_ya = 1.19968
  alterparam s_xpwm_xa_yab = 0.000422612
  alterparam s_xpwm_xb_wd = 0.00226184
  alterparam s_xpwm_xb_wdb = 1.19321
  alterparam s_xpwm_xb_yb = 0.763736
  alterparam s_xpwm_xb_dd = 1.2479
  alterparam s_xpwm_xb_ybb = 0.646173
  alterparam s_xpwm_xnand_m = 0.587115
  alterparam s_xstage_xchain_s1 = 0.0246664
  alterparam s_xstage_xchain_s2 = 1.15661
  alterparam s_xstage_xchain_s3 = 0.335324
  alterparam s_xstage_xchain_s4 = 0.0437462
  alterparam s_xstage_xchain_s5 = 1.21047
  alterparam s_pwm = 1.18994
  alterparam s_xstage_vdr = 0.010502
  alterparam s_xstage_xcore_vp = 0.70342
  alterparam s_xstage_xcore_vn = -0.104214
  let state_found = 1
end

* state tt 30m vc0 0.96396 i0 0.038948 v0 0.59904 s_xpwm_a 1.19726 s_xpwm_ck 0.00169 s_xpwm_vb 0.31477 s_xpwm_s 1.23831 s_xpwm_wb 0.00057 s_xpwm_b 0.00083 s_xpwm_xbias_ckb 1.18436 s_xpwm_xbias_upn 1.15607 s_xpwm_xbias_pbp 0.37404 s_xpwm_xbias_dnn 0.28781 s_xpwm_xbias_nbp 0.66899 s_xpwm_xstretch_x 0.29470 s_xpwm_xa_ya 1.19969 s_xpwm_xa_yab 0.00039 s_xpwm_xb_wd 0.00341 s_xpwm_xb_wdb 1.18618 s_xpwm_xb_yb 0.65371 s_xpwm_xb_dd 1.25045 s_xpwm_xb_ybb 1.14108 s_xpwm_xnand_m 0.58652 s_xstage_xchain_s1 0.02120 s_xstage_xchain_s2 1.16133 s_xstage_xchain_s3 0.27115 s_xstage_xchain_s4 0.11809 s_xstage_xchain_s5 1.19381 s_pwm 1.18886 s_xstage_vdr 0.11879 s_xstage_xcore_vp 0.10615 s_xstage_xcore_vn -0.06773
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam vc0 = 0.963961
  alterparam i0 = 0.038948
  alterparam v0 = 0.599037
  alterparam s_xpwm_a = 1.19726
  alterparam s_xpwm_ck = 0.00168972
  alterparam s_xpwm_vb = 0.314766
  alterparam s_xpwm_s = 1.23831
  alterparam s_xpwm_wb = 0.000573616
  alterparam s_xpwm_b = 0.000830644
  alterparam s_xpwm_xbias_ckb = 1.18436
  alterparam s_xpwm_xbias_upn = 1.15607
  alterparam s_xpwm_xbias_pbp = 0.374044
  alterparam s_xpwm_xbias_dnn = 0.28781
  alterparam s_xpwm_xbias_nbp = 0.668988
  alterparam s_xpwm_xstretch_x = 0.294702
  alterparam s_xpwm_xa_ya = 1.19969
  alterparam s_xpwm_xa_yab = 0.000393788
  alterparam s_xpwm_xb_wd = 0.00341255
  alterparam s_xpwm_xb_wdb = 1.18618
  alterparam s_xpwm_xb_yb = 0.653706
  alterparam s_xpwm_xb_dd = 1.25045
  alterparam s_xpwm_xb_ybb = 1.14108
  alterparam s_xpwm_xnand_m = 0.586519
  alterparam s_xstage_xchain_s1 = 0.0211959
  alterparam s_xstage_xchain_s2 = 1.16133
  alterparam s_xstage_xchain_s3 = 0.271146
  alterparam s_xstage_xchain_s4 = 0.118094
  alterparam s_xstage_xchain_s5 = 1.19381
  alterparam s_pwm = 1.18886
  alterparam s_xstage_vdr = 0.118794
  alterparam s_xstage_xcore_vp = 0.106153
  alterparam s_xstage_xcore_vn = -0.0677349
  let state_found = 1
end

if state_found eq 0
  echo "Error: no stored state of the converter bench for this corner and load"
end
