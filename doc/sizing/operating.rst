.. Written by sizing/report.tcl from the runs of make study, do not edit.

Candidate light/2400.

=======  =========  ======  ===============  ================  ===========  =============  ================  =========  =========  =======  ===========
corner   load (mA)  on (%)  off, diode (ps)  chain pulse (ps)  margin (ps)  Mn on at (ps)  LX at Mn on (mV)  Pin1 (mW)  Pin2 (mW)  eff (%)  raw eff (%)
=======  =========  ======  ===============  ================  ===========  =============  ================  =========  =========  =======  ===========
tt       10         45.9    529              280               249          418            -142              24.8       23.0       320      24.2
tt       20         59.7    383              280               103          294            -300              33.9       23.0       110      35.4
tt       30         69.5    296              280               16           242            -300              45.2       23.0       81       39.9
ss_cold  10         53.7    463              320               143          n/a            1140              21.8       19.5       271      27.6
ss_cold  20         70.2    298              320               -22          n/a            1140              32.2       19.5       94       37.2
ss_cold  30         80.4    196              320               -124         n/a            1140              42.9       19.5       77       42.0
ss_hot   10         51.0    490              380               110          n/a            1140              25.5       23.0       235      23.5
ss_hot   20         65.9    341              380               -39          n/a            1140              35.0       23.0       100      34.3
ss_hot   30         77.3    227              380               -153         n/a            1140              46.4       23.0       77       38.8
ff_cold  10         39.9    576              210               366          378            -98               26.6       24.5       277      22.5
ff_cold  20         52.4    422              210               212          266            -250              35.0       24.5       114      34.3
ff_cold  30         60.7    347              210               137          214            -327              44.6       24.5       89       40.3
ff_hot   10         38.6    606              290               316          334            50                30.7       27.3       176      19.6
ff_hot   20         51.4    482              290               192          246            -90               39.0       27.3       102      30.7
ff_hot   30         60.1    397              290               107          206            -104              48.8       27.3       84       36.9
=======  =========  ======  ===============  ================  ===========  =============  ================  =========  =========  =======  ===========
