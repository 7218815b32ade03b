v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -1160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -1120 0 0 {name=p3 lab=VREF}
C {opin.sym} -400 -1080 0 0 {name=p4 lab=pbias}
C {opin.sym} -400 -1040 0 0 {name=p5 lab=nbias}
C {iopin.sym} -400 -1000 0 0 {name=p6 lab=v1}
C {iopin.sym} -400 -960 0 0 {name=p7 lab=v2}
C {opin.sym} -400 -920 0 0 {name=p8 lab=ready}
T {beta multiplier} 0 -1320 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1200 0 0 {name=MP1
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -1200 0 0 {name=MP2
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -1200 0 0 {name=MP3
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -1200 0 0 {name=MP4
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {MP1..MP4 W=2 L=4  pbias diode and its mirror are plain pbias units, 1 uA each} 0 -1130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -1000 0 0 {name=MN1
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -1000 0 0 {name=MN2
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -1000 0 0 {name=MN3
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -1000 0 0 {name=MN4
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -1000 0 0 {name=MN5
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -1000 0 0 {name=MN6
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -1000 0 0 {name=MN7
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -1000 0 0 {name=MN8
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -1000 0 0 {name=MN9
W=20
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {MN1..MN9 W=20 L=2  1:8, weak inversion keeps the current close to PTAT/R} 0 -930 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -820 0 0 {name=R1
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -820 0 0 {name=R2
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -820 0 0 {name=R3
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 -820 0 0 {name=R4
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {R1..R4 high_po 0.69 x 20  about 40 kohm, high_po for its tighter corner spread and small positive TC} 0 -760 0 0 0.25 0.25 {}
T {nbias reference} 1200 -1320 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -1200 0 0 {name=MP5
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -1200 0 0 {name=MP6
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -1200 0 0 {name=MN10
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -1200 0 0 {name=MN11
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {MN10 MN11 W=1 L=4  two nbias units as the diode, so a sink unit copies 1 uA} 1200 -1130 0 0 0.25 0.25 {}
T {start-up} 2200 -1320 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -1200 0 0 {name=MP7
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -1200 0 0 {name=MP8
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -1200 0 0 {name=MN12
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -1200 0 0 {name=MN13
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -1200 0 0 {name=MN14
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -1200 0 0 {name=MP9
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 -1000 0 0 {name=MN15
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
T {bias valid} 3300 -1100 0 0 0.25 0.25 {}
T {MP7 MP8 W=0.42 L=20  weak pull-up, strongest while nbias is still at 0} 2200 -1130 0 0 0.25 0.25 {}
T {MN12 MN13  two nbias units pull start low once the bias runs} 2200 -1100 0 0 0.25 0.25 {}
T {MN14 W=0.42 L=1  kicks the core out of the zero-current state} 2200 -1070 0 0 0.25 0.25 {}
T {VIN-ready comparator} 0 -620 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -500 0 0 {name=RT1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -500 0 0 {name=RT2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -500 0 0 {name=RT3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -500 0 0 {name=RT4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -500 0 0 {name=RT5
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -500 0 0 {name=RT6
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -500 0 0 {name=RT7
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -500 0 0 {name=RT8
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -500 0 0 {name=RT9
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -500 0 0 {name=RT10
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -340 0 0 {name=RT11
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -340 0 0 {name=RT12
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -340 0 0 {name=RT13
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -340 0 0 {name=RT14
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -340 0 0 {name=RT15
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -340 0 0 {name=RT16
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -340 0 0 {name=RT17
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -340 0 0 {name=RT18
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -340 0 0 {name=RT19
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {RT1..RT19 high_po 0.35 x 100, about 2 Mohm  VIN/VREF trip 19/8 rising, 18/8 falling. An xhigh_po string fell into the model's false state near -900 V during a 5 us VIN ramp at ss, -20 C and held the hold on} 0 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -500 0 0 {name=MP10
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {MP10  shorts RT1 once hold is released, for hysteresis} 2200 -430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MN16
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=MN17
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=MN18
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MP11
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -100 0 0 {name=MP12
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MP13
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {MN16 one nbias unit as tail. MN17 MN18 W=4 L=2 and MP11 MP12 W=1 L=2 hold the trip sigma near 20 mV on VIN} 0 -30 0 0 0.25 0.25 {}
T {MP13  holds vin_low high until the bias runs, so the comparator never starts in the released state} 0 0 0 0 0.25 0.25 {}
T {hold} 1400 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -100 0 0 {name=MP14
W=0.84
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -100 0 0 {name=MP15
W=0.84
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -100 0 0 {name=MN19
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -100 0 0 {name=MN20
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -100 0 0 {name=MP16
W=0.84
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -100 0 0 {name=MN21
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -100 0 0 {name=MN22
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -100 0 0 {name=MP17
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
T {ready is low from power-up because start and vin_low follow VIN until the bias and comparator take over} 1400 -30 0 0 0.25 0.25 {}
T {MN22 W=1 L=1  small clamp, v1 is a high-impedance node} 1400 0 0 0 0.25 0.25 {}
T {MP17 W=4 L=0.5  keeps v2 within 0.1 V of VIN against 15 uA} 1400 30 0 0 0.25 0.25 {}
C {lab_pin.sym} 20 -1170 0 1 {name=l1 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 -1200 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -1230 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -1200 0 1 {name=l4 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 -1170 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 180 -1200 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 -1230 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 220 -1200 0 1 {name=l8 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 420 -1170 0 1 {name=l9 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 380 -1200 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -1230 0 1 {name=l11 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 420 -1200 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 620 -1170 0 1 {name=l13 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 580 -1200 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -1230 0 1 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 620 -1200 0 1 {name=l16 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -1030 0 1 {name=l17 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 -1000 0 0 {name=l18 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 -970 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -1000 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -1030 0 1 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 180 -1000 0 0 {name=l22 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 220 -970 0 1 {name=l23 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 220 -1000 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -1030 0 1 {name=l25 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 380 -1000 0 0 {name=l26 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 420 -970 0 1 {name=l27 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 420 -1000 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -1030 0 1 {name=l29 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 580 -1000 0 0 {name=l30 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 620 -970 0 1 {name=l31 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 620 -1000 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -1030 0 1 {name=l33 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 780 -1000 0 0 {name=l34 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 820 -970 0 1 {name=l35 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 820 -1000 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -1030 0 1 {name=l37 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 980 -1000 0 0 {name=l38 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1020 -970 0 1 {name=l39 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 1020 -1000 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -1030 0 1 {name=l41 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1180 -1000 0 0 {name=l42 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1220 -970 0 1 {name=l43 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 1220 -1000 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -1030 0 1 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1380 -1000 0 0 {name=l46 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1420 -970 0 1 {name=l47 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 1420 -1000 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -1030 0 1 {name=l49 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1580 -1000 0 0 {name=l50 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1620 -970 0 1 {name=l51 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 1620 -1000 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -850 0 1 {name=l53 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 0 -790 0 1 {name=l54 sig_type=std_logic lab=nres1}
C {lab_pin.sym} -20 -820 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -850 0 1 {name=l56 sig_type=std_logic lab=nres1}
C {lab_pin.sym} 200 -790 0 1 {name=l57 sig_type=std_logic lab=nres2}
C {lab_pin.sym} 180 -820 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -850 0 1 {name=l59 sig_type=std_logic lab=nres2}
C {lab_pin.sym} 400 -790 0 1 {name=l60 sig_type=std_logic lab=nres3}
C {lab_pin.sym} 380 -820 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -850 0 1 {name=l62 sig_type=std_logic lab=nres3}
C {lab_pin.sym} 600 -790 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -820 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -1170 0 1 {name=l65 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1180 -1200 0 0 {name=l66 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 -1230 0 1 {name=l67 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1220 -1200 0 1 {name=l68 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1420 -1170 0 1 {name=l69 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1380 -1200 0 0 {name=l70 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 -1230 0 1 {name=l71 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1420 -1200 0 1 {name=l72 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1620 -1230 0 1 {name=l73 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1580 -1200 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 -1170 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -1200 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -1230 0 1 {name=l77 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1780 -1200 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 -1170 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -1200 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -1170 0 1 {name=l81 sig_type=std_logic lab=leak}
C {lab_pin.sym} 2180 -1200 0 0 {name=l82 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2220 -1230 0 1 {name=l83 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2220 -1200 0 1 {name=l84 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2420 -1170 0 1 {name=l85 sig_type=std_logic lab=start}
C {lab_pin.sym} 2380 -1200 0 0 {name=l86 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2420 -1230 0 1 {name=l87 sig_type=std_logic lab=leak}
C {lab_pin.sym} 2420 -1200 0 1 {name=l88 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2620 -1230 0 1 {name=l89 sig_type=std_logic lab=start}
C {lab_pin.sym} 2580 -1200 0 0 {name=l90 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2620 -1170 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -1200 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -1230 0 1 {name=l93 sig_type=std_logic lab=start}
C {lab_pin.sym} 2780 -1200 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2820 -1170 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -1200 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -1230 0 1 {name=l97 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2980 -1200 0 0 {name=l98 sig_type=std_logic lab=start}
C {lab_pin.sym} 3020 -1170 0 1 {name=l99 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 3020 -1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -1170 0 1 {name=l101 sig_type=std_logic lab=start_b}
C {lab_pin.sym} 3180 -1200 0 0 {name=l102 sig_type=std_logic lab=start}
C {lab_pin.sym} 3220 -1230 0 1 {name=l103 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3220 -1200 0 1 {name=l104 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3220 -1030 0 1 {name=l105 sig_type=std_logic lab=start_b}
C {lab_pin.sym} 3180 -1000 0 0 {name=l106 sig_type=std_logic lab=start}
C {lab_pin.sym} 3220 -970 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -1000 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -530 0 1 {name=l109 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 0 -470 0 1 {name=l110 sig_type=std_logic lab=hyst}
C {lab_pin.sym} -20 -500 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -530 0 1 {name=l112 sig_type=std_logic lab=hyst}
C {lab_pin.sym} 200 -470 0 1 {name=l113 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 180 -500 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -530 0 1 {name=l115 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 400 -470 0 1 {name=l116 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 380 -500 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -530 0 1 {name=l118 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 600 -470 0 1 {name=l119 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 580 -500 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -530 0 1 {name=l121 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 800 -470 0 1 {name=l122 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 780 -500 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -530 0 1 {name=l124 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1000 -470 0 1 {name=l125 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 980 -500 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -530 0 1 {name=l127 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1200 -470 0 1 {name=l128 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 1180 -500 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -530 0 1 {name=l130 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 1400 -470 0 1 {name=l131 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 1380 -500 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -530 0 1 {name=l133 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 1600 -470 0 1 {name=l134 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 1580 -500 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 -530 0 1 {name=l136 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 1800 -470 0 1 {name=l137 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 1780 -500 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -370 0 1 {name=l139 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 0 -310 0 1 {name=l140 sig_type=std_logic lab=tap}
C {lab_pin.sym} -20 -340 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -370 0 1 {name=l142 sig_type=std_logic lab=tap}
C {lab_pin.sym} 200 -310 0 1 {name=l143 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 180 -340 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -370 0 1 {name=l145 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 400 -310 0 1 {name=l146 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 380 -340 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -370 0 1 {name=l148 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 600 -310 0 1 {name=l149 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 580 -340 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -370 0 1 {name=l151 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 800 -310 0 1 {name=l152 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 780 -340 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -370 0 1 {name=l154 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 1000 -310 0 1 {name=l155 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 980 -340 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -370 0 1 {name=l157 sig_type=std_logic lab=tap16}
C {lab_pin.sym} 1200 -310 0 1 {name=l158 sig_type=std_logic lab=tap17}
C {lab_pin.sym} 1180 -340 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -370 0 1 {name=l160 sig_type=std_logic lab=tap17}
C {lab_pin.sym} 1400 -310 0 1 {name=l161 sig_type=std_logic lab=tap18}
C {lab_pin.sym} 1380 -340 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -370 0 1 {name=l163 sig_type=std_logic lab=tap18}
C {lab_pin.sym} 1600 -310 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -340 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -470 0 1 {name=l166 sig_type=std_logic lab=hyst}
C {lab_pin.sym} 2180 -500 0 0 {name=l167 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2220 -530 0 1 {name=l168 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2220 -500 0 1 {name=l169 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -130 0 1 {name=l170 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=l171 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -70 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -130 0 1 {name=l174 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 180 -100 0 0 {name=l175 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 220 -70 0 1 {name=l176 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -100 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -130 0 1 {name=l178 sig_type=std_logic lab=vin_low}
C {lab_pin.sym} 380 -100 0 0 {name=l179 sig_type=std_logic lab=tap}
C {lab_pin.sym} 420 -70 0 1 {name=l180 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -100 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -70 0 1 {name=l182 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 -100 0 0 {name=l183 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 -130 0 1 {name=l184 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 620 -100 0 1 {name=l185 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 820 -70 0 1 {name=l186 sig_type=std_logic lab=vin_low}
C {lab_pin.sym} 780 -100 0 0 {name=l187 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 820 -130 0 1 {name=l188 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 820 -100 0 1 {name=l189 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1020 -70 0 1 {name=l190 sig_type=std_logic lab=vin_low}
C {lab_pin.sym} 980 -100 0 0 {name=l191 sig_type=std_logic lab=start_b}
C {lab_pin.sym} 1020 -130 0 1 {name=l192 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1020 -100 0 1 {name=l193 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1420 -70 0 1 {name=l194 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 1380 -100 0 0 {name=l195 sig_type=std_logic lab=vin_low}
C {lab_pin.sym} 1420 -130 0 1 {name=l196 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1420 -100 0 1 {name=l197 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1620 -70 0 1 {name=l198 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1580 -100 0 0 {name=l199 sig_type=std_logic lab=start}
C {lab_pin.sym} 1620 -130 0 1 {name=l200 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 1620 -100 0 1 {name=l201 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1820 -130 0 1 {name=l202 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1780 -100 0 0 {name=l203 sig_type=std_logic lab=vin_low}
C {lab_pin.sym} 1820 -70 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -100 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -130 0 1 {name=l206 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1980 -100 0 0 {name=l207 sig_type=std_logic lab=start}
C {lab_pin.sym} 2020 -70 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -100 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -70 0 1 {name=l210 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2180 -100 0 0 {name=l211 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2220 -130 0 1 {name=l212 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2220 -100 0 1 {name=l213 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2420 -130 0 1 {name=l214 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2380 -100 0 0 {name=l215 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2420 -70 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -100 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -130 0 1 {name=l218 sig_type=std_logic lab=v1}
C {lab_pin.sym} 2580 -100 0 0 {name=l219 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2620 -70 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -100 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -70 0 1 {name=l222 sig_type=std_logic lab=v2}
C {lab_pin.sym} 2780 -100 0 0 {name=l223 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2820 -130 0 1 {name=l224 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2820 -100 0 1 {name=l225 sig_type=std_logic lab=VIN}
T {wire load} 3800 -1400 0 0 0.4 0.4 {}
C {devices/capa.sym} 3800 -1250 0 0 {name=CwVIN
m=1
value=20f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3800 -1280 0 1 {name=lw1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3800 -1220 0 1 {name=lw2 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4050 -1250 0 0 {name=CwVREF
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4050 -1280 0 1 {name=lw3 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 4050 -1220 0 1 {name=lw4 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4300 -1250 0 0 {name=Cwpbias
m=1
value=30f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4300 -1280 0 1 {name=lw5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 4300 -1220 0 1 {name=lw6 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4550 -1250 0 0 {name=Cwnbias
m=1
value=30f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4550 -1280 0 1 {name=lw7 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 4550 -1220 0 1 {name=lw8 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4800 -1250 0 0 {name=Cwv1
m=1
value=20f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4800 -1280 0 1 {name=lw9 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 4800 -1220 0 1 {name=lw10 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5050 -1250 0 0 {name=Cwv2
m=1
value=20f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5050 -1280 0 1 {name=lw11 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 5050 -1220 0 1 {name=lw12 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5300 -1250 0 0 {name=Cwngate
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5300 -1280 0 1 {name=lw13 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 5300 -1220 0 1 {name=lw14 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5550 -1250 0 0 {name=Cwnsrc
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5550 -1280 0 1 {name=lw15 sig_type=std_logic lab=nsrc}
C {devices/lab_pin.sym} 5550 -1220 0 1 {name=lw16 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3800 -1050 0 0 {name=Cwstart
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3800 -1080 0 1 {name=lw17 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 3800 -1020 0 1 {name=lw18 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4050 -1050 0 0 {name=Cwstart_b
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4050 -1080 0 1 {name=lw19 sig_type=std_logic lab=start_b}
C {devices/lab_pin.sym} 4050 -1020 0 1 {name=lw20 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4300 -1050 0 0 {name=Cwvin_low
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4300 -1080 0 1 {name=lw21 sig_type=std_logic lab=vin_low}
C {devices/lab_pin.sym} 4300 -1020 0 1 {name=lw22 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4550 -1050 0 0 {name=Cwhold
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4550 -1080 0 1 {name=lw23 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 4550 -1020 0 1 {name=lw24 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4800 -1050 0 0 {name=Cwhyst
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4800 -1080 0 1 {name=lw25 sig_type=std_logic lab=hyst}
C {devices/lab_pin.sym} 4800 -1020 0 1 {name=lw26 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5050 -1050 0 0 {name=Cwtap
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5050 -1080 0 1 {name=lw27 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 5050 -1020 0 1 {name=lw28 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5300 -1050 0 0 {name=Cwmirror
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5300 -1080 0 1 {name=lw29 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 5300 -1020 0 1 {name=lw30 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5550 -1050 0 0 {name=Cwready
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5550 -1080 0 1 {name=lw31 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 5550 -1020 0 1 {name=lw32 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3800 -850 0 0 {name=Cwtail
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3800 -880 0 1 {name=lw33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3800 -820 0 1 {name=lw34 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4050 -850 0 0 {name=Cwnres1
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4050 -880 0 1 {name=lw35 sig_type=std_logic lab=nres1}
C {devices/lab_pin.sym} 4050 -820 0 1 {name=lw36 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4300 -850 0 0 {name=Cwnres2
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4300 -880 0 1 {name=lw37 sig_type=std_logic lab=nres2}
C {devices/lab_pin.sym} 4300 -820 0 1 {name=lw38 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4550 -850 0 0 {name=Cwnres3
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4550 -880 0 1 {name=lw39 sig_type=std_logic lab=nres3}
C {devices/lab_pin.sym} 4550 -820 0 1 {name=lw40 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4800 -850 0 0 {name=Cwleak
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4800 -880 0 1 {name=lw41 sig_type=std_logic lab=leak}
C {devices/lab_pin.sym} 4800 -820 0 1 {name=lw42 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5050 -850 0 0 {name=Cwnor_mid
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5050 -880 0 1 {name=lw43 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 5050 -820 0 1 {name=lw44 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5300 -850 0 0 {name=Cwtap2
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5300 -880 0 1 {name=lw45 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 5300 -820 0 1 {name=lw46 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5550 -850 0 0 {name=Cwtap3
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5550 -880 0 1 {name=lw47 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 5550 -820 0 1 {name=lw48 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3800 -650 0 0 {name=Cwtap4
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3800 -680 0 1 {name=lw49 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 3800 -620 0 1 {name=lw50 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4050 -650 0 0 {name=Cwtap5
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4050 -680 0 1 {name=lw51 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 4050 -620 0 1 {name=lw52 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4300 -650 0 0 {name=Cwtap6
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4300 -680 0 1 {name=lw53 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 4300 -620 0 1 {name=lw54 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4550 -650 0 0 {name=Cwtap7
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4550 -680 0 1 {name=lw55 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 4550 -620 0 1 {name=lw56 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4800 -650 0 0 {name=Cwtap8
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4800 -680 0 1 {name=lw57 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 4800 -620 0 1 {name=lw58 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5050 -650 0 0 {name=Cwtap9
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5050 -680 0 1 {name=lw59 sig_type=std_logic lab=tap9}
C {devices/lab_pin.sym} 5050 -620 0 1 {name=lw60 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5300 -650 0 0 {name=Cwtap10
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5300 -680 0 1 {name=lw61 sig_type=std_logic lab=tap10}
C {devices/lab_pin.sym} 5300 -620 0 1 {name=lw62 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5550 -650 0 0 {name=Cwtap12
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5550 -680 0 1 {name=lw63 sig_type=std_logic lab=tap12}
C {devices/lab_pin.sym} 5550 -620 0 1 {name=lw64 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3800 -450 0 0 {name=Cwtap13
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3800 -480 0 1 {name=lw65 sig_type=std_logic lab=tap13}
C {devices/lab_pin.sym} 3800 -420 0 1 {name=lw66 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4050 -450 0 0 {name=Cwtap14
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4050 -480 0 1 {name=lw67 sig_type=std_logic lab=tap14}
C {devices/lab_pin.sym} 4050 -420 0 1 {name=lw68 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4300 -450 0 0 {name=Cwtap15
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4300 -480 0 1 {name=lw69 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 4300 -420 0 1 {name=lw70 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4550 -450 0 0 {name=Cwtap16
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4550 -480 0 1 {name=lw71 sig_type=std_logic lab=tap16}
C {devices/lab_pin.sym} 4550 -420 0 1 {name=lw72 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4800 -450 0 0 {name=Cwtap17
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4800 -480 0 1 {name=lw73 sig_type=std_logic lab=tap17}
C {devices/lab_pin.sym} 4800 -420 0 1 {name=lw74 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5050 -450 0 0 {name=Cwtap18
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5050 -480 0 1 {name=lw75 sig_type=std_logic lab=tap18}
C {devices/lab_pin.sym} 5050 -420 0 1 {name=lw76 sig_type=std_logic lab=VSS}
