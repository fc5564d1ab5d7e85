.. Written by benches/lib/converter_sheet.tcl from build/signoff/buck, do not edit.

=======  ========  ==========  ================  ======  ===========  ================  ================
corner   Vout (V)  drift (mV)  LX at Mn on (mV)  missed  LX min (mV)  hold Vn max (mV)  hold LX min (mV)
=======  ========  ==========  ================  ======  ===========  ================  ================
tt       0.6017    0.70        -95               0       -341         8.4               -448
ss_cold  0.5370    28.48       1140              5       -437         0.8               176
ss_hot   0.5968    6.66        1140              5       -82          0.8               -7
ff_cold  0.6028    1.47        -3                0       -130         17.8              -640
ff_hot   0.6007    0.53        84                0       -153         11.3              -472
=======  ========  ==========  ================  ======  ===========  ================  ================
