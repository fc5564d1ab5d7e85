.. Written by benches/lib/stage_sheet.tcl from the stage runs of signoff run, do not edit.

=======  =========  ==============  ===============  ==============  ===============  =========  ================  ======
corner   load (mA)  ideal off (ps)  ideal fall (ps)  bench off (ps)  bench fall (ps)  left (ps)  LX at Mn on (mV)  missed
=======  =========  ==============  ===============  ==============  ===============  =========  ================  ======
ss_cold  20         444             162              225             197              28         1140              5
ss_cold  30         385             127              89              171              -82        1140              5
ss_hot   20         444             162              289             260              29         1140              5
ss_hot   30         385             127              162             240              -78        1140              5
=======  =========  ==============  ===============  ==============  ===============  =========  ================  ======
