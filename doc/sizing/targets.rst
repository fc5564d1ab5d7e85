.. Written by sizing/report.tcl from the runs of make study, do not edit.

Candidate light/2000/f3.0.

=======  ======================  ======================  ========================  ====================
corner   on-time for 0.45 V (%)  on-time for 0.70 V (%)  off pulse at 0.70 V (ps)  least off pulse (ps)
=======  ======================  ======================  ========================  ====================
tt       49.6                    68.5                    315                       143
ss_cold  65.5                    77.0                    230                       191
ss_hot   56.2                    74.6                    254                       234
ff_cold  41.9                    63.3                    367                       96
ff_hot   41.1                    60.3                    397                       129
=======  ======================  ======================  ========================  ====================
