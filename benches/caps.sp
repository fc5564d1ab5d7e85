* caps.sp   Charge of the clock array and small-signal Cf
* ------------------------------------------------------------------------

.param vcf=0.6

* Clock array, gate ramped from 0 V to VDD
vvdd vdd 0 {vdd}
vvss vss 0 0
vlx lx 0 pwl(0 0 1n 0 3n {vdd} 4n {vdd})
xcclk lx vdd vss cclk_array

* Filter array at its bias
vcf vout 0 dc {vcf} ac 1
xcf vout vss cf_array

.control
set num_threads=1
tran 5p 4n
let charge = integ(-i(vlx))
let cclk_charge_pc = charge[length(charge) - 1] * 1e12
print cclk_charge_pc
ac lin 1 1meg 1meg
let cf_pf = imag(-i(vcf)) / (2 * pi * 1e6) * 1e12
print cf_pf
.endc
.end
