.. Written by benches/lib/datasheet.tcl from the runs of make characterise, do not edit.

=======  ==========  ==========  ====  ========  ========  =======  =======  ===============  ==============
corner   rise delay  fall delay  skew  Vdr rise  Vdr fall  Vp rise  Vp fall  least off pulse  least on pulse
=======  ==========  ==========  ====  ========  ========  =======  =======  ===============  ==============
tt       717         726         8     125       90        176      109      290              230
ss_cold  846         852         6     132       90        181      100      340              250
ss_hot   1013        1026        13    176       137       249      166      390              330
ff_cold  522         529         7     92        65        131      79       220              170
ff_hot   682         700         18    141       105       211      129      300              240
=======  ==========  ==========  ====  ========  ========  =======  =======  ===============  ==============
