* second.sp   Second simulation of the gm/ID tables at tt
.lib "@LIB@" tt
.temp 27

* nfet_01v8_lvt 5/0.15 at VGS 0.5, VDS 0.6 (ID, and gm/ID and gds by difference)
vga ga 0 0.5
vda da 0 0.6
xa da ga 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 nf=1

* nfet_01v8_lvt 5/0.15 at VGS 0.5, VDS 0.6 (gate by AC)
vgb gb 0 dc 0.5 ac 1
vdb db 0 0.6
xb db gb 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 nf=1

* pfet_01v8_lvt 8/0.35 at |VGS| 1.2, VDS 0 (gate by AC)
vgc gc 0 dc -1.2 ac 1
xc 0 gc 0 0 sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 nf=1

* pfet_01v8 5/0.15 off at |VDS| 0.6 (drain by AC, and the gate current
* for the gate-drain overlap)
vgd gd 0 0
vdd dd 0 dc -0.6 ac 1
xd dd gd 0 0 sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1

* nfet_01v8_lvt of 20 fingers, 100/0.15, at VGS 1.2 (on-resistance, saturation)
vge ge 0 1.2
vde de 0 0.05
xe de ge 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=100 nf=20
vgf gf 0 1.2
vdf df 0 1.2
xf df gf 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=100 nf=20

* nfet_01v8_lvt 5/0.15 at VDS 1.2 (threshold at 3.333 uA)
vgg gg 0 0
vdg dg 0 1.2
xg dg gg 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 nf=1

* pfet_01v8_lvt 8/0.35 at VDS 0, gate ramped to -1.2 V in 2 ns (gate charge)
vgh gh 0 pwl(0 0 2n -1.2)
xh 0 gh 0 0 sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 nf=1

.control
set num_threads=1
op
let ron_w = 0.05 / abs(i(vde)) * 100
let idsat_w = abs(i(vdf)) / 100
print ron_w idsat_w

dc vga 0.495 0.505 0.005
let current = -i(vda)
let gm_id = (current[2] - current[0]) / 0.01 / current[1]
let id_w = current[1] / 5
print gm_id id_w

dc vda 0.595 0.605 0.005
let current = -i(vda)
let gds_w = (current[2] - current[0]) / 0.01 / 5
print gds_w

dc vgg 0.3 0.7 0.001
let current = -i(vdg)
meas dc vt when current=3.3333333e-6
print vt

ac lin 1 100meg 100meg
let omega = 2 * pi * 100e6
let cgg_w = -imag(i(vgb)) / omega / 5
let cgg0_w = -imag(i(vgc)) / omega / 8
let cdd_off_w = -imag(i(vdd)) / omega / 5
let cgd_off_w = abs(imag(i(vgd))) / omega / 5
print cgg_w cgg0_w cdd_off_w cgd_off_w

tran 5p 2n
let charge = integ(i(vgh))
let qg_w = abs(charge[length(charge) - 1]) / 8
print qg_w
.endc
.end
