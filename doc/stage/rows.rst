.. Written by benches/lib/stage_sheet.tcl from the stage runs of signoff run, do not edit.

=======  =========  ========  ==========  ==========  ================  ======  =================  =======
corner   load (mA)  Vout (V)  drift (mV)  ripple (%)  LX at Mn on (mV)  missed  shoot-through (%)  eff (%)
=======  =========  ========  ==========  ==========  ================  ======  =================  =======
tt       10         0.5998    0.01        1.30        143               0       0.00               72
tt       20         0.6000    0.01        1.27        -10               0       0.00               66
tt       30         0.6001    0.04        1.17        -97               0       0.00               58
ss_cold  10         0.5998    0.02        1.20        -23               0       0.00               75
ss_cold  20         0.6000    0.01        1.13        1140              5       0.00               63
ss_cold  30         0.6004    1.27        1.11        1140              5       0.00               62
ss_hot   10         0.5999    0.01        1.20        120               0       0.00               66
ss_hot   20         0.6000    0.00        1.12        1140              5       0.00               60
ss_hot   30         0.5998    0.07        0.86        1140              5       0.00               60
ff_cold  10         0.5997    0.02        1.38        223               0       0.00               68
ff_cold  20         0.6001    0.02        1.38        100               0       0.00               67
ff_cold  30         0.6002    0.05        1.31        -3                0       0.00               63
ff_hot   10         0.6000    0.03        1.44        401               0       0.00               66
ff_hot   20         0.6001    0.00        1.41        217               0       0.00               59
ff_hot   30         0.6001    0.02        1.32        84                0       0.00               57
=======  =========  ========  ==========  ==========  ================  ======  =================  =======
