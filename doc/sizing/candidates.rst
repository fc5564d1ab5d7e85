.. Written by sizing/report.tcl from the runs of make study, do not edit.

===========  =================  ======  ==============  =================  ===========  ==================
candidate    row 6 margin (ps)  at      turn-ons of 15  worst raw eff (%)  Pin1 < Pin2  holds rows 2 and 6
===========  =================  ======  ==============  =================  ===========  ==================
light/1200   -36                ss_hot  8               27.5               5            no
strong/1200  14                 ss_hot  8               23.4               4            yes
light/1600   9                  ss_hot  8               24.2               5            yes
strong/1600  57                 ss_hot  8               20.3               0            yes
light/2000   38                 ss_hot  9               21.6               2            yes
strong/2000  100                ss_hot  9               16.7               0            yes
light/2400   57                 ss_hot  9               19.6               0            yes
strong/2400  118                ss_hot  9               14.9               0            no
light/3200   84                 ss_hot  9               16.5               0            yes
strong/3200  143                ss_hot  9               12.4               0            no
===========  =================  ======  ==============  =================  ===========  ==================
