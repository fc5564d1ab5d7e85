.. Written by benches/lib/datasheet.tcl from the runs of make characterise, do not edit.

===============================  ====  =====  =====  ============
figure                           unit  bench  hand   bench / hand
===============================  ====  =====  =====  ============
cclk_array charge, 0 V to 1.2 V  pC    6.04   5.54   1.09
cf_array at 0.45 V               pF    520.4  585.6  0.89
cf_array at 0.60 V               pF    541.3  585.6  0.92
cf_array at 0.70 V               pF    553.0  585.6  0.94
===============================  ====  =====  =====  ============
