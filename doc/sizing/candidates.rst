.. Written by sizing/report.tcl from the runs of make study, do not edit.

===========  =================  ======  ==============  =================  ===========  ==================
candidate    row 6 margin (ps)  at      turn-ons of 15  worst raw eff (%)  Pin1 < Pin2  holds rows 2 and 6
===========  =================  ======  ==============  =================  ===========  ==================
light/1200   -52                ss_hot  7               28.5               5            no
strong/1200  -14                ss_hot  7               24.7               4            no
light/1600   -8                 ss_hot  8               25.1               5            no
strong/1600  28                 ss_hot  8               21.5               0            yes
light/2000   20                 ss_hot  8               22.4               1            yes
strong/2000  53                 ss_hot  9               18.8               0            yes
light/2400   38                 ss_hot  9               20.3               0            yes
strong/2400  69                 ss_hot  9               16.9               0            yes
light/3200   64                 ss_hot  9               17.1               0            yes
strong/3200  92                 ss_hot  9               14.1               0            no
===========  =================  ======  ==============  =================  ===========  ==================
