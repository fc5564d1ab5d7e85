.. Written by benches/lib/converter_sheet.tcl from build/signoff/buck, do not edit.

=======  ============  ============  ==========  =================  ==================  ===============  ===========  ============
corner   Vout min (V)  Vout max (V)  drift (mV)  LX rise, low (ps)  LX rise, high (ps)  edge shift (ps)  missed, low  missed, high
=======  ============  ============  ==========  =================  ==================  ===============  ===========  ============
tt       0.2567        1.0300        0.09        174                none                none             0            5
ss_cold  -0.1543       0.9536        0.00        none               none                none             5            5
ss_hot   -0.1862       0.8760        0.02        none               none                none             5            5
ff_cold  0.4006        1.0709        0.13        -239               none                none             0            5
ff_hot   0.3850        1.0731        0.09        47                 none                none             0            5
=======  ============  ============  ==========  =================  ==================  ===============  ===========  ============
