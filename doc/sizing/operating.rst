.. Written by sizing/report.tcl from the runs of make study, do not edit.

Candidate light/2400.

=======  =========  ======  ===============  =============  ================  =========  =========  =======  ===========
corner   load (mA)  on (%)  off, diode (ps)  Mn on at (ps)  LX at Mn on (mV)  Pin1 (mW)  Pin2 (mW)  eff (%)  raw eff (%)
=======  =========  ======  ===============  =============  ================  =========  =========  =======  ===========
tt       10         46.1    528              418            -141              23.8       21.8       307      25.2
tt       20         59.9    380              294            -300              32.9       21.8       109      36.5
tt       30         70.1    293              246            -300              44.5       21.8       79       40.4
ss_cold  10         54.3    457              n/a            1140              20.9       18.6       262      28.8
ss_cold  20         70.8    292              n/a            1140              31.3       18.6       94       38.3
ss_cold  30         81.0    190              n/a            1140              41.9       18.6       77       42.9
ss_hot   10         51.0    490              n/a            1140              24.4       21.8       230      24.6
ss_hot   20         66.2    338              n/a            1140              34.0       21.8       98       35.3
ss_hot   30         77.8    222              n/a            1140              45.4       21.8       76       39.6
ff_cold  10         40.1    575              378            -98               25.6       23.3       262      23.5
ff_cold  20         52.5    421              266            -250              34.0       23.3       112      35.3
ff_cold  30         60.9    345              214            -327              43.6       23.3       89       41.3
ff_hot   10         38.6    608              334            56                29.5       25.9       166      20.3
ff_hot   20         51.4    482              246            -83               37.9       25.9       100      31.6
ff_hot   30         60.1    397              206            -104              47.7       25.9       83       37.8
=======  =========  ======  ===============  =============  ================  =========  =========  =======  ===========
