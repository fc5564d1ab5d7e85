.. Written by benches/lib/converter_sheet.tcl from build/signoff/buck, do not edit.

=======  =========  =========  =========  =========  ===============  =============  ========  ===========  ============  ============  ==============
corner   load (mA)  Pin1 (mW)  Pin2 (mW)  Pout (mW)  Pin2 floor (mW)  eff floor (%)  IDD (mA)  Mp off (ps)  LX rise (ps)  LX fall (ps)  ref fall ratio
=======  =========  =========  =========  =========  ===============  =============  ========  ===========  ============  ============  ==============
tt       10         23.6       14.6       6.0        7.9              38.2           10.39     575          44            175           0.67
tt       20         33.5       14.6       12.0       7.9              46.9           10.13     384          44            116           1.01
tt       30         46.3       14.6       18.0       7.9              46.9           9.30      242          45            93            1.26
ss_cold  10         void       void       void       void             void           void      void         void          void          void
ss_cold  20         void       void       void       void             void           void      void         void          void          void
ss_cold  30         void       void       void       void             void           void      void         void          void          void
ss_hot   10         void       void       void       void             void           void      void         void          void          void
ss_hot   20         void       void       void       void             void           void      void         void          void          void
ss_hot   30         void       void       void       void             void           void      void         void          void          void
ff_cold  10         26.5       16.2       6.5        8.8              36.9           11.41     592          32            176           0.48
ff_cold  20         34.9       16.2       12.0       8.8              45.9           11.27     470          32            113           0.75
ff_cold  30         45.7       16.2       18.0       8.8              48.8           11.08     365          33            88            0.96
ff_hot   10         29.4       18.6       9.4        9.3              46.9           13.24     530          none          none          none
ff_hot   20         39.9       18.6       12.1       9.3              39.5           13.82     520          48            145           0.84
ff_hot   30         51.3       18.6       18.0       9.3              42.8           13.38     387          48            117           1.05
=======  =========  =========  =========  =========  ===============  =============  ========  ===========  ============  ============  ==============
