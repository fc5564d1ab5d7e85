.. Written by sizing/report.tcl from the runs of make study, do not edit.

=======  ==================  ======  ==============  ===============  ============  =================
corner   device              Vt (V)  Ron W (ohm um)  Idsat/W (uA/um)  Qg/W (fC/um)  Cdd off/W (fF/um)
=======  ==================  ======  ==============  ===============  ============  =================
tt       nfet_01v8_lvt/0.15  0.501   1058            254.4            1.42          0.362
tt       pfet_01v8_lvt/0.35  0.268   6470            70.1             2.32          0.193
tt       pfet_01v8/0.15      0.645   7076            51.1             1.10          0.242
ss_cold  nfet_01v8_lvt/0.15  0.611   1157            192.1            1.38          0.384
ss_cold  pfet_01v8_lvt/0.35  0.513   8429            42.3             1.94          0.196
ss_cold  pfet_01v8/0.15      0.910   21727           12.4             1.00          0.263
ss_hot   nfet_01v8_lvt/0.15  0.489   1943            162.9            1.46          0.385
ss_hot   pfet_01v8_lvt/0.35  0.190   9529            49.6             2.64          0.196
ss_hot   pfet_01v8/0.15      0.507   8290            42.6             1.26          0.265
ff_cold  nfet_01v8_lvt/0.15  0.482   630             363.9            1.38          0.337
ff_cold  pfet_01v8_lvt/0.35  0.295   4343            103.4            2.27          0.233
ff_cold  pfet_01v8/0.15      0.694   5234            75.9             0.99          0.226
ff_hot   nfet_01v8_lvt/0.15  0.353   1079            296.3            1.44          0.340
ff_hot   pfet_01v8_lvt/0.35  -0.029  5828            98.0             2.78          0.233
ff_hot   pfet_01v8/0.15      0.282   4304            110.0            1.20          0.233
=======  ==================  ======  ==============  ===============  ============  =================
