.. Written by benches/lib/datasheet.tcl from the runs of make characterise, do not edit.

=======  =================  =================  =====================  =========
corner   rise 20-70 % (ps)  fall 20-70 % (ps)  least stage swing (%)  Pin2 (mW)
=======  =================  =================  =====================  =========
tt       60                 117                99                     14.7
ss_cold  144                122                99                     10.9
ss_hot   79                 164                97                     12.4
ff_cold  47                 84                 101                    16.2
ff_hot   50                 123                98                     18.6
=======  =================  =================  =====================  =========
