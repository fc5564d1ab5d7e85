.. Written by sizing/report.tcl from the runs of make study, do not edit.

Candidate light/2400.

=======  ======================  ======================  ========================  ====================
corner   on-time for 0.45 V (%)  on-time for 0.70 V (%)  off pulse at 0.70 V (ps)  least off pulse (ps)
=======  ======================  ======================  ========================  ====================
tt       48.3                    67.1                    329                       145
ss_cold  63.5                    75.1                    249                       193
ss_hot   53.8                    72.5                    275                       237
ff_cold  41.0                    62.2                    378                       98
ff_hot   39.8                    58.7                    413                       130
=======  ======================  ======================  ========================  ====================
