.. Written by benches/lib/converter_sheet.tcl from build/signoff/buck, do not edit.

=======  =========  ========  ==========  ==========  ================  ======  =================  =======  ===========  ===========  =========  ========
corner   load (mA)  Vout (V)  drift (mV)  ripple (%)  LX at Mn on (mV)  missed  shoot-through (%)  eff (%)  raw eff (%)  LX min (mV)  Vctrl (V)  duty (%)
=======  =========  ========  ==========  ==========  ================  ======  =================  =======  ===========  ===========  =========  ========
tt       10         0.6013    0.92        1.42        147               0       0.00               67.0     25.5         -36          0.3067     35.3
tt       20         0.5992    0.41        1.34        -9                0       0.00               63.7     35.8         -118         0.5807     51.7
tt       30         0.5999    0.09        1.18        -97               0       0.00               56.8     38.9         -334         0.8333     63.3
ss_cold  10         void      void        void        void              void    void               void     void         void         void       void
ss_cold  20         void      void        void        void              void    void               void     void         void         void       void
ss_cold  30         void      void        void        void              void    void               void     void         void         void       void
ss_hot   10         void      void        void        void              void    void               void     void         void         void       void
ss_hot   20         void      void        void        void              void    void               void     void         void         void       void
ss_hot   30         void      void        void        void              void    void               void     void         void         void       void
ff_cold  10         0.6537    0.03        1.22        236               0       0.00               63.2     24.7         -28          0.0000     33.8
ff_cold  20         0.6001    0.04        1.38        100               0       0.00               63.9     34.4         -68          0.3981     45.6
ff_cold  30         0.6001    0.01        1.31        -3                0       0.00               61.0     39.4         -128         0.5657     56.2
ff_hot   10         0.9424    0.20        0.47        566               0       0.00               87.2     32.1         431          0.0000     42.2
ff_hot   20         0.6036    0.37        1.45        219               0       0.00               56.8     30.3         -72          0.0763     42.7
ff_hot   30         0.5990    0.57        1.41        85                0       0.00               55.0     35.1         -150         0.6481     54.5
=======  =========  ========  ==========  ==========  ================  ======  =================  =======  ===========  ===========  =========  ========
