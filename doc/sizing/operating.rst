.. Written by sizing/report.tcl from the runs of make study, do not edit.

Candidate light/2000/f3.0.

=======  =========  ======  ===============  ================  ===========  =============  ================  =========  =========  =======  ===========
corner   load (mA)  on (%)  off, diode (ps)  chain pulse (ps)  margin (ps)  Mn on at (ps)  LX at Mn on (mV)  Pin1 (mW)  Pin2 (mW)  eff (%)  raw eff (%)
=======  =========  ======  ===============  ================  ===========  =============  ================  =========  =========  =======  ===========
tt       10         47.4    514              310               204          410            -145              21.8       13.4       71       27.5
tt       20         61.5    365              310               55           290            -300              31.0       13.4       68       38.7
tt       30         72.5    274              310               -36          n/a            1200              43.8       13.4       59       41.1
ss_cold  10         55.8    442              350               92           n/a            1140              19.3       11.9       81       31.0
ss_cold  20         72.6    274              350               -76          n/a            1140              29.7       11.9       67       40.3
ss_cold  30         83.4    166              350               -184         n/a            1140              40.3       11.9       63       44.6
ss_hot   10         52.9    471              410               61           n/a            1140              22.4       12.9       63       26.8
ss_hot   20         68.7    313              410               -97          n/a            1140              32.2       12.9       62       37.3
ss_hot   30         81.1    189              410               -221         n/a            1140              43.9       12.9       58       41.0
ff_cold  10         41.1    562              230               332          370            -104              23.4       14.1       64       25.6
ff_cold  20         53.6    410              230               180          258            -243              31.8       14.1       68       37.7
ff_cold  30         62.1    333              230               103          214            -339              41.6       14.1       65       43.2
ff_hot   10         40.0    593              320               273          326            48                26.8       15.0       51       22.4
ff_hot   20         52.9    467              320               147          242            -97               35.2       15.0       59       34.1
ff_hot   30         61.9    379              320               59           202            -104              45.2       15.0       60       39.8
=======  =========  ======  ===============  ================  ===========  =============  ================  =========  =========  =======  ===========
