.. Written by benches/lib/converter_sheet.tcl from build/signoff/buck, do not edit.

=======  ============  ============  ==========  =================  ==================  ===============  ===========  ============
corner   Vout min (V)  Vout max (V)  drift (mV)  LX rise, low (ps)  LX rise, high (ps)  edge shift (ps)  missed, low  missed, high
=======  ============  ============  ==========  =================  ==================  ===============  ===========  ============
tt       0.2547        0.9692        0.07        66                 none                none             0            5
ss_cold  -0.1543       -0.1543       0.00        none               none                none             5            5
ss_hot   -0.1862       -0.1862       0.00        none               none                none             5            5
ff_cold  0.4504        1.0768        0.03        -316               none                none             0            5
ff_hot   0.5962        1.0874        0.25        -110               none                none             0            5
=======  ============  ============  ==========  =================  ==================  ===============  ===========  ============
