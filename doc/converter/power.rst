.. Written by benches/lib/converter_sheet.tcl from build/signoff/buck, do not edit.

=======  =========  =========  =========  =========  ===============  =============  ========  ===========  ============  ============  ==============
corner   load (mA)  Pin1 (mW)  Pin2 (mW)  Pout (mW)  Pin2 floor (mW)  eff floor (%)  IDD (mA)  Mp off (ps)  LX rise (ps)  LX fall (ps)  ref fall ratio
=======  =========  =========  =========  =========  ===============  =============  ========  ===========  ============  ============  ==============
tt       10         23.5       14.6       6.0        7.9              38.6           10.19     573          44            174           0.67
tt       20         33.4       14.6       12.0       7.9              47.1           9.94      382          44            116           1.01
tt       30         46.2       14.7       18.0       7.9              47.1           9.12      241          45            93            1.26
ss_cold  10         19.4       10.9       6.0        6.1              45.2           7.39      419          48            143           0.85
ss_cold  20         30.4       10.9       12.0       6.1              49.3           6.64      225          50            99            1.24
ss_cold  30         36.9       10.9       16.1       6.1              52.3           6.26      168          54            83            1.46
ss_hot   10         21.8       12.4       6.0        6.5              39.1           9.25      517          59            189           0.87
ss_hot   20         32.7       12.4       12.0       6.5              45.7           8.74      290          62            130           1.26
ss_hot   30         41.9       12.4       17.9       6.5              50.6           7.62      173          74            119           1.38
ff_cold  10         25.6       16.2       6.0        8.8              35.9           11.11     637          32            170           0.50
ff_cold  20         34.5       16.2       12.0       8.8              46.6           10.98     471          32            113           0.74
ff_cold  30         45.2       16.1       18.0       8.8              49.3           10.81     365          33            88            0.96
ff_hot   10         29.4       18.6       6.4        9.3              32.1           12.95     707          47            213           0.57
ff_hot   20         39.3       18.6       12.0       9.3              40.0           13.48     523          48            145           0.85
ff_hot   30         50.9       18.6       18.0       9.3              43.2           13.07     386          48            117           1.05
=======  =========  =========  =========  =========  ===============  =============  ========  ===========  ============  ============  ==============
