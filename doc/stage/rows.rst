.. Written by benches/lib/stage_sheet.tcl from the stage runs of signoff run, do not edit.

=======  =========  ========  ==========  ==========  ================  ======  =================  =======
corner   load (mA)  Vout (V)  drift (mV)  ripple (%)  LX at Mn on (mV)  missed  shoot-through (%)  eff (%)
=======  =========  ========  ==========  ==========  ================  ======  =================  =======
tt       10         0.5995    0.06        1.37        -111              0       0.00               1712
tt       20         0.6000    0.06        1.38        1200              5       0.00               101
tt       30         0.6000    0.00        1.24        1200              5       0.00               76
ss_cold  10         0.5998    0.03        1.24        1140              5       0.00               302
ss_cold  20         0.6000    0.01        1.18        1140              5       0.00               93
ss_cold  30         0.6000    0.00        0.97        1140              5       0.00               77
ss_hot   10         0.5999    0.03        1.24        1140              5       0.00               2808
ss_hot   20         0.6000    0.00        1.18        1140              5       0.00               106
ss_hot   30         0.6000    0.02        0.96        1140              5       0.00               83
ff_cold  10         0.5994    0.06        1.44        -121              0       0.00               void
ff_cold  20         0.6001    0.04        1.48        -302              0       0.00               137
ff_cold  30         0.6003    0.09        1.42        -393              0       0.00               90
ff_hot   10         0.6000    0.04        1.41        109               0       0.00               void
ff_hot   20         0.6001    0.00        1.47        -109              0       0.00               166
ff_hot   30         0.6002    0.06        1.42        -236              0       0.00               91
=======  =========  ========  ==========  ==========  ================  ======  =================  =======
