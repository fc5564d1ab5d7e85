.. Written by benches/lib/converter_sheet.tcl from build/signoff/buck, do not edit.

=======  ========  ==========  ================  ======  ===========  ================  ================
corner   Vout (V)  drift (mV)  LX at Mn on (mV)  missed  LX min (mV)  hold Vn max (mV)  hold LX min (mV)
=======  ========  ==========  ================  ======  ===========  ================  ================
tt       0.6000    0.30        -97               0       -335         7.8               -423
ss_cold  void      void        void              void    void         void              void
ss_hot   void      void        void              void    void         void              void
ff_cold  0.6055    1.65        -3                0       -130         16.9              -622
ff_hot   0.5996    0.20        84                0       -152         13.1              -574
=======  ========  ==========  ================  ======  ===========  ================  ================
