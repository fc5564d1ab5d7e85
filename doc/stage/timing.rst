.. Written by benches/lib/stage_sheet.tcl from the stage runs of signoff run, do not edit.

=======  =========  ========  ============  =========  ============  ===========  ==============  ================  =============  ===========  =========  =========  ===============
corner   load (mA)  duty (%)  stretch (ps)  Mp on (%)  study on (%)  Mp off (ps)  study off (ps)  LX at Mn on (mV)  study LX (mV)  LX min (mV)  Pin1 (mW)  Pin2 (mW)  study Pin2 (mW)
=======  =========  ========  ============  =========  ============  ===========  ==============  ================  =============  ===========  =========  =========  ===============
tt       10         34.3      83            42.6       45.9          574          529             -111              -142           -127         26.3       25.9       23.0
tt       20         53.6      96            63.2       59.7          368          383             1200              -300           -384         37.8       25.9       23.0
tt       30         63.6      107           74.3       69.5          257          296             1200              -300           -472         49.6       25.9       23.0
ss_cold  10         45.4      115           57.0       53.7          430          463             1140              1140           -156         21.5       19.5       19.5
ss_cold  20         61.0      138           74.8       70.2          252          298             1140              1140           -344         32.4       19.5       19.5
ss_cold  30         68.8      166           85.4       80.4          146          196             1140              1140           -303         42.8       19.5       19.5
ss_hot   10         40.3      55            45.8       51.0          542          490             1140              1140           -88          24.2       24.0       23.0
ss_hot   20         54.8      133           68.1       65.9          319          341             1140              1140           -242         35.4       24.0       23.0
ss_hot   30         63.1      170           80.1       77.3          199          227             1140              1140           -168         45.7       24.0       23.0
ff_cold  10         28.8      68            35.6       39.9          644          576             -121              -98            -133         27.9       28.7       24.5
ff_cold  20         46.0      74            53.5       52.4          465          422             -302              -250           -302         37.4       28.7       24.5
ff_cold  30         56.7      74            64.1       60.7          359          347             -393              -327           -401         48.6       28.7       24.5
ff_hot   10         23.7      -38           19.9       38.6          801          606             109               50             -16          30.1       35.6       27.3
ff_hot   20         40.4      57            46.1       51.4          539          482             -109              -90            -157         42.8       35.6       27.3
ff_hot   30         53.9      65            60.4       60.1          396          397             -236              -104           -282         55.3       35.6       27.3
=======  =========  ========  ============  =========  ============  ===========  ==============  ================  =============  ===========  =========  =========  ===============
