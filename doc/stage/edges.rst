.. Written by benches/lib/stage_sheet.tcl from the stage runs of signoff run, do not edit.

=======  =========  ============  ============  =============  =============  ==========  =========  ==========  ============  =======  =============
corner   load (mA)  LX rise (ps)  LX fall (ps)  ref rise (ps)  ref fall (ps)  fall ratio  Pin2 (mW)  floor (mW)  Pin2 / floor  eff (%)  eff floor (%)
=======  =========  ============  ============  =============  =============  ==========  =========  ==========  ============  =======  =============
tt       10         44            173           60             117            0.68        14.7       7.9         1.85          72.0     39.8
tt       20         44            116           60             117            1.01        14.7       7.9         1.85          66.1     48.2
tt       30         45            93            60             117            1.26        14.7       7.9         1.85          58.2     47.8
ss_cold  10         48            143           144            122            0.85        10.9       6.1         1.80          75.0     46.7
ss_cold  20         50            99            144            122            1.24        10.9       6.1         1.80          62.9     50.2
ss_cold  30         64            86            144            122            1.42        10.9       6.1         1.80          61.6     52.9
ss_hot   10         59            188           79             164            0.87        12.4       6.5         1.92          66.2     40.0
ss_hot   20         62            130           79             164            1.26        12.4       6.5         1.92          60.4     46.5
ss_hot   30         77            120           79             164            1.36        12.4       6.5         1.92          60.3     50.3
ff_cold  10         32            169           47             84             0.50        16.2       8.8         1.84          67.8     37.0
ff_cold  20         32            113           47             84             0.74        16.2       8.8         1.84          67.2     47.6
ff_cold  30         33            88            47             84             0.96        16.2       8.8         1.84          62.9     50.0
ff_hot   10         47            207           50             123            0.59        18.6       9.3         2.00          66.1     32.7
ff_hot   20         48            145           50             123            0.85        18.6       9.3         2.00          59.5     40.8
ff_hot   30         48            117           50             123            1.05        18.6       9.3         2.00          56.7     43.9
=======  =========  ============  ============  =============  =============  ==========  =========  ==========  ============  =======  =============
