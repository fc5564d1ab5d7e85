* ------------------------------------------------------------------------
* converter_state.inc   Stored steady states of the converter bench
* ------------------------------------------------------------------------
*
* Written by benches/lib/state.tcl (make converter-state), do not edit.

let state_found = 0

* state ff_cold 10m vc0 0.00000 i0 -0.004282 v0 0.65266 s_bias 0.06073 s_a 1.25989 s_b 1.25994 s_pwm 0.00151 s_nand_m 0.00078 s_a_inb 1.25398 s_a_n2 0.81554 s_a_x2 0.01388 s_a_n2b -0.00435 s_a_win 1.26025 s_a_r -0.00004 s_a_x1 -0.00001 s_a_pb 0.23406 s_a_ga 1.04980 s_b_inb 1.25409 s_b_n2 0.88644 s_b_x2 0.01207 s_b_n2b -0.00476 s_b_win 1.25993 s_b_r 0.00014 s_b_x1 0.00006 s_b_pb 0.25326 s_b_gv 0.89059 s_b_sp 1.11040 s_b_sn -0.00000 s_c_s1 1.25880 s_c_s2 0.03749 s_c_s3 1.03249 s_c_s4 1.10570 s_c_s5 -0.00039 s_vdr 1.24872 s_vp 0.04561 s_vn 0.00459
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam vc0 = 0
  alterparam i0 = -0.004282
  alterparam v0 = 0.65266
  alterparam s_bias = 0.06073
  alterparam s_a = 1.25989
  alterparam s_b = 1.25994
  alterparam s_pwm = 0.00151
  alterparam s_nand_m = 0.00078
  alterparam s_a_inb = 1.25398
  alterparam s_a_n2 = 0.81554
  alterparam s_a_x2 = 0.01388
  alterparam s_a_n2b = -0.00435
  alterparam s_a_win = 1.26025
  alterparam s_a_r = -4e-05
  alterparam s_a_x1 = -1e-05
  alterparam s_a_pb = 0.23406
  alterparam s_a_ga = 1.0498
  alterparam s_b_inb = 1.25409
  alterparam s_b_n2 = 0.88644
  alterparam s_b_x2 = 0.01207
  alterparam s_b_n2b = -0.00476
  alterparam s_b_win = 1.25993
  alterparam s_b_r = 0.00014
  alterparam s_b_x1 = 6e-05
  alterparam s_b_pb = 0.25326
  alterparam s_b_gv = 0.89059
  alterparam s_b_sp = 1.1104
  alterparam s_b_sn = -0
  alterparam s_c_s1 = 1.2588
  alterparam s_c_s2 = 0.03749
  alterparam s_c_s3 = 1.03249
  alterparam s_c_s4 = 1.1057
  alterparam s_c_s5 = -0.00039
  alterparam s_vdr = 1.24872
  alterparam s_vp = 0.04561
  alterparam s_vn = 0.00459
  let state_found = 1
end

* state ff_cold 20m vc0 0.39784 i0 0.005276 v0 0.59912 s_bias 0.06073 s_a 1.25947 s_b 1.25947 s_pwm 0.02049 s_nand_m 0.01040 s_a_inb 1.25398 s_a_n2 0.81553 s_a_x2 0.01388 s_a_n2b -0.00435 s_a_win 1.26024 s_a_r -0.00011 s_a_x1 -0.00004 s_a_pb 0.23405 s_a_ga 1.04976 s_b_inb 1.25409 s_b_n2 0.88643 s_b_x2 0.01207 s_b_n2b -0.00474 s_b_win 1.25985 s_b_r 0.00080 s_b_x1 0.00031 s_b_pb 0.25330 s_b_gv 0.77200 s_b_sp 1.20761 s_b_sn 0.00095 s_c_s1 1.18709 s_c_s2 0.51369 s_c_s3 -0.00501 s_c_s4 1.26096 s_c_s5 0.00557 s_vdr 1.25034 s_vp 0.04292 s_vn 0.00523
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam vc0 = 0.39784
  alterparam i0 = 0.005276
  alterparam v0 = 0.59912
  alterparam s_bias = 0.06073
  alterparam s_a = 1.25947
  alterparam s_b = 1.25947
  alterparam s_pwm = 0.02049
  alterparam s_nand_m = 0.0104
  alterparam s_a_inb = 1.25398
  alterparam s_a_n2 = 0.81553
  alterparam s_a_x2 = 0.01388
  alterparam s_a_n2b = -0.00435
  alterparam s_a_win = 1.26024
  alterparam s_a_r = -0.00011
  alterparam s_a_x1 = -4e-05
  alterparam s_a_pb = 0.23405
  alterparam s_a_ga = 1.04976
  alterparam s_b_inb = 1.25409
  alterparam s_b_n2 = 0.88643
  alterparam s_b_x2 = 0.01207
  alterparam s_b_n2b = -0.00474
  alterparam s_b_win = 1.25985
  alterparam s_b_r = 0.0008
  alterparam s_b_x1 = 0.00031
  alterparam s_b_pb = 0.2533
  alterparam s_b_gv = 0.772
  alterparam s_b_sp = 1.20761
  alterparam s_b_sn = 0.00095
  alterparam s_c_s1 = 1.18709
  alterparam s_c_s2 = 0.51369
  alterparam s_c_s3 = -0.00501
  alterparam s_c_s4 = 1.26096
  alterparam s_c_s5 = 0.00557
  alterparam s_vdr = 1.25034
  alterparam s_vp = 0.04292
  alterparam s_vn = 0.00523
  let state_found = 1
end

* state ff_cold 30m vc0 0.56559 i0 0.015576 v0 0.59990 s_bias 0.06074 s_a 1.24739 s_b 1.23185 s_pwm 0.04367 s_nand_m 0.02355 s_a_inb 1.25398 s_a_n2 0.81553 s_a_x2 0.01388 s_a_n2b -0.00434 s_a_win 1.26031 s_a_r 0.00104 s_a_x1 0.00036 s_a_pb 0.23408 s_a_ga 1.04997 s_b_inb 1.25409 s_b_n2 0.88643 s_b_x2 0.01207 s_b_n2b -0.00472 s_b_win 1.25874 s_b_r 0.02289 s_b_x1 0.00624 s_b_pb 0.25327 s_b_gv 0.71112 s_b_sp 1.24194 s_b_sn 0.03619 s_c_s1 0.32191 s_c_s2 1.32828 s_c_s3 0.00096 s_c_s4 1.25965 s_c_s5 0.00537 s_vdr 1.25118 s_vp 0.03864 s_vn 0.00582
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam vc0 = 0.56559
  alterparam i0 = 0.015576
  alterparam v0 = 0.5999
  alterparam s_bias = 0.06074
  alterparam s_a = 1.24739
  alterparam s_b = 1.23185
  alterparam s_pwm = 0.04367
  alterparam s_nand_m = 0.02355
  alterparam s_a_inb = 1.25398
  alterparam s_a_n2 = 0.81553
  alterparam s_a_x2 = 0.01388
  alterparam s_a_n2b = -0.00434
  alterparam s_a_win = 1.26031
  alterparam s_a_r = 0.00104
  alterparam s_a_x1 = 0.00036
  alterparam s_a_pb = 0.23408
  alterparam s_a_ga = 1.04997
  alterparam s_b_inb = 1.25409
  alterparam s_b_n2 = 0.88643
  alterparam s_b_x2 = 0.01207
  alterparam s_b_n2b = -0.00472
  alterparam s_b_win = 1.25874
  alterparam s_b_r = 0.02289
  alterparam s_b_x1 = 0.00624
  alterparam s_b_pb = 0.25327
  alterparam s_b_gv = 0.71112
  alterparam s_b_sp = 1.24194
  alterparam s_b_sn = 0.03619
  alterparam s_c_s1 = 0.32191
  alterparam s_c_s2 = 1.32828
  alterparam s_c_s3 = 0.00096
  alterparam s_c_s4 = 1.25965
  alterparam s_c_s5 = 0.00537
  alterparam s_vdr = 1.25118
  alterparam s_vp = 0.03864
  alterparam s_vn = 0.00582
  let state_found = 1
end

* state ff_hot 10m vc0 0.00000 i0 0.009353 v0 0.94336 s_bias 0.03147 s_a 1.25943 s_b 1.25866 s_pwm 0.03805 s_nand_m 0.01877 s_a_inb 1.21073 s_a_n2 0.88941 s_a_x2 0.03528 s_a_n2b 0.00544 s_a_win 1.26214 s_a_r 0.00408 s_a_x1 0.00154 s_a_pb 0.21656 s_a_ga 1.08908 s_b_inb 1.21018 s_b_n2 0.95779 s_b_x2 0.03029 s_b_n2b 0.00136 s_b_win 1.26094 s_b_r 0.00551 s_b_x1 0.00192 s_b_pb 0.22717 s_b_gv 0.90025 s_b_sp 1.11321 s_b_sn 0.00001 s_c_s1 1.04141 s_c_s2 0.90942 s_c_s3 0.01210 s_c_s4 1.23494 s_c_s5 0.09190 s_vdr 0.54341 s_vp 1.29794 s_vn 0.50788
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam vc0 = 0
  alterparam i0 = 0.009353
  alterparam v0 = 0.94336
  alterparam s_bias = 0.03147
  alterparam s_a = 1.25943
  alterparam s_b = 1.25866
  alterparam s_pwm = 0.03805
  alterparam s_nand_m = 0.01877
  alterparam s_a_inb = 1.21073
  alterparam s_a_n2 = 0.88941
  alterparam s_a_x2 = 0.03528
  alterparam s_a_n2b = 0.00544
  alterparam s_a_win = 1.26214
  alterparam s_a_r = 0.00408
  alterparam s_a_x1 = 0.00154
  alterparam s_a_pb = 0.21656
  alterparam s_a_ga = 1.08908
  alterparam s_b_inb = 1.21018
  alterparam s_b_n2 = 0.95779
  alterparam s_b_x2 = 0.03029
  alterparam s_b_n2b = 0.00136
  alterparam s_b_win = 1.26094
  alterparam s_b_r = 0.00551
  alterparam s_b_x1 = 0.00192
  alterparam s_b_pb = 0.22717
  alterparam s_b_gv = 0.90025
  alterparam s_b_sp = 1.11321
  alterparam s_b_sn = 1e-05
  alterparam s_c_s1 = 1.04141
  alterparam s_c_s2 = 0.90942
  alterparam s_c_s3 = 0.0121
  alterparam s_c_s4 = 1.23494
  alterparam s_c_s5 = 0.0919
  alterparam s_vdr = 0.54341
  alterparam s_vp = 1.29794
  alterparam s_vn = 0.50788
  let state_found = 1
end

* state ff_hot 20m vc0 0.08229 i0 0.015998 v0 0.60772 s_bias 0.03147 s_a 1.25935 s_b 1.25839 s_pwm 0.03763 s_nand_m 0.01851 s_a_inb 1.21073 s_a_n2 0.88941 s_a_x2 0.03528 s_a_n2b 0.00544 s_a_win 1.26214 s_a_r 0.00416 s_a_x1 0.00156 s_a_pb 0.21657 s_a_ga 1.08908 s_b_inb 1.21018 s_b_n2 0.95779 s_b_x2 0.03029 s_b_n2b 0.00137 s_b_win 1.26090 s_b_r 0.00587 s_b_x1 0.00203 s_b_pb 0.22717 s_b_gv 0.88894 s_b_sp 1.12180 s_b_sn 0.00005 s_c_s1 1.01835 s_c_s2 0.95409 s_c_s3 0.01030 s_c_s4 1.23456 s_c_s5 0.09200 s_vdr 0.55488 s_vp 1.28313 s_vn 1.16744
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam vc0 = 0.08229
  alterparam i0 = 0.015998
  alterparam v0 = 0.60772
  alterparam s_bias = 0.03147
  alterparam s_a = 1.25935
  alterparam s_b = 1.25839
  alterparam s_pwm = 0.03763
  alterparam s_nand_m = 0.01851
  alterparam s_a_inb = 1.21073
  alterparam s_a_n2 = 0.88941
  alterparam s_a_x2 = 0.03528
  alterparam s_a_n2b = 0.00544
  alterparam s_a_win = 1.26214
  alterparam s_a_r = 0.00416
  alterparam s_a_x1 = 0.00156
  alterparam s_a_pb = 0.21657
  alterparam s_a_ga = 1.08908
  alterparam s_b_inb = 1.21018
  alterparam s_b_n2 = 0.95779
  alterparam s_b_x2 = 0.03029
  alterparam s_b_n2b = 0.00137
  alterparam s_b_win = 1.2609
  alterparam s_b_r = 0.00587
  alterparam s_b_x1 = 0.00203
  alterparam s_b_pb = 0.22717
  alterparam s_b_gv = 0.88894
  alterparam s_b_sp = 1.1218
  alterparam s_b_sn = 5e-05
  alterparam s_c_s1 = 1.01835
  alterparam s_c_s2 = 0.95409
  alterparam s_c_s3 = 0.0103
  alterparam s_c_s4 = 1.23456
  alterparam s_c_s5 = 0.092
  alterparam s_vdr = 0.55488
  alterparam s_vp = 1.28313
  alterparam s_vn = 1.16744
  let state_found = 1
end

* state ff_hot 30m vc0 0.65146 i0 0.029262 v0 0.60432 s_bias 0.03146 s_a 1.23993 s_b 1.20527 s_pwm 0.16970 s_nand_m 0.08742 s_a_inb 1.21073 s_a_n2 0.88942 s_a_x2 0.03527 s_a_n2b 0.00545 s_a_win 1.26218 s_a_r 0.00371 s_a_x1 0.00134 s_a_pb 0.21659 s_a_ga 1.08915 s_b_inb 1.21018 s_b_n2 0.95780 s_b_x2 0.03029 s_b_n2b 0.00128 s_b_win 1.25939 s_b_r 0.05363 s_b_x1 0.01538 s_b_pb 0.22700 s_b_gv 0.73887 s_b_sp 1.21735 s_b_sn 0.14136 s_c_s1 0.23721 s_c_s2 1.30923 s_c_s3 0.01544 s_c_s4 1.23607 s_c_s5 0.08268 s_vdr 0.58750 s_vp 1.22980 s_vn 0.97552
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam vc0 = 0.65146
  alterparam i0 = 0.029262
  alterparam v0 = 0.60432
  alterparam s_bias = 0.03146
  alterparam s_a = 1.23993
  alterparam s_b = 1.20527
  alterparam s_pwm = 0.1697
  alterparam s_nand_m = 0.08742
  alterparam s_a_inb = 1.21073
  alterparam s_a_n2 = 0.88942
  alterparam s_a_x2 = 0.03527
  alterparam s_a_n2b = 0.00545
  alterparam s_a_win = 1.26218
  alterparam s_a_r = 0.00371
  alterparam s_a_x1 = 0.00134
  alterparam s_a_pb = 0.21659
  alterparam s_a_ga = 1.08915
  alterparam s_b_inb = 1.21018
  alterparam s_b_n2 = 0.9578
  alterparam s_b_x2 = 0.03029
  alterparam s_b_n2b = 0.00128
  alterparam s_b_win = 1.25939
  alterparam s_b_r = 0.05363
  alterparam s_b_x1 = 0.01538
  alterparam s_b_pb = 0.227
  alterparam s_b_gv = 0.73887
  alterparam s_b_sp = 1.21735
  alterparam s_b_sn = 0.14136
  alterparam s_c_s1 = 0.23721
  alterparam s_c_s2 = 1.30923
  alterparam s_c_s3 = 0.01544
  alterparam s_c_s4 = 1.23607
  alterparam s_c_s5 = 0.08268
  alterparam s_vdr = 0.5875
  alterparam s_vp = 1.2298
  alterparam s_vn = 0.97552
  let state_found = 1
end

* state ss_cold 10m vc0 0.30643 i0 0.017198 v0 0.60261 s_bias 0.05703 s_a 1.13308 s_b 1.13107 s_pwm 0.02480 s_nand_m 0.01320 s_a_inb 1.10456 s_a_n2 0.94341 s_a_x2 0.02177 s_a_n2b -0.00634 s_a_win 1.13942 s_a_r 0.00146 s_a_x1 0.00058 s_a_pb 0.17678 s_a_ga 0.97257 s_b_inb 1.10502 s_b_n2 0.98402 s_b_x2 0.01853 s_b_n2b -0.00513 s_b_win 1.13895 s_b_r 0.00770 s_b_x1 0.00253 s_b_pb 0.18577 s_b_gv 0.74390 s_b_sp 1.07914 s_b_sn 0.00032 s_c_s1 0.00000 s_c_s2 1.14000 s_c_s3 0.00000 s_c_s4 1.14000 s_c_s5 0.00000 s_vdr 1.14000 s_vp 0.00000 s_vn 0.00000
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam vc0 = 0.30643
  alterparam i0 = 0.017198
  alterparam v0 = 0.60261
  alterparam s_bias = 0.05703
  alterparam s_a = 1.13308
  alterparam s_b = 1.13107
  alterparam s_pwm = 0.0248
  alterparam s_nand_m = 0.0132
  alterparam s_a_inb = 1.10456
  alterparam s_a_n2 = 0.94341
  alterparam s_a_x2 = 0.02177
  alterparam s_a_n2b = -0.00634
  alterparam s_a_win = 1.13942
  alterparam s_a_r = 0.00146
  alterparam s_a_x1 = 0.00058
  alterparam s_a_pb = 0.17678
  alterparam s_a_ga = 0.97257
  alterparam s_b_inb = 1.10502
  alterparam s_b_n2 = 0.98402
  alterparam s_b_x2 = 0.01853
  alterparam s_b_n2b = -0.00513
  alterparam s_b_win = 1.13895
  alterparam s_b_r = 0.0077
  alterparam s_b_x1 = 0.00253
  alterparam s_b_pb = 0.18577
  alterparam s_b_gv = 0.7439
  alterparam s_b_sp = 1.07914
  alterparam s_b_sn = 0.00032
  alterparam s_c_s1 = 0
  alterparam s_c_s2 = 1.14
  alterparam s_c_s3 = 0
  alterparam s_c_s4 = 1.14
  alterparam s_c_s5 = 0
  alterparam s_vdr = 1.14
  alterparam s_vp = 0
  alterparam s_vn = 0
  let state_found = 1
end

* state ss_cold 20m vc0 0.58234 i0 0.030647 v0 0.60260 s_bias 0.05703 s_a 1.13002 s_b 0.74587 s_pwm 1.23020 s_nand_m 0.48273 s_a_inb 1.10456 s_a_n2 0.94341 s_a_x2 0.02177 s_a_n2b -0.00636 s_a_win 1.13931 s_a_r -0.00152 s_a_x1 -0.00045 s_a_pb 0.17671 s_a_ga 0.97226 s_b_inb 1.10502 s_b_n2 0.98403 s_b_x2 0.01853 s_b_n2b -0.00512 s_b_win 1.13945 s_b_r 0.31526 s_b_x1 0.01438 s_b_pb 0.18584 s_b_gv 0.67399 s_b_sp 1.12862 s_b_sn 0.05360 s_c_s1 0.00000 s_c_s2 1.14000 s_c_s3 0.00000 s_c_s4 1.14000 s_c_s5 0.00000 s_vdr 1.14000 s_vp 0.00000 s_vn 0.00000
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam vc0 = 0.58234
  alterparam i0 = 0.030647
  alterparam v0 = 0.6026
  alterparam s_bias = 0.05703
  alterparam s_a = 1.13002
  alterparam s_b = 0.74587
  alterparam s_pwm = 1.2302
  alterparam s_nand_m = 0.48273
  alterparam s_a_inb = 1.10456
  alterparam s_a_n2 = 0.94341
  alterparam s_a_x2 = 0.02177
  alterparam s_a_n2b = -0.00636
  alterparam s_a_win = 1.13931
  alterparam s_a_r = -0.00152
  alterparam s_a_x1 = -0.00045
  alterparam s_a_pb = 0.17671
  alterparam s_a_ga = 0.97226
  alterparam s_b_inb = 1.10502
  alterparam s_b_n2 = 0.98403
  alterparam s_b_x2 = 0.01853
  alterparam s_b_n2b = -0.00512
  alterparam s_b_win = 1.13945
  alterparam s_b_r = 0.31526
  alterparam s_b_x1 = 0.01438
  alterparam s_b_pb = 0.18584
  alterparam s_b_gv = 0.67399
  alterparam s_b_sp = 1.12862
  alterparam s_b_sn = 0.0536
  alterparam s_c_s1 = 0
  alterparam s_c_s2 = 1.14
  alterparam s_c_s3 = 0
  alterparam s_c_s4 = 1.14
  alterparam s_c_s5 = 0
  alterparam s_vdr = 1.14
  alterparam s_vp = 0
  alterparam s_vn = 0
  let state_found = 1
end

* state ss_cold 30m vc0 0.82958 i0 0.040795 v0 0.59996 s_bias 0.05703 s_a 1.14136 s_b 0.25971 s_pwm 1.16736 s_nand_m 0.62092 s_a_inb 1.10456 s_a_n2 0.94342 s_a_x2 0.02177 s_a_n2b -0.00634 s_a_win 1.13939 s_a_r 0.00053 s_a_x1 0.00025 s_a_pb 0.17675 s_a_ga 0.97247 s_b_inb 1.10502 s_b_n2 0.98402 s_b_x2 0.01853 s_b_n2b -0.00518 s_b_win 1.13921 s_b_r 0.50815 s_b_x1 0.00797 s_b_pb 0.18585 s_b_gv 0.64472 s_b_sp 1.13966 s_b_sn 0.19845 s_c_s1 0.00000 s_c_s2 1.14000 s_c_s3 0.00000 s_c_s4 1.14000 s_c_s5 0.00000 s_vdr 1.14000 s_vp 0.00000 s_vn 0.00000
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam vc0 = 0.82958
  alterparam i0 = 0.040795
  alterparam v0 = 0.59996
  alterparam s_bias = 0.05703
  alterparam s_a = 1.14136
  alterparam s_b = 0.25971
  alterparam s_pwm = 1.16736
  alterparam s_nand_m = 0.62092
  alterparam s_a_inb = 1.10456
  alterparam s_a_n2 = 0.94342
  alterparam s_a_x2 = 0.02177
  alterparam s_a_n2b = -0.00634
  alterparam s_a_win = 1.13939
  alterparam s_a_r = 0.00053
  alterparam s_a_x1 = 0.00025
  alterparam s_a_pb = 0.17675
  alterparam s_a_ga = 0.97247
  alterparam s_b_inb = 1.10502
  alterparam s_b_n2 = 0.98402
  alterparam s_b_x2 = 0.01853
  alterparam s_b_n2b = -0.00518
  alterparam s_b_win = 1.13921
  alterparam s_b_r = 0.50815
  alterparam s_b_x1 = 0.00797
  alterparam s_b_pb = 0.18585
  alterparam s_b_gv = 0.64472
  alterparam s_b_sp = 1.13966
  alterparam s_b_sn = 0.19845
  alterparam s_c_s1 = 0
  alterparam s_c_s2 = 1.14
  alterparam s_c_s3 = 0
  alterparam s_c_s4 = 1.14
  alterparam s_c_s5 = 0
  alterparam s_vdr = 1.14
  alterparam s_vp = 0
  alterparam s_vn = 0
  let state_found = 1
end

* state ss_hot 10m vc0 0.30643 i0 0.017198 v0 0.60261 s_bias 0.05703 s_a 1.13308 s_b 1.13107 s_pwm 0.02480 s_nand_m 0.01320 s_a_inb 1.10456 s_a_n2 0.94341 s_a_x2 0.02177 s_a_n2b -0.00634 s_a_win 1.13942 s_a_r 0.00146 s_a_x1 0.00058 s_a_pb 0.17678 s_a_ga 0.97257 s_b_inb 1.10502 s_b_n2 0.98402 s_b_x2 0.01853 s_b_n2b -0.00513 s_b_win 1.13895 s_b_r 0.00770 s_b_x1 0.00253 s_b_pb 0.18577 s_b_gv 0.74390 s_b_sp 1.07914 s_b_sn 0.00032 s_c_s1 0.00000 s_c_s2 1.14000 s_c_s3 0.00000 s_c_s4 1.14000 s_c_s5 0.00000 s_vdr 1.14000 s_vp 0.00000 s_vn 0.00000
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam vc0 = 0.30643
  alterparam i0 = 0.017198
  alterparam v0 = 0.60261
  alterparam s_bias = 0.05703
  alterparam s_a = 1.13308
  alterparam s_b = 1.13107
  alterparam s_pwm = 0.0248
  alterparam s_nand_m = 0.0132
  alterparam s_a_inb = 1.10456
  alterparam s_a_n2 = 0.94341
  alterparam s_a_x2 = 0.02177
  alterparam s_a_n2b = -0.00634
  alterparam s_a_win = 1.13942
  alterparam s_a_r = 0.00146
  alterparam s_a_x1 = 0.00058
  alterparam s_a_pb = 0.17678
  alterparam s_a_ga = 0.97257
  alterparam s_b_inb = 1.10502
  alterparam s_b_n2 = 0.98402
  alterparam s_b_x2 = 0.01853
  alterparam s_b_n2b = -0.00513
  alterparam s_b_win = 1.13895
  alterparam s_b_r = 0.0077
  alterparam s_b_x1 = 0.00253
  alterparam s_b_pb = 0.18577
  alterparam s_b_gv = 0.7439
  alterparam s_b_sp = 1.07914
  alterparam s_b_sn = 0.00032
  alterparam s_c_s1 = 0
  alterparam s_c_s2 = 1.14
  alterparam s_c_s3 = 0
  alterparam s_c_s4 = 1.14
  alterparam s_c_s5 = 0
  alterparam s_vdr = 1.14
  alterparam s_vp = 0
  alterparam s_vn = 0
  let state_found = 1
end

* state ss_hot 20m vc0 0.58234 i0 0.030647 v0 0.60260 s_bias 0.05703 s_a 1.13002 s_b 0.74587 s_pwm 1.23020 s_nand_m 0.48273 s_a_inb 1.10456 s_a_n2 0.94341 s_a_x2 0.02177 s_a_n2b -0.00636 s_a_win 1.13931 s_a_r -0.00152 s_a_x1 -0.00045 s_a_pb 0.17671 s_a_ga 0.97226 s_b_inb 1.10502 s_b_n2 0.98403 s_b_x2 0.01853 s_b_n2b -0.00512 s_b_win 1.13945 s_b_r 0.31526 s_b_x1 0.01438 s_b_pb 0.18584 s_b_gv 0.67399 s_b_sp 1.12862 s_b_sn 0.05360 s_c_s1 0.00000 s_c_s2 1.14000 s_c_s3 0.00000 s_c_s4 1.14000 s_c_s5 0.00000 s_vdr 1.14000 s_vp 0.00000 s_vn 0.00000
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam vc0 = 0.58234
  alterparam i0 = 0.030647
  alterparam v0 = 0.6026
  alterparam s_bias = 0.05703
  alterparam s_a = 1.13002
  alterparam s_b = 0.74587
  alterparam s_pwm = 1.2302
  alterparam s_nand_m = 0.48273
  alterparam s_a_inb = 1.10456
  alterparam s_a_n2 = 0.94341
  alterparam s_a_x2 = 0.02177
  alterparam s_a_n2b = -0.00636
  alterparam s_a_win = 1.13931
  alterparam s_a_r = -0.00152
  alterparam s_a_x1 = -0.00045
  alterparam s_a_pb = 0.17671
  alterparam s_a_ga = 0.97226
  alterparam s_b_inb = 1.10502
  alterparam s_b_n2 = 0.98403
  alterparam s_b_x2 = 0.01853
  alterparam s_b_n2b = -0.00512
  alterparam s_b_win = 1.13945
  alterparam s_b_r = 0.31526
  alterparam s_b_x1 = 0.01438
  alterparam s_b_pb = 0.18584
  alterparam s_b_gv = 0.67399
  alterparam s_b_sp = 1.12862
  alterparam s_b_sn = 0.0536
  alterparam s_c_s1 = 0
  alterparam s_c_s2 = 1.14
  alterparam s_c_s3 = 0
  alterparam s_c_s4 = 1.14
  alterparam s_c_s5 = 0
  alterparam s_vdr = 1.14
  alterparam s_vp = 0
  alterparam s_vn = 0
  let state_found = 1
end

* state ss_hot 30m vc0 0.82958 i0 0.040795 v0 0.59996 s_bias 0.05703 s_a 1.14136 s_b 0.25971 s_pwm 1.16736 s_nand_m 0.62092 s_a_inb 1.10456 s_a_n2 0.94342 s_a_x2 0.02177 s_a_n2b -0.00634 s_a_win 1.13939 s_a_r 0.00053 s_a_x1 0.00025 s_a_pb 0.17675 s_a_ga 0.97247 s_b_inb 1.10502 s_b_n2 0.98402 s_b_x2 0.01853 s_b_n2b -0.00518 s_b_win 1.13921 s_b_r 0.50815 s_b_x1 0.00797 s_b_pb 0.18585 s_b_gv 0.64472 s_b_sp 1.13966 s_b_sn 0.19845 s_c_s1 0.00000 s_c_s2 1.14000 s_c_s3 0.00000 s_c_s4 1.14000 s_c_s5 0.00000 s_vdr 1.14000 s_vp 0.00000 s_vn 0.00000
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam vc0 = 0.82958
  alterparam i0 = 0.040795
  alterparam v0 = 0.59996
  alterparam s_bias = 0.05703
  alterparam s_a = 1.14136
  alterparam s_b = 0.25971
  alterparam s_pwm = 1.16736
  alterparam s_nand_m = 0.62092
  alterparam s_a_inb = 1.10456
  alterparam s_a_n2 = 0.94342
  alterparam s_a_x2 = 0.02177
  alterparam s_a_n2b = -0.00634
  alterparam s_a_win = 1.13939
  alterparam s_a_r = 0.00053
  alterparam s_a_x1 = 0.00025
  alterparam s_a_pb = 0.17675
  alterparam s_a_ga = 0.97247
  alterparam s_b_inb = 1.10502
  alterparam s_b_n2 = 0.98402
  alterparam s_b_x2 = 0.01853
  alterparam s_b_n2b = -0.00518
  alterparam s_b_win = 1.13921
  alterparam s_b_r = 0.50815
  alterparam s_b_x1 = 0.00797
  alterparam s_b_pb = 0.18585
  alterparam s_b_gv = 0.64472
  alterparam s_b_sp = 1.13966
  alterparam s_b_sn = 0.19845
  alterparam s_c_s1 = 0
  alterparam s_c_s2 = 1.14
  alterparam s_c_s3 = 0
  alterparam s_c_s4 = 1.14
  alterparam s_c_s5 = 0
  alterparam s_vdr = 1.14
  alterparam s_vp = 0
  alterparam s_vn = 0
  let state_found = 1
end

* state tt 10m vc0 0.31157 i0 0.017335 v0 0.60322 s_bias 0.06003 s_a 1.19234 s_b 1.19001 s_pwm 0.02787 s_nand_m 0.01484 s_a_inb 1.16269 s_a_n2 0.99306 s_a_x2 0.02292 s_a_n2b -0.00667 s_a_win 1.19939 s_a_r 0.00154 s_a_x1 0.00060 s_a_pb 0.18608 s_a_ga 1.02377 s_b_inb 1.16318 s_b_n2 1.03582 s_b_x2 0.01951 s_b_n2b -0.00540 s_b_win 1.19887 s_b_r 0.00856 s_b_x1 0.00280 s_b_pb 0.19555 s_b_gv 0.78112 s_b_sp 1.13717 s_b_sn 0.00039 s_c_s1 0.50097 s_c_s2 1.28321 s_c_s3 0.01928 s_c_s4 0.77933 s_c_s5 1.29224 s_vdr -0.00095 s_vp 1.15839 s_vn 0.26758
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.01) lt 1e-6
  alterparam vc0 = 0.31157
  alterparam i0 = 0.017335
  alterparam v0 = 0.60322
  alterparam s_bias = 0.06003
  alterparam s_a = 1.19234
  alterparam s_b = 1.19001
  alterparam s_pwm = 0.02787
  alterparam s_nand_m = 0.01484
  alterparam s_a_inb = 1.16269
  alterparam s_a_n2 = 0.99306
  alterparam s_a_x2 = 0.02292
  alterparam s_a_n2b = -0.00667
  alterparam s_a_win = 1.19939
  alterparam s_a_r = 0.00154
  alterparam s_a_x1 = 0.0006
  alterparam s_a_pb = 0.18608
  alterparam s_a_ga = 1.02377
  alterparam s_b_inb = 1.16318
  alterparam s_b_n2 = 1.03582
  alterparam s_b_x2 = 0.01951
  alterparam s_b_n2b = -0.0054
  alterparam s_b_win = 1.19887
  alterparam s_b_r = 0.00856
  alterparam s_b_x1 = 0.0028
  alterparam s_b_pb = 0.19555
  alterparam s_b_gv = 0.78112
  alterparam s_b_sp = 1.13717
  alterparam s_b_sn = 0.00039
  alterparam s_c_s1 = 0.50097
  alterparam s_c_s2 = 1.28321
  alterparam s_c_s3 = 0.01928
  alterparam s_c_s4 = 0.77933
  alterparam s_c_s5 = 1.29224
  alterparam s_vdr = -0.00095
  alterparam s_vp = 1.15839
  alterparam s_vn = 0.26758
  let state_found = 1
end

* state tt 20m vc0 0.58237 i0 0.030660 v0 0.60240 s_bias 0.06003 s_a 1.18952 s_b 0.78503 s_pwm 1.29494 s_nand_m 0.50838 s_a_inb 1.16269 s_a_n2 0.99306 s_a_x2 0.02292 s_a_n2b -0.00669 s_a_win 1.19927 s_a_r -0.00160 s_a_x1 -0.00047 s_a_pb 0.18601 s_a_ga 1.02343 s_b_inb 1.16318 s_b_n2 1.03582 s_b_x2 0.01951 s_b_n2b -0.00539 s_b_win 1.19942 s_b_r 0.33190 s_b_x1 0.01514 s_b_pb 0.19562 s_b_gv 0.70945 s_b_sp 1.18803 s_b_sn 0.05643 s_c_s1 0.00438 s_c_s2 1.19432 s_c_s3 0.02073 s_c_s4 0.80011 s_c_s5 1.28152 s_vdr 0.01207 s_vp 1.14748 s_vn -0.18644
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6
  alterparam vc0 = 0.58237
  alterparam i0 = 0.03066
  alterparam v0 = 0.6024
  alterparam s_bias = 0.06003
  alterparam s_a = 1.18952
  alterparam s_b = 0.78503
  alterparam s_pwm = 1.29494
  alterparam s_nand_m = 0.50838
  alterparam s_a_inb = 1.16269
  alterparam s_a_n2 = 0.99306
  alterparam s_a_x2 = 0.02292
  alterparam s_a_n2b = -0.00669
  alterparam s_a_win = 1.19927
  alterparam s_a_r = -0.0016
  alterparam s_a_x1 = -0.00047
  alterparam s_a_pb = 0.18601
  alterparam s_a_ga = 1.02343
  alterparam s_b_inb = 1.16318
  alterparam s_b_n2 = 1.03582
  alterparam s_b_x2 = 0.01951
  alterparam s_b_n2b = -0.00539
  alterparam s_b_win = 1.19942
  alterparam s_b_r = 0.3319
  alterparam s_b_x1 = 0.01514
  alterparam s_b_pb = 0.19562
  alterparam s_b_gv = 0.70945
  alterparam s_b_sp = 1.18803
  alterparam s_b_sn = 0.05643
  alterparam s_c_s1 = 0.00438
  alterparam s_c_s2 = 1.19432
  alterparam s_c_s3 = 0.02073
  alterparam s_c_s4 = 0.80011
  alterparam s_c_s5 = 1.28152
  alterparam s_vdr = 0.01207
  alterparam s_vp = 1.14748
  alterparam s_vn = -0.18644
  let state_found = 1
end

* state tt 30m vc0 0.83254 i0 0.040766 v0 0.60110 s_bias 0.06003 s_a 1.20142 s_b 0.27141 s_pwm 1.22858 s_nand_m 0.65331 s_a_inb 1.16269 s_a_n2 0.99307 s_a_x2 0.02292 s_a_n2b -0.00667 s_a_win 1.19936 s_a_r 0.00056 s_a_x1 0.00026 s_a_pb 0.18605 s_a_ga 1.02365 s_b_inb 1.16318 s_b_n2 1.03581 s_b_x2 0.01951 s_b_n2b -0.00545 s_b_win 1.19917 s_b_r 0.53581 s_b_x1 0.00838 s_b_pb 0.19563 s_b_gv 0.67851 s_b_sp 1.19965 s_b_sn 0.21096 s_c_s1 0.00420 s_c_s2 1.19608 s_c_s3 0.02872 s_c_s4 0.90707 s_c_s5 1.19384 s_vdr 0.00764 s_vp 0.73389 s_vn -0.12878
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.03) lt 1e-6
  alterparam vc0 = 0.83254
  alterparam i0 = 0.040766
  alterparam v0 = 0.6011
  alterparam s_bias = 0.06003
  alterparam s_a = 1.20142
  alterparam s_b = 0.27141
  alterparam s_pwm = 1.22858
  alterparam s_nand_m = 0.65331
  alterparam s_a_inb = 1.16269
  alterparam s_a_n2 = 0.99307
  alterparam s_a_x2 = 0.02292
  alterparam s_a_n2b = -0.00667
  alterparam s_a_win = 1.19936
  alterparam s_a_r = 0.00056
  alterparam s_a_x1 = 0.00026
  alterparam s_a_pb = 0.18605
  alterparam s_a_ga = 1.02365
  alterparam s_b_inb = 1.16318
  alterparam s_b_n2 = 1.03581
  alterparam s_b_x2 = 0.01951
  alterparam s_b_n2b = -0.00545
  alterparam s_b_win = 1.19917
  alterparam s_b_r = 0.53581
  alterparam s_b_x1 = 0.00838
  alterparam s_b_pb = 0.19563
  alterparam s_b_gv = 0.67851
  alterparam s_b_sp = 1.19965
  alterparam s_b_sn = 0.21096
  alterparam s_c_s1 = 0.0042
  alterparam s_c_s2 = 1.19608
  alterparam s_c_s3 = 0.02872
  alterparam s_c_s4 = 0.90707
  alterparam s_c_s5 = 1.19384
  alterparam s_vdr = 0.00764
  alterparam s_vp = 0.73389
  alterparam s_vn = -0.12878
  let state_found = 1
end

if state_found eq 0
  echo "Error: no stored state of the converter bench for this corner and load"
end
