* ------------------------------------------------------------------------
* openloop_state.inc   Stored steady states of the openloop bench
* ------------------------------------------------------------------------
*
* Written by benches/lib/state.tcl (make converter-state), do not edit.

let state_found = 0

* state ff_cold 20m_high vc0 1.26000 i0 0.018417 v0 1.07693 s_bias 0.06074 s_a 1.26117 s_b 0.23641 s_pwm 1.28633 s_nand_m 0.74363 s_a_inb 1.25398 s_a_n2 0.81553 s_a_x2 0.01388 s_a_n2b -0.00435 s_a_win 1.26025 s_a_r -0.00001 s_a_x1 -0.00000 s_a_pb 0.23406 s_a_ga 1.04980 s_b_inb 1.25409 s_b_n2 0.88643 s_b_x2 0.01207 s_b_n2b -0.00476 s_b_win 1.25963 s_b_r 0.60108 s_b_x1 0.00551 s_b_pb 0.25331 s_b_gv 0.67248 s_b_sp 1.26000 s_b_sn 0.51825 s_c_s1 0.00022 s_c_s2 1.26001 s_c_s3 0.00006 s_c_s4 1.25979 s_c_s5 0.00156 s_vdr 1.25676 s_vp 0.00597 s_vn 0.00038
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 1
  alterparam vc0 = 1.26
  alterparam i0 = 0.018417
  alterparam v0 = 1.07693
  alterparam s_bias = 0.06074
  alterparam s_a = 1.26117
  alterparam s_b = 0.23641
  alterparam s_pwm = 1.28633
  alterparam s_nand_m = 0.74363
  alterparam s_a_inb = 1.25398
  alterparam s_a_n2 = 0.81553
  alterparam s_a_x2 = 0.01388
  alterparam s_a_n2b = -0.00435
  alterparam s_a_win = 1.26025
  alterparam s_a_r = -1e-05
  alterparam s_a_x1 = -0
  alterparam s_a_pb = 0.23406
  alterparam s_a_ga = 1.0498
  alterparam s_b_inb = 1.25409
  alterparam s_b_n2 = 0.88643
  alterparam s_b_x2 = 0.01207
  alterparam s_b_n2b = -0.00476
  alterparam s_b_win = 1.25963
  alterparam s_b_r = 0.60108
  alterparam s_b_x1 = 0.00551
  alterparam s_b_pb = 0.25331
  alterparam s_b_gv = 0.67248
  alterparam s_b_sp = 1.26
  alterparam s_b_sn = 0.51825
  alterparam s_c_s1 = 0.00022
  alterparam s_c_s2 = 1.26001
  alterparam s_c_s3 = 6e-05
  alterparam s_c_s4 = 1.25979
  alterparam s_c_s5 = 0.00156
  alterparam s_vdr = 1.25676
  alterparam s_vp = 0.00597
  alterparam s_vn = 0.00038
  let state_found = 1
end

* state ff_cold 20m_low vc0 0.00000 i0 0.005915 v0 0.44826 s_bias 0.06073 s_a 1.25989 s_b 1.25994 s_pwm 0.00151 s_nand_m 0.00078 s_a_inb 1.25398 s_a_n2 0.81554 s_a_x2 0.01388 s_a_n2b -0.00435 s_a_win 1.26025 s_a_r -0.00004 s_a_x1 -0.00001 s_a_pb 0.23406 s_a_ga 1.04980 s_b_inb 1.25409 s_b_n2 0.88644 s_b_x2 0.01207 s_b_n2b -0.00476 s_b_win 1.25993 s_b_r 0.00014 s_b_x1 0.00006 s_b_pb 0.25326 s_b_gv 0.89059 s_b_sp 1.11040 s_b_sn -0.00000 s_c_s1 1.25880 s_c_s2 0.03749 s_c_s3 1.03249 s_c_s4 1.10574 s_c_s5 0.00009 s_vdr 1.24864 s_vp 0.04386 s_vn 0.00569
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 0
  alterparam vc0 = 0
  alterparam i0 = 0.005915
  alterparam v0 = 0.44826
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
  alterparam s_c_s4 = 1.10574
  alterparam s_c_s5 = 9e-05
  alterparam s_vdr = 1.24864
  alterparam s_vp = 0.04386
  alterparam s_vn = 0.00569
  let state_found = 1
end

* state ff_hot 20m_high vc0 1.26000 i0 0.020151 v0 1.08746 s_bias 0.03146 s_a 1.26236 s_b 0.28189 s_pwm 1.28741 s_nand_m 0.87502 s_a_inb 1.21073 s_a_n2 0.88942 s_a_x2 0.03528 s_a_n2b 0.00544 s_a_win 1.26216 s_a_r 0.00374 s_a_x1 0.00140 s_a_pb 0.21657 s_a_ga 1.08909 s_b_inb 1.21018 s_b_n2 0.95780 s_b_x2 0.03029 s_b_n2b 0.00133 s_b_win 1.26069 s_b_r 0.63406 s_b_x1 0.01233 s_b_pb 0.22724 s_b_gv 0.66011 s_b_sp 1.25993 s_b_sn 0.54353 s_c_s1 0.00241 s_c_s2 1.25937 s_c_s3 0.00680 s_c_s4 1.25378 s_c_s5 0.05349 s_vdr 1.13531 s_vp 0.15150 s_vn 0.00320
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 1
  alterparam vc0 = 1.26
  alterparam i0 = 0.020151
  alterparam v0 = 1.08746
  alterparam s_bias = 0.03146
  alterparam s_a = 1.26236
  alterparam s_b = 0.28189
  alterparam s_pwm = 1.28741
  alterparam s_nand_m = 0.87502
  alterparam s_a_inb = 1.21073
  alterparam s_a_n2 = 0.88942
  alterparam s_a_x2 = 0.03528
  alterparam s_a_n2b = 0.00544
  alterparam s_a_win = 1.26216
  alterparam s_a_r = 0.00374
  alterparam s_a_x1 = 0.0014
  alterparam s_a_pb = 0.21657
  alterparam s_a_ga = 1.08909
  alterparam s_b_inb = 1.21018
  alterparam s_b_n2 = 0.9578
  alterparam s_b_x2 = 0.03029
  alterparam s_b_n2b = 0.00133
  alterparam s_b_win = 1.26069
  alterparam s_b_r = 0.63406
  alterparam s_b_x1 = 0.01233
  alterparam s_b_pb = 0.22724
  alterparam s_b_gv = 0.66011
  alterparam s_b_sp = 1.25993
  alterparam s_b_sn = 0.54353
  alterparam s_c_s1 = 0.00241
  alterparam s_c_s2 = 1.25937
  alterparam s_c_s3 = 0.0068
  alterparam s_c_s4 = 1.25378
  alterparam s_c_s5 = 0.05349
  alterparam s_vdr = 1.13531
  alterparam s_vp = 0.1515
  alterparam s_vn = 0.0032
  let state_found = 1
end

* state ff_hot 20m_low vc0 0.00000 i0 0.015745 v0 0.59979 s_bias 0.03147 s_a 1.25943 s_b 1.25866 s_pwm 0.03805 s_nand_m 0.01877 s_a_inb 1.21073 s_a_n2 0.88941 s_a_x2 0.03528 s_a_n2b 0.00544 s_a_win 1.26214 s_a_r 0.00408 s_a_x1 0.00154 s_a_pb 0.21656 s_a_ga 1.08908 s_b_inb 1.21018 s_b_n2 0.95779 s_b_x2 0.03029 s_b_n2b 0.00136 s_b_win 1.26094 s_b_r 0.00551 s_b_x1 0.00192 s_b_pb 0.22717 s_b_gv 0.90025 s_b_sp 1.11321 s_b_sn 0.00001 s_c_s1 1.04141 s_c_s2 0.90942 s_c_s3 0.01210 s_c_s4 1.23496 s_c_s5 0.09232 s_vdr 0.55498 s_vp 1.28692 s_vn 1.17960
if abs(corner_vdd - 1.26) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 0
  alterparam vc0 = 0
  alterparam i0 = 0.015745
  alterparam v0 = 0.59979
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
  alterparam s_c_s4 = 1.23496
  alterparam s_c_s5 = 0.09232
  alterparam s_vdr = 0.55498
  alterparam s_vp = 1.28692
  alterparam s_vn = 1.1796
  let state_found = 1
end

* state ss_cold 20m_high vc0 1.14000 i0 0.020000 v0 -0.15432 s_bias 0.11521 s_a 1.14000 s_b 1.14000 s_pwm -0.00000 s_nand_m -0.00000 s_a_inb 1.07373 s_a_n2 1.07965 s_a_x2 0.02178 s_a_n2b -0.00404 s_a_win 1.13952 s_a_r 0.00010 s_a_x1 0.00005 s_a_pb 0.10960 s_a_ga 0.96577 s_b_inb 1.07375 s_b_n2 1.10300 s_b_x2 0.01853 s_b_n2b -0.00341 s_b_win 1.13961 s_b_r 0.00007 s_b_x1 0.00003 s_b_pb 0.11142 s_b_gv 0.68227 s_b_sp 1.14000 s_b_sn 0.39084 s_c_s1 1.14000 s_c_s2 -0.00000 s_c_s3 1.14000 s_c_s4 0.00000 s_c_s5 1.14000 s_vdr 0.00000 s_vp 1.14000 s_vn 1.14000
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 1
  alterparam vc0 = 1.14
  alterparam i0 = 0.02
  alterparam v0 = -0.15432
  alterparam s_bias = 0.11521
  alterparam s_a = 1.14
  alterparam s_b = 1.14
  alterparam s_pwm = -0
  alterparam s_nand_m = -0
  alterparam s_a_inb = 1.07373
  alterparam s_a_n2 = 1.07965
  alterparam s_a_x2 = 0.02178
  alterparam s_a_n2b = -0.00404
  alterparam s_a_win = 1.13952
  alterparam s_a_r = 0.0001
  alterparam s_a_x1 = 5e-05
  alterparam s_a_pb = 0.1096
  alterparam s_a_ga = 0.96577
  alterparam s_b_inb = 1.07375
  alterparam s_b_n2 = 1.103
  alterparam s_b_x2 = 0.01853
  alterparam s_b_n2b = -0.00341
  alterparam s_b_win = 1.13961
  alterparam s_b_r = 7e-05
  alterparam s_b_x1 = 3e-05
  alterparam s_b_pb = 0.11142
  alterparam s_b_gv = 0.68227
  alterparam s_b_sp = 1.14
  alterparam s_b_sn = 0.39084
  alterparam s_c_s1 = 1.14
  alterparam s_c_s2 = -0
  alterparam s_c_s3 = 1.14
  alterparam s_c_s4 = 0
  alterparam s_c_s5 = 1.14
  alterparam s_vdr = 0
  alterparam s_vp = 1.14
  alterparam s_vn = 1.14
  let state_found = 1
end

* state ss_cold 20m_low vc0 0.00000 i0 0.020000 v0 -0.15432 s_bias 0.11521 s_a 1.14000 s_b 1.14000 s_pwm -0.00000 s_nand_m -0.00000 s_a_inb 1.07373 s_a_n2 1.07965 s_a_x2 0.02178 s_a_n2b -0.00404 s_a_win 1.13952 s_a_r 0.00010 s_a_x1 0.00005 s_a_pb 0.10960 s_a_ga 0.96577 s_b_inb 1.07375 s_b_n2 1.10300 s_b_x2 0.01852 s_b_n2b -0.00341 s_b_win 1.13961 s_b_r 0.00003 s_b_x1 0.00001 s_b_pb 0.11140 s_b_gv 0.84170 s_b_sp 1.05177 s_b_sn -0.00000 s_c_s1 1.14000 s_c_s2 -0.00000 s_c_s3 1.14000 s_c_s4 0.00000 s_c_s5 1.14000 s_vdr 0.00000 s_vp 1.14000 s_vn 1.14000
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (-40)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 0
  alterparam vc0 = 0
  alterparam i0 = 0.02
  alterparam v0 = -0.15432
  alterparam s_bias = 0.11521
  alterparam s_a = 1.14
  alterparam s_b = 1.14
  alterparam s_pwm = -0
  alterparam s_nand_m = -0
  alterparam s_a_inb = 1.07373
  alterparam s_a_n2 = 1.07965
  alterparam s_a_x2 = 0.02178
  alterparam s_a_n2b = -0.00404
  alterparam s_a_win = 1.13952
  alterparam s_a_r = 0.0001
  alterparam s_a_x1 = 5e-05
  alterparam s_a_pb = 0.1096
  alterparam s_a_ga = 0.96577
  alterparam s_b_inb = 1.07375
  alterparam s_b_n2 = 1.103
  alterparam s_b_x2 = 0.01852
  alterparam s_b_n2b = -0.00341
  alterparam s_b_win = 1.13961
  alterparam s_b_r = 3e-05
  alterparam s_b_x1 = 1e-05
  alterparam s_b_pb = 0.1114
  alterparam s_b_gv = 0.8417
  alterparam s_b_sp = 1.05177
  alterparam s_b_sn = -0
  alterparam s_c_s1 = 1.14
  alterparam s_c_s2 = -0
  alterparam s_c_s3 = 1.14
  alterparam s_c_s4 = 0
  alterparam s_c_s5 = 1.14
  alterparam s_vdr = 0
  alterparam s_vp = 1.14
  alterparam s_vn = 1.14
  let state_found = 1
end

* state ss_hot 20m_high vc0 1.14000 i0 0.020000 v0 -0.18624 s_bias 0.05622 s_a 1.13942 s_b 1.13998 s_pwm 0.00039 s_nand_m 0.00020 s_a_inb 0.99837 s_a_n2 1.14258 s_a_x2 0.05031 s_a_n2b -0.00518 s_a_win 1.13858 s_a_r 0.00131 s_a_x1 0.00058 s_a_pb 0.15605 s_a_ga 0.99435 s_b_inb 0.99821 s_b_n2 1.15878 s_b_x2 0.04270 s_b_n2b -0.00445 s_b_win 1.13925 s_b_r 0.00031 s_b_x1 0.00009 s_b_pb 0.15740 s_b_gv 0.65927 s_b_sp 1.14000 s_b_sn 0.44730 s_c_s1 1.13995 s_c_s2 0.00009 s_c_s3 1.14000 s_c_s4 0.00007 s_c_s5 1.14000 s_vdr 0.00008 s_vp 1.14000 s_vn 1.14000
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 1
  alterparam vc0 = 1.14
  alterparam i0 = 0.02
  alterparam v0 = -0.18624
  alterparam s_bias = 0.05622
  alterparam s_a = 1.13942
  alterparam s_b = 1.13998
  alterparam s_pwm = 0.00039
  alterparam s_nand_m = 0.0002
  alterparam s_a_inb = 0.99837
  alterparam s_a_n2 = 1.14258
  alterparam s_a_x2 = 0.05031
  alterparam s_a_n2b = -0.00518
  alterparam s_a_win = 1.13858
  alterparam s_a_r = 0.00131
  alterparam s_a_x1 = 0.00058
  alterparam s_a_pb = 0.15605
  alterparam s_a_ga = 0.99435
  alterparam s_b_inb = 0.99821
  alterparam s_b_n2 = 1.15878
  alterparam s_b_x2 = 0.0427
  alterparam s_b_n2b = -0.00445
  alterparam s_b_win = 1.13925
  alterparam s_b_r = 0.00031
  alterparam s_b_x1 = 9e-05
  alterparam s_b_pb = 0.1574
  alterparam s_b_gv = 0.65927
  alterparam s_b_sp = 1.14
  alterparam s_b_sn = 0.4473
  alterparam s_c_s1 = 1.13995
  alterparam s_c_s2 = 9e-05
  alterparam s_c_s3 = 1.14
  alterparam s_c_s4 = 7e-05
  alterparam s_c_s5 = 1.14
  alterparam s_vdr = 8e-05
  alterparam s_vp = 1.14
  alterparam s_vn = 1.14
  let state_found = 1
end

* state ss_hot 20m_low vc0 0.00000 i0 0.020000 v0 -0.18624 s_bias 0.05622 s_a 1.13942 s_b 1.13999 s_pwm 0.00039 s_nand_m 0.00020 s_a_inb 0.99837 s_a_n2 1.14258 s_a_x2 0.05031 s_a_n2b -0.00518 s_a_win 1.13858 s_a_r 0.00131 s_a_x1 0.00058 s_a_pb 0.15605 s_a_ga 0.99435 s_b_inb 0.99821 s_b_n2 1.15878 s_b_x2 0.04270 s_b_n2b -0.00445 s_b_win 1.13925 s_b_r 0.00021 s_b_x1 0.00008 s_b_pb 0.15731 s_b_gv 0.85793 s_b_sp 1.03666 s_b_sn 0.00000 s_c_s1 1.13995 s_c_s2 0.00009 s_c_s3 1.14000 s_c_s4 0.00007 s_c_s5 1.14000 s_vdr 0.00008 s_vp 1.14000 s_vn 1.14000
if abs(corner_vdd - 1.14) lt 1e-3 & abs(corner_temp - (125)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 0
  alterparam vc0 = 0
  alterparam i0 = 0.02
  alterparam v0 = -0.18624
  alterparam s_bias = 0.05622
  alterparam s_a = 1.13942
  alterparam s_b = 1.13999
  alterparam s_pwm = 0.00039
  alterparam s_nand_m = 0.0002
  alterparam s_a_inb = 0.99837
  alterparam s_a_n2 = 1.14258
  alterparam s_a_x2 = 0.05031
  alterparam s_a_n2b = -0.00518
  alterparam s_a_win = 1.13858
  alterparam s_a_r = 0.00131
  alterparam s_a_x1 = 0.00058
  alterparam s_a_pb = 0.15605
  alterparam s_a_ga = 0.99435
  alterparam s_b_inb = 0.99821
  alterparam s_b_n2 = 1.15878
  alterparam s_b_x2 = 0.0427
  alterparam s_b_n2b = -0.00445
  alterparam s_b_win = 1.13925
  alterparam s_b_r = 0.00021
  alterparam s_b_x1 = 8e-05
  alterparam s_b_pb = 0.15731
  alterparam s_b_gv = 0.85793
  alterparam s_b_sp = 1.03666
  alterparam s_b_sn = 0
  alterparam s_c_s1 = 1.13995
  alterparam s_c_s2 = 9e-05
  alterparam s_c_s3 = 1.14
  alterparam s_c_s4 = 7e-05
  alterparam s_c_s5 = 1.14
  alterparam s_vdr = 8e-05
  alterparam s_vp = 1.14
  alterparam s_vn = 1.14
  let state_found = 1
end

* state tt 20m_high vc0 1.20000 i0 0.022336 v0 0.96947 s_bias 0.06003 s_a 1.20079 s_b 0.10095 s_pwm 1.20874 s_nand_m 0.62957 s_a_inb 1.16269 s_a_n2 0.99307 s_a_x2 0.02292 s_a_n2b -0.00667 s_a_win 1.19936 s_a_r 0.00054 s_a_x1 0.00025 s_a_pb 0.18605 s_a_ga 1.02365 s_b_inb 1.16318 s_b_n2 1.03581 s_b_x2 0.01951 s_b_n2b -0.00545 s_b_win 1.19920 s_b_r 0.63214 s_b_x1 0.00718 s_b_pb 0.19563 s_b_gv 0.66424 s_b_sp 1.20000 s_b_sn 0.47943 s_c_s1 0.00297 s_c_s2 1.19788 s_c_s3 0.04317 s_c_s4 1.07069 s_c_s5 0.77330 s_vdr 0.02068 s_vp 0.33575 s_vn -0.06914
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 1
  alterparam vc0 = 1.2
  alterparam i0 = 0.022336
  alterparam v0 = 0.96947
  alterparam s_bias = 0.06003
  alterparam s_a = 1.20079
  alterparam s_b = 0.10095
  alterparam s_pwm = 1.20874
  alterparam s_nand_m = 0.62957
  alterparam s_a_inb = 1.16269
  alterparam s_a_n2 = 0.99307
  alterparam s_a_x2 = 0.02292
  alterparam s_a_n2b = -0.00667
  alterparam s_a_win = 1.19936
  alterparam s_a_r = 0.00054
  alterparam s_a_x1 = 0.00025
  alterparam s_a_pb = 0.18605
  alterparam s_a_ga = 1.02365
  alterparam s_b_inb = 1.16318
  alterparam s_b_n2 = 1.03581
  alterparam s_b_x2 = 0.01951
  alterparam s_b_n2b = -0.00545
  alterparam s_b_win = 1.1992
  alterparam s_b_r = 0.63214
  alterparam s_b_x1 = 0.00718
  alterparam s_b_pb = 0.19563
  alterparam s_b_gv = 0.66424
  alterparam s_b_sp = 1.2
  alterparam s_b_sn = 0.47943
  alterparam s_c_s1 = 0.00297
  alterparam s_c_s2 = 1.19788
  alterparam s_c_s3 = 0.04317
  alterparam s_c_s4 = 1.07069
  alterparam s_c_s5 = 0.7733
  alterparam s_vdr = 0.02068
  alterparam s_vp = 0.33575
  alterparam s_vn = -0.06914
  let state_found = 1
end

* state tt 20m_low vc0 0.00000 i0 0.019346 v0 0.25847 s_bias 0.06003 s_a 1.19968 s_b 1.19926 s_pwm 0.02838 s_nand_m 0.01395 s_a_inb 1.16269 s_a_n2 0.99306 s_a_x2 0.02292 s_a_n2b -0.00667 s_a_win 1.19935 s_a_r 0.00100 s_a_x1 0.00043 s_a_pb 0.18605 s_a_ga 1.02366 s_b_inb 1.16318 s_b_n2 1.03581 s_b_x2 0.01951 s_b_n2b -0.00544 s_b_win 1.19941 s_b_r 0.00137 s_b_x1 0.00054 s_b_pb 0.19554 s_b_gv 0.86804 s_b_sp 1.07468 s_b_sn 0.00000 s_c_s1 1.03270 s_c_s2 0.91346 s_c_s3 0.01293 s_c_s4 0.80048 s_c_s5 1.28498 s_vdr 0.00247 s_vp 1.18753 s_vn 1.16525
if abs(corner_vdd - 1.2) lt 1e-3 & abs(corner_temp - (27)) lt 0.5 & abs(corner_load - 0.02) lt 1e-6 & corner_end eq 0
  alterparam vc0 = 0
  alterparam i0 = 0.019346
  alterparam v0 = 0.25847
  alterparam s_bias = 0.06003
  alterparam s_a = 1.19968
  alterparam s_b = 1.19926
  alterparam s_pwm = 0.02838
  alterparam s_nand_m = 0.01395
  alterparam s_a_inb = 1.16269
  alterparam s_a_n2 = 0.99306
  alterparam s_a_x2 = 0.02292
  alterparam s_a_n2b = -0.00667
  alterparam s_a_win = 1.19935
  alterparam s_a_r = 0.001
  alterparam s_a_x1 = 0.00043
  alterparam s_a_pb = 0.18605
  alterparam s_a_ga = 1.02366
  alterparam s_b_inb = 1.16318
  alterparam s_b_n2 = 1.03581
  alterparam s_b_x2 = 0.01951
  alterparam s_b_n2b = -0.00544
  alterparam s_b_win = 1.19941
  alterparam s_b_r = 0.00137
  alterparam s_b_x1 = 0.00054
  alterparam s_b_pb = 0.19554
  alterparam s_b_gv = 0.86804
  alterparam s_b_sp = 1.07468
  alterparam s_b_sn = 0
  alterparam s_c_s1 = 1.0327
  alterparam s_c_s2 = 0.91346
  alterparam s_c_s3 = 0.01293
  alterparam s_c_s4 = 0.80048
  alterparam s_c_s5 = 1.28498
  alterparam s_vdr = 0.00247
  alterparam s_vp = 1.18753
  alterparam s_vn = 1.16525
  let state_found = 1
end

if state_found eq 0
  echo "Error: no stored state of the openloop bench for this corner and load"
end
