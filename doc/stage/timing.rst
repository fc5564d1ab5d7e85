.. Written by benches/lib/stage_sheet.tcl from the stage runs of signoff run, do not edit.

=======  =========  ========  ============  =========  ============  ===========  ==============  ================  =============  ===========  =========  =========  ===============
corner   load (mA)  duty (%)  stretch (ps)  Mp on (%)  study on (%)  Mp off (ps)  study off (ps)  LX at Mn on (mV)  study LX (mV)  LX min (mV)  Pin1 (mW)  Pin2 (mW)  study Pin2 (mW)
=======  =========  ========  ============  =========  ============  ===========  ==============  ================  =============  ===========  =========  =========  ===============
tt       10         35.2      75            42.7       47.4          573          514             143               -145           -36          23.0       14.7       13.4
tt       20         51.9      98            61.7       61.5          383          365             -10               -300           -118         32.8       14.7       13.4
tt       30         63.4      124           75.8       72.5          242          274             -97               1200           -334         45.6       14.7       13.4
ss_cold  10         46.3      115           57.9       55.8          421          442             -23               1140           -80          18.9       10.9       11.9
ss_cold  20         61.9      156           77.5       72.6          225          274             1140              1140           -305         30.0       10.9       11.9
ss_cold  30         68.9      222           91.1       83.4          89           166             1140              1140           -191         40.1       10.9       11.9
ss_hot   10         42.7      59            48.6       52.9          514          471             120               1140           -70          21.5       12.4       12.9
ss_hot   20         55.8      153           71.1       68.7          289          313             1140              1140           -190         32.3       12.4       12.9
ss_hot   30         62.7      211           83.8       81.1          162          189             1140              1140           -44          42.3       12.4       12.9
ff_cold  10         29.3      67            36.0       41.1          640          562             223               -104           -26          25.0       16.2       14.1
ff_cold  20         45.4      75            53.0       53.6          470          410             100               -243           -68          34.0       16.2       14.1
ff_cold  30         56.1      75            63.6       62.1          364          333             -3                -339           -128         44.8       16.2       14.1
ff_hot   10         26.4      -18           24.6       40.0          754          593             401               48             -26          27.7       18.6       15.0
ff_hot   20         41.6      63            47.9       52.9          521          467             217               -97            -72          38.8       18.6       15.0
ff_hot   30         53.9      76            61.5       61.9          385          379             84                -104           -152         50.3       18.6       15.0
=======  =========  ========  ============  =========  ============  ===========  ==============  ================  =============  ===========  =========  =========  ===============
