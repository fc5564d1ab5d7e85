.. Written by sizing/report.tcl from the runs of make study, do not edit.

Candidate light/2400.

=======  ======================  ======================  ========================  ====================
corner   on-time for 0.45 V (%)  on-time for 0.70 V (%)  off pulse at 0.70 V (ps)  least off pulse (ps)
=======  ======================  ======================  ========================  ====================
tt       48.0                    66.9                    331                       134
ss_cold  62.8                    74.6                    254                       179
ss_hot   53.4                    72.3                    277                       220
ff_cold  40.8                    62.0                    380                       90
ff_hot   39.7                    58.8                    412                       121
=======  ======================  ======================  ========================  ====================
