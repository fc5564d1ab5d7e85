.. Written by sizing/report.tcl from the runs of make study, do not edit.

================  =================  ======  ==============  =================  ===========  ==================
candidate         row 6 margin (ps)  at      turn-ons of 15  worst raw eff (%)  Pin1 < Pin2  holds rows 2 and 6
================  =================  ======  ==============  =================  ===========  ==================
light/1200/f2.0   -36                ss_hot  8               27.5               0            no
light/1200/f3.0   -52                ss_hot  7               28.5               0            no
strong/1200/f2.0  14                 ss_hot  8               23.4               0            yes
strong/1200/f3.0  -14                ss_hot  7               24.7               0            no
light/1600/f2.0   9                  ss_hot  8               24.2               0            yes
light/1600/f3.0   -8                 ss_hot  8               25.1               0            no
strong/1600/f2.0  57                 ss_hot  8               20.3               0            no
strong/1600/f3.0  28                 ss_hot  8               21.5               0            no
light/2000/f2.0   38                 ss_hot  8               21.6               0            no
light/2000/f3.0   20                 ss_hot  8               22.4               0            yes
strong/2000/f2.0  100                ss_hot  9               16.7               0            no
strong/2000/f3.0  53                 ss_hot  9               18.8               0            no
light/2400/f2.0   57                 ss_hot  9               19.6               0            no
light/2400/f3.0   38                 ss_hot  8               20.3               0            no
strong/2400/f2.0  118                ss_hot  9               14.9               0            no
strong/2400/f3.0  69                 ss_hot  9               16.9               0            no
light/3200/f2.0   84                 ss_hot  9               16.5               0            no
light/3200/f3.0   64                 ss_hot  8               17.1               0            no
strong/3200/f2.0  143                ss_hot  9               12.4               0            no
strong/3200/f3.0  92                 ss_hot  9               14.1               0            no
================  =================  ======  ==============  =================  ===========  ==================
