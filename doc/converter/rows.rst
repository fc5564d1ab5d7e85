.. Written by benches/lib/converter_sheet.tcl from build/signoff/buck, do not edit.

=======  =========  ========  ==========  ==========  ================  ======  =================  =======  ===========  ===========  =========  ========
corner   load (mA)  Vout (V)  drift (mV)  ripple (%)  LX at Mn on (mV)  missed  shoot-through (%)  eff (%)  raw eff (%)  LX min (mV)  Vctrl (V)  duty (%)
=======  =========  ========  ==========  ==========  ================  ======  =================  =======  ===========  ===========  =========  ========
tt       10         0.6004    0.24        1.33        144               0       0.00               68.1     25.6         -36          0.3889     36.1
tt       20         0.6008    0.51        1.37        -10               0       0.00               64.1     36.0         -119         0.7905     52.7
tt       30         0.6008    0.29        1.21        -96               0       0.00               57.1     39.0         -337         0.9653     64.2
ss_cold  10         0.6004    0.28        1.25        -23               0       0.00               71.1     31.0         -81          0.8523     47.7
ss_cold  20         0.6005    0.18        1.16        1140              5       0.00               61.6     39.5         -304         0.9538     63.0
ss_cold  30         0.5371    28.45       6.96        1140              5       0.00               62.1     43.7         -436         0.9988     67.5
ss_hot   10         0.6005    0.67        1.30        123               0       0.00               63.8     27.5         -68          0.8443     47.9
ss_hot   20         0.5993    0.47        1.19        1140              5       0.00               59.1     36.7         -192         1.0335     60.1
ss_hot   30         0.5969    6.66        2.08        1140              5       0.00               60.8     42.7         -82          1.1261     66.2
ff_cold  10         0.6028    0.16        1.39        224               0       0.00               64.0     23.6         -26          0.0000     30.2
ff_cold  20         0.5996    0.32        1.42        100               0       0.00               65.3     34.8         -68          0.6320     46.1
ff_cold  30         0.5990    0.27        1.35        -2                0       0.00               61.8     39.7         -128         0.8391     56.7
ff_hot   10         0.6441    0.23        1.32        404               0       0.00               59.5     21.9         -21          0.0000     30.1
ff_hot   20         0.5998    0.56        1.49        218               0       0.00               57.8     30.5         -71          0.6305     43.1
ff_hot   30         0.5995    0.21        1.36        84                0       0.00               55.6     35.3         -151         0.9111     55.3
=======  =========  ========  ==========  ==========  ================  ======  =================  =======  ===========  ===========  =========  ========
