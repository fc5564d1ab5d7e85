v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pwm_bias.sch   Bias loop of the PWM generator} 130 -1065 0 0 0.6 0.6 {}
T {Written by scripts/pwm_schematics.tcl, sizes from design/sizes.tcl.} 130 -1020 0 0 0.3 0.3 {}
C {devices/ipin.sym} 200 -960 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 200 -920 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 200 -880 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 200 -840 0 0 {name=p4 lab=A}
C {devices/opin.sym} 200 -800 0 0 {name=p5 lab=CK}
C {devices/opin.sym} 200 -760 0 0 {name=p6 lab=VB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -760 0 0 {name=I1N
W="tcleval([size pwm_clkn w])"
L="tcleval([size pwm_clkn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_clkn w] 1 ad])"
as="tcleval([finger [size pwm_clkn w] 1 as])"
pd="tcleval([finger [size pwm_clkn w] 1 pd])"
ps="tcleval([finger [size pwm_clkn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -790 0 1 {name=l1 lab=CKB}
C {devices/lab_pin.sym} 500 -760 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 540 -730 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 540 -760 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -760 0 0 {name=I1P
W="tcleval([size pwm_clkp w])"
L="tcleval([size pwm_clkp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_clkp w] 1 ad])"
as="tcleval([finger [size pwm_clkp w] 1 as])"
pd="tcleval([finger [size pwm_clkp w] 1 pd])"
ps="tcleval([finger [size pwm_clkp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -790 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 780 -760 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l7 lab=CKB}
C {devices/lab_pin.sym} 820 -760 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -760 0 0 {name=I2N
W="tcleval([size pwm_ckn w])"
L="tcleval([size pwm_ckn l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_ckn w] 1 ad])"
as="tcleval([finger [size pwm_ckn w] 1 as])"
pd="tcleval([finger [size pwm_ckn w] 1 pd])"
ps="tcleval([finger [size pwm_ckn w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -790 0 1 {name=l9 lab=CK}
C {devices/lab_pin.sym} 1060 -760 0 0 {name=l10 lab=CKB}
C {devices/lab_pin.sym} 1100 -730 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1100 -760 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -760 0 0 {name=I2P
W="tcleval([size pwm_ckp w])"
L="tcleval([size pwm_ckp l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_ckp w] 1 ad])"
as="tcleval([finger [size pwm_ckp w] 1 as])"
pd="tcleval([finger [size pwm_ckp w] 1 pd])"
ps="tcleval([finger [size pwm_ckp w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -790 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1340 -760 0 0 {name=l14 lab=CKB}
C {devices/lab_pin.sym} 1380 -730 0 1 {name=l15 lab=CK}
C {devices/lab_pin.sym} 1380 -760 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -760 0 0 {name=MUS
W="tcleval([size pwm_upswitch w])"
L="tcleval([size pwm_upswitch l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_upswitch w] 1 ad])"
as="tcleval([finger [size pwm_upswitch w] 1 as])"
pd="tcleval([finger [size pwm_upswitch w] 1 pd])"
ps="tcleval([finger [size pwm_upswitch w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -790 0 1 {name=l17 lab=UPN}
C {devices/lab_pin.sym} 1620 -760 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 1660 -730 0 1 {name=l19 lab=VB}
C {devices/lab_pin.sym} 1660 -760 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -760 0 0 {name=MUP
W="tcleval([size pwm_upsource w])"
L="tcleval([size pwm_upsource l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_upsource w] 1 ad])"
as="tcleval([finger [size pwm_upsource w] 1 as])"
pd="tcleval([finger [size pwm_upsource w] 1 pd])"
ps="tcleval([finger [size pwm_upsource w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -790 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1900 -760 0 0 {name=l22 lab=PBP}
C {devices/lab_pin.sym} 1940 -730 0 1 {name=l23 lab=UPN}
C {devices/lab_pin.sym} 1940 -760 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -760 0 0 {name=MDS
W="tcleval([size pwm_dnswitch w])"
L="tcleval([size pwm_dnswitch l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_dnswitch w] 1 ad])"
as="tcleval([finger [size pwm_dnswitch w] 1 as])"
pd="tcleval([finger [size pwm_dnswitch w] 1 pd])"
ps="tcleval([finger [size pwm_dnswitch w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -790 0 1 {name=l25 lab=VB}
C {devices/lab_pin.sym} 2180 -760 0 0 {name=l26 lab=A}
C {devices/lab_pin.sym} 2220 -730 0 1 {name=l27 lab=DNN}
C {devices/lab_pin.sym} 2220 -760 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -540 0 0 {name=MDN
W="tcleval([size pwm_dnsource w])"
L="tcleval([size pwm_dnsource l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_dnsource w] 1 ad])"
as="tcleval([finger [size pwm_dnsource w] 1 as])"
pd="tcleval([finger [size pwm_dnsource w] 1 pd])"
ps="tcleval([finger [size pwm_dnsource w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -570 0 1 {name=l29 lab=DNN}
C {devices/lab_pin.sym} 500 -540 0 0 {name=l30 lab=NBP}
C {devices/lab_pin.sym} 540 -510 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 540 -540 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -540 0 0 {name=RPB
W="tcleval([size pwm_rpump w])"
L="tcleval([size pwm_rpump l])"
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 800 -510 0 1 {name=l34 lab=NBP}
C {devices/lab_pin.sym} 780 -540 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -540 0 0 {name=MNB
W="tcleval([size pwm_ndiode w])"
L="tcleval([size pwm_ndiode l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_ndiode w] 1 ad])"
as="tcleval([finger [size pwm_ndiode w] 1 as])"
pd="tcleval([finger [size pwm_ndiode w] 1 pd])"
ps="tcleval([finger [size pwm_ndiode w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=l36 lab=NBP}
C {devices/lab_pin.sym} 1060 -540 0 0 {name=l37 lab=NBP}
C {devices/lab_pin.sym} 1100 -510 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1100 -540 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -540 0 0 {name=MNM
W="tcleval([size pwm_ndiode w])"
L="tcleval([size pwm_ndiode l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_ndiode w] 1 ad])"
as="tcleval([finger [size pwm_ndiode w] 1 as])"
pd="tcleval([finger [size pwm_ndiode w] 1 pd])"
ps="tcleval([finger [size pwm_ndiode w] 1 ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -570 0 1 {name=l40 lab=PBP}
C {devices/lab_pin.sym} 1340 -540 0 0 {name=l41 lab=NBP}
C {devices/lab_pin.sym} 1380 -510 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1380 -540 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -540 0 0 {name=MPB
W="tcleval([size pwm_pdiode w])"
L="tcleval([size pwm_pdiode l])"
nf=1
mult=1
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [size pwm_pdiode w] 1 ad])"
as="tcleval([finger [size pwm_pdiode w] 1 as])"
pd="tcleval([finger [size pwm_pdiode w] 1 pd])"
ps="tcleval([finger [size pwm_pdiode w] 1 ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -570 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1620 -540 0 0 {name=l45 lab=PBP}
C {devices/lab_pin.sym} 1660 -510 0 1 {name=l46 lab=PBP}
C {devices/lab_pin.sym} 1660 -540 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -540 0 0 {name=CVB
W="tcleval([size pwm_vbcap w])"
L="tcleval([size pwm_vbcap l])"
model=cap_mim_m3_1
spiceprefix=X
MF=1
}
C {devices/lab_pin.sym} 1920 -570 0 1 {name=l48 lab=VB}
C {devices/lab_pin.sym} 1920 -510 0 1 {name=l49 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -540 0 0 {name=CNB
W="tcleval([size pwm_biascap w])"
L="tcleval([size pwm_biascap l])"
model=cap_mim_m3_1
spiceprefix=X
MF=1
}
C {devices/lab_pin.sym} 2200 -570 0 1 {name=l50 lab=NBP}
C {devices/lab_pin.sym} 2200 -510 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -320 0 0 {name=CPB
W="tcleval([size pwm_biascap w])"
L="tcleval([size pwm_biascap l])"
model=cap_mim_m3_1
spiceprefix=X
MF=1
}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l52 lab=PBP}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l53 lab=VDD}
