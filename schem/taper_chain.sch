v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {taper_chain.sch   Taper chain from the PWM output to Vdr} 130 -765 0 0 0.6 0.6 {}
T {Stage widths and fingers come from design/sizes.tcl through stage_size.} 130 -140 0 0 0.3 0.3 {}
C {devices/ipin.sym} 200 -680 0 0 {name=p1 lab=VDD}
C {devices/ipin.sym} 200 -640 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 200 -600 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 200 -560 0 0 {name=p4 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 0 {name=Mp1
W="tcleval([finger [stage_size chain 1 wp] [stage_size chain 1 nfp] w])"
L="tcleval(0.35)"
nf=1
mult="tcleval([stage_size chain 1 nfp])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [stage_size chain 1 wp] [stage_size chain 1 nfp] ad])"
as="tcleval([finger [stage_size chain 1 wp] [stage_size chain 1 nfp] as])"
pd="tcleval([finger [stage_size chain 1 wp] [stage_size chain 1 nfp] pd])"
ps="tcleval([finger [stage_size chain 1 wp] [stage_size chain 1 nfp] ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 0 {name=Mn1
W="tcleval([finger [stage_size chain 1 wn] [stage_size chain 1 nfn] w])"
L="tcleval(0.15)"
nf=1
mult="tcleval([stage_size chain 1 nfn])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [stage_size chain 1 wn] [stage_size chain 1 nfn] ad])"
as="tcleval([finger [stage_size chain 1 wn] [stage_size chain 1 nfn] as])"
pd="tcleval([finger [stage_size chain 1 wn] [stage_size chain 1 nfn] pd])"
ps="tcleval([finger [stage_size chain 1 wn] [stage_size chain 1 nfn] ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l9 lab=S1}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l10 lab=S1}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -500 0 0 {name=Mp2
W="tcleval([finger [stage_size chain 2 wp] [stage_size chain 2 nfp] w])"
L="tcleval(0.35)"
nf=1
mult="tcleval([stage_size chain 2 nfp])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [stage_size chain 2 wp] [stage_size chain 2 nfp] ad])"
as="tcleval([finger [stage_size chain 2 wp] [stage_size chain 2 nfp] as])"
pd="tcleval([finger [stage_size chain 2 wp] [stage_size chain 2 nfp] pd])"
ps="tcleval([finger [stage_size chain 2 wp] [stage_size chain 2 nfp] ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=Mn2
W="tcleval([finger [stage_size chain 2 wn] [stage_size chain 2 nfn] w])"
L="tcleval(0.15)"
nf=1
mult="tcleval([stage_size chain 2 nfn])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [stage_size chain 2 wn] [stage_size chain 2 nfn] ad])"
as="tcleval([finger [stage_size chain 2 wn] [stage_size chain 2 nfn] as])"
pd="tcleval([finger [stage_size chain 2 wn] [stage_size chain 2 nfn] pd])"
ps="tcleval([finger [stage_size chain 2 wn] [stage_size chain 2 nfn] ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l13 lab=S1}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l14 lab=S1}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l17 lab=S2}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l18 lab=S2}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -500 0 0 {name=Mp3
W="tcleval([finger [stage_size chain 3 wp] [stage_size chain 3 nfp] w])"
L="tcleval(0.35)"
nf=1
mult="tcleval([stage_size chain 3 nfp])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [stage_size chain 3 wp] [stage_size chain 3 nfp] ad])"
as="tcleval([finger [stage_size chain 3 wp] [stage_size chain 3 nfp] as])"
pd="tcleval([finger [stage_size chain 3 wp] [stage_size chain 3 nfp] pd])"
ps="tcleval([finger [stage_size chain 3 wp] [stage_size chain 3 nfp] ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -300 0 0 {name=Mn3
W="tcleval([finger [stage_size chain 3 wn] [stage_size chain 3 nfn] w])"
L="tcleval(0.15)"
nf=1
mult="tcleval([stage_size chain 3 nfn])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [stage_size chain 3 wn] [stage_size chain 3 nfn] ad])"
as="tcleval([finger [stage_size chain 3 wn] [stage_size chain 3 nfn] as])"
pd="tcleval([finger [stage_size chain 3 wn] [stage_size chain 3 nfn] pd])"
ps="tcleval([finger [stage_size chain 3 wn] [stage_size chain 3 nfn] ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l21 lab=S2}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l22 lab=S2}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l25 lab=S3}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l26 lab=S3}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -500 0 0 {name=Mp4
W="tcleval([finger [stage_size chain 4 wp] [stage_size chain 4 nfp] w])"
L="tcleval(0.35)"
nf=1
mult="tcleval([stage_size chain 4 nfp])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [stage_size chain 4 wp] [stage_size chain 4 nfp] ad])"
as="tcleval([finger [stage_size chain 4 wp] [stage_size chain 4 nfp] as])"
pd="tcleval([finger [stage_size chain 4 wp] [stage_size chain 4 nfp] pd])"
ps="tcleval([finger [stage_size chain 4 wp] [stage_size chain 4 nfp] ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -300 0 0 {name=Mn4
W="tcleval([finger [stage_size chain 4 wn] [stage_size chain 4 nfn] w])"
L="tcleval(0.15)"
nf=1
mult="tcleval([stage_size chain 4 nfn])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [stage_size chain 4 wn] [stage_size chain 4 nfn] ad])"
as="tcleval([finger [stage_size chain 4 wn] [stage_size chain 4 nfn] as])"
pd="tcleval([finger [stage_size chain 4 wn] [stage_size chain 4 nfn] pd])"
ps="tcleval([finger [stage_size chain 4 wn] [stage_size chain 4 nfn] ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l29 lab=S3}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l30 lab=S3}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l33 lab=S4}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l34 lab=S4}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -500 0 0 {name=Mp5
W="tcleval([finger [stage_size chain 5 wp] [stage_size chain 5 nfp] w])"
L="tcleval(0.35)"
nf=1
mult="tcleval([stage_size chain 5 nfp])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [stage_size chain 5 wp] [stage_size chain 5 nfp] ad])"
as="tcleval([finger [stage_size chain 5 wp] [stage_size chain 5 nfp] as])"
pd="tcleval([finger [stage_size chain 5 wp] [stage_size chain 5 nfp] pd])"
ps="tcleval([finger [stage_size chain 5 wp] [stage_size chain 5 nfp] ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -300 0 0 {name=Mn5
W="tcleval([finger [stage_size chain 5 wn] [stage_size chain 5 nfn] w])"
L="tcleval(0.15)"
nf=1
mult="tcleval([stage_size chain 5 nfn])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [stage_size chain 5 wn] [stage_size chain 5 nfn] ad])"
as="tcleval([finger [stage_size chain 5 wn] [stage_size chain 5 nfn] as])"
pd="tcleval([finger [stage_size chain 5 wn] [stage_size chain 5 nfn] pd])"
ps="tcleval([finger [stage_size chain 5 wn] [stage_size chain 5 nfn] ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l37 lab=S4}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l38 lab=S4}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l41 lab=S5}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l42 lab=S5}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -500 0 0 {name=Mp6
W="tcleval([finger [stage_size chain 6 wp] [stage_size chain 6 nfp] w])"
L="tcleval(0.35)"
nf=1
mult="tcleval([stage_size chain 6 nfp])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [stage_size chain 6 wp] [stage_size chain 6 nfp] ad])"
as="tcleval([finger [stage_size chain 6 wp] [stage_size chain 6 nfp] as])"
pd="tcleval([finger [stage_size chain 6 wp] [stage_size chain 6 nfp] pd])"
ps="tcleval([finger [stage_size chain 6 wp] [stage_size chain 6 nfp] ps])"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -300 0 0 {name=Mn6
W="tcleval([finger [stage_size chain 6 wn] [stage_size chain 6 nfn] w])"
L="tcleval(0.15)"
nf=1
mult="tcleval([stage_size chain 6 nfn])"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
ad="tcleval([finger [stage_size chain 6 wn] [stage_size chain 6 nfn] ad])"
as="tcleval([finger [stage_size chain 6 wn] [stage_size chain 6 nfn] as])"
pd="tcleval([finger [stage_size chain 6 wn] [stage_size chain 6 nfn] pd])"
ps="tcleval([finger [stage_size chain 6 wn] [stage_size chain 6 nfn] ps])"
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l45 lab=S5}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l46 lab=S5}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l49 lab=OUT}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l50 lab=OUT}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l52 lab=VSS}
