v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -600 -560 0 0 {name=p2 lab=VDDL}
C {devices/iopin.sym} -600 -520 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -600 -480 0 0 {name=p4 lab=RANGE}
C {devices/opin.sym} -600 -440 0 0 {name=p5 lab=range_h}
C {devices/opin.sym} -600 -400 0 0 {name=p6 lab=range_hb}
T {RANGE pull-down} -660 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -450 -200 0 0 {name=R1
L=125
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -450 -230 0 1 {name=l1 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} -450 -170 0 1 {name=l2 sig_type=std_logic lab=pulldown_1}
C {devices/lab_pin.sym} -470 -200 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {R1-R3 3 x L=125  about 2.8 Mohm
under 1 uA at 1.98 V, ff} -510 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -450 0 0 0 {name=R2
L=125
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -450 -30 0 1 {name=l4 sig_type=std_logic lab=pulldown_1}
C {devices/lab_pin.sym} -450 30 0 1 {name=l5 sig_type=std_logic lab=pulldown_2}
C {devices/lab_pin.sym} -470 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -450 200 0 0 {name=R3
L=125
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -450 170 0 1 {name=l7 sig_type=std_logic lab=pulldown_2}
C {devices/lab_pin.sym} -450 230 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -470 200 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {VDDL inverter} -60 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l10 sig_type=std_logic lab=range_lb}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l11 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l12 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l13 sig_type=std_logic lab=VDDL}
T {M1 M2 W=1 and 0.5, L=0.15} -60 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=range_lb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {latch} 540 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 750 -400 0 0 {name=M3
L=0.5
W=1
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
C {devices/lab_pin.sym} 770 -370 0 1 {name=l18 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 730 -400 0 0 {name=l19 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 770 -430 0 1 {name=l20 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 770 -400 0 1 {name=l21 sig_type=std_logic lab=VIN}
T {M3 opens the pull-ups while forced
so M8 does not fight them} 690 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 0 {name=M4
L=2
W=0.84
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
C {devices/lab_pin.sym} 620 -170 0 1 {name=l22 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l23 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l24 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l25 sig_type=std_logic lab=VIN}
T {M4 twice as wide as M5
to start up in range 0} 540 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -200 0 0 {name=M5
L=2
W=0.42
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
C {devices/lab_pin.sym} 920 -170 0 1 {name=l26 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l27 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l28 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l29 sig_type=std_logic lab=VIN}
T {M4 M5 L=2  weak pull-ups
NMOS/PMOS W/L ratio 19 and up} 840 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M6
L=0.5
W=4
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l30 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l31 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 620 30 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {M6 M7 W=4 L=0.5  flip at VIN 3.6 V,
VDDL 1.62 V, ss, -20 C} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M7
L=0.5
W=4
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l34 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 880 0 0 0 {name=l35 sig_type=std_logic lab=range_lb}
C {devices/lab_pin.sym} 920 30 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M8
L=0.5
W=1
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l38 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l39 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {M8 range 0 while VDDL is low} 1140 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 200 0 0 {name=Cwqb
m=1
value=5f}
C {devices/lab_pin.sym} 600 170 0 1 {name=l42 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 600 230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 900 200 0 0 {name=Cwq
m=1
value=10f}
C {devices/lab_pin.sym} 900 170 0 1 {name=l44 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 900 230 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {wire load} 510 260 0 0 0.2 0.2 {}
T {deglitch RC} 1440 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -200 0 0 {name=R4
L=240
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l46 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l47 sig_type=std_logic lab=rc_1}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {R4-R6 3 x L=240  about 0.72 Mohm
xhigh_po gave a false operating point here} 1440 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=R5
L=240
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l49 sig_type=std_logic lab=rc_1}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l50 sig_type=std_logic lab=rc_2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 200 0 0 {name=R6
L=240
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l52 sig_type=std_logic lab=rc_2}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l53 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -200 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l55 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1800 -170 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {C1-C3 3 x 25 x 20  about 3 pF
RC near 2.2 us} 1740 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l57 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l59 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=M9
L=0.5
W=1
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
C {devices/lab_pin.sym} 1820 370 0 1 {name=l61 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l62 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {M9 clears the RC at once
while VDDL is low} 1740 445 0 0 0.2 0.2 {}
T {Schmitt inverter} 2040 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -200 0 0 {name=M10
L=1
W=1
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
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l65 sig_type=std_logic lab=schmitt_p}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l66 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l67 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l68 sig_type=std_logic lab=VIN}
T {M10 M11 W=1 L=1} 2040 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=M11
L=1
W=1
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
C {devices/lab_pin.sym} 2120 30 0 1 {name=l69 sig_type=std_logic lab=schmitt}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l70 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l71 sig_type=std_logic lab=schmitt_p}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l72 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=M12
L=1
W=0.42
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
C {devices/lab_pin.sym} 2420 30 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l74 sig_type=std_logic lab=schmitt}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l75 sig_type=std_logic lab=schmitt_p}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l76 sig_type=std_logic lab=VIN}
T {M12 M15 feedback, trips near
0.38 and 0.63 of VIN} 2340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 200 0 0 {name=M13
L=1
W=0.5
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
C {devices/lab_pin.sym} 2120 170 0 1 {name=l77 sig_type=std_logic lab=schmitt}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l78 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l79 sig_type=std_logic lab=schmitt_n}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {M13 M14 W=0.5 L=1} 2040 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 400 0 0 {name=M14
L=1
W=0.5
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
C {devices/lab_pin.sym} 2120 370 0 1 {name=l81 sig_type=std_logic lab=schmitt_n}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l82 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 200 0 0 {name=M15
L=1
W=0.42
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
C {devices/lab_pin.sym} 2420 170 0 1 {name=l85 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l86 sig_type=std_logic lab=schmitt}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l87 sig_type=std_logic lab=schmitt_n}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {output buffers} 2640 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -200 0 0 {name=M16
L=0.5
W=2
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
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l89 sig_type=std_logic lab=range_h}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l90 sig_type=std_logic lab=schmitt}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l91 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l92 sig_type=std_logic lab=VIN}
T {M16-M21 edges under 10 ns
into 150 fF} 2640 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 0 0 0 {name=M17
L=0.5
W=1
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
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l93 sig_type=std_logic lab=range_h}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l94 sig_type=std_logic lab=schmitt}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -200 0 0 {name=M18
L=0.5
W=1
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
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l97 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l98 sig_type=std_logic lab=schmitt}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l99 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l100 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 0 0 0 {name=M19
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l101 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l102 sig_type=std_logic lab=schmitt}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -200 0 0 {name=M20
L=0.5
W=2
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
C {devices/lab_pin.sym} 3320 -170 0 1 {name=l105 sig_type=std_logic lab=range_hb}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l106 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 3320 -230 0 1 {name=l107 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3320 -200 0 1 {name=l108 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 0 0 0 {name=M21
L=0.5
W=1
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
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l109 sig_type=std_logic lab=range_hb}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l110 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {VDDL detector} -60 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=M22
L=20
W=0.42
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
C {devices/lab_pin.sym} 20 630 0 1 {name=l113 sig_type=std_logic lab=detect_1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l114 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 570 0 1 {name=l115 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 600 0 1 {name=l116 sig_type=std_logic lab=VIN}
T {M22-M24 3 x L=20, gates on VDDL
so current flows only while VDDL is up} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=M23
L=20
W=0.42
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
C {devices/lab_pin.sym} 20 830 0 1 {name=l117 sig_type=std_logic lab=detect_2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l118 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 770 0 1 {name=l119 sig_type=std_logic lab=detect_1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l120 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=M24
L=20
W=0.42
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
C {devices/lab_pin.sym} 20 1030 0 1 {name=l121 sig_type=std_logic lab=detect}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 970 0 1 {name=l123 sig_type=std_logic lab=detect_2}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=M25
L=8
W=0.42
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
C {devices/lab_pin.sym} 20 1170 0 1 {name=l125 sig_type=std_logic lab=detect}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l126 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {M25 W=0.42 L=8  trips near VDDL 1 V} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1000 0 0 {name=M26
L=20
W=0.42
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
C {devices/lab_pin.sym} 320 1030 0 1 {name=l129 sig_type=std_logic lab=detect}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l130 sig_type=std_logic lab=detect_b}
C {devices/lab_pin.sym} 320 970 0 1 {name=l131 sig_type=std_logic lab=detect_2}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l132 sig_type=std_logic lab=VIN}
T {M26 about 0.1 V of hysteresis
so detect never rests mid-rail} 240 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=M27
L=20
W=0.42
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
C {devices/lab_pin.sym} 620 630 0 1 {name=l133 sig_type=std_logic lab=detect_b}
C {devices/lab_pin.sym} 580 600 0 0 {name=l134 sig_type=std_logic lab=detect}
C {devices/lab_pin.sym} 620 570 0 1 {name=l135 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 600 0 1 {name=l136 sig_type=std_logic lab=VIN}
T {M27 M28 L=20  limit the crossbar
current near the trip} 540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=M28
L=20
W=0.42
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
C {devices/lab_pin.sym} 620 770 0 1 {name=l137 sig_type=std_logic lab=detect_b}
C {devices/lab_pin.sym} 580 800 0 0 {name=l138 sig_type=std_logic lab=detect}
C {devices/lab_pin.sym} 620 830 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 600 0 0 {name=M29
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 920 630 0 1 {name=l141 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 880 600 0 0 {name=l142 sig_type=std_logic lab=detect_b}
C {devices/lab_pin.sym} 920 570 0 1 {name=l143 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 920 600 0 1 {name=l144 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 800 0 0 {name=M30
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 920 770 0 1 {name=l145 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 880 800 0 0 {name=l146 sig_type=std_logic lab=detect_b}
C {devices/lab_pin.sym} 920 830 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 800 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {wire load} 3800 -600 0 0 0.4 0.4 {}
C {devices/capa.sym} 3800 -450 0 0 {name=CwVIN
m=1
value=20f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3800 -480 0 1 {name=lw1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 3800 -420 0 1 {name=lw2 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4050 -450 0 0 {name=CwVDDL
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4050 -480 0 1 {name=lw3 sig_type=std_logic lab=VDDL}
C {devices/lab_pin.sym} 4050 -420 0 1 {name=lw4 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4300 -450 0 0 {name=CwRANGE
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4300 -480 0 1 {name=lw5 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 4300 -420 0 1 {name=lw6 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4550 -450 0 0 {name=Cwrange_h
m=1
value=30f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4550 -480 0 1 {name=lw7 sig_type=std_logic lab=range_h}
C {devices/lab_pin.sym} 4550 -420 0 1 {name=lw8 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4800 -450 0 0 {name=Cwrange_hb
m=1
value=30f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4800 -480 0 1 {name=lw9 sig_type=std_logic lab=range_hb}
C {devices/lab_pin.sym} 4800 -420 0 1 {name=lw10 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5050 -450 0 0 {name=Cwrange_lb
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5050 -480 0 1 {name=lw11 sig_type=std_logic lab=range_lb}
C {devices/lab_pin.sym} 5050 -420 0 1 {name=lw12 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5300 -450 0 0 {name=Cwschmitt
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5300 -480 0 1 {name=lw13 sig_type=std_logic lab=schmitt}
C {devices/lab_pin.sym} 5300 -420 0 1 {name=lw14 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5550 -450 0 0 {name=Cwforce
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5550 -480 0 1 {name=lw15 sig_type=std_logic lab=force}
C {devices/lab_pin.sym} 5550 -420 0 1 {name=lw16 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3800 -250 0 0 {name=Cwslow
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3800 -280 0 1 {name=lw17 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 3800 -220 0 1 {name=lw18 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4050 -250 0 0 {name=Cwbuffer
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4050 -280 0 1 {name=lw19 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 4050 -220 0 1 {name=lw20 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4300 -250 0 0 {name=Cwdetect
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4300 -280 0 1 {name=lw21 sig_type=std_logic lab=detect}
C {devices/lab_pin.sym} 4300 -220 0 1 {name=lw22 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4550 -250 0 0 {name=Cwdetect_b
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4550 -280 0 1 {name=lw23 sig_type=std_logic lab=detect_b}
C {devices/lab_pin.sym} 4550 -220 0 1 {name=lw24 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4800 -250 0 0 {name=Cwpulldown_1
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4800 -280 0 1 {name=lw25 sig_type=std_logic lab=pulldown_1}
C {devices/lab_pin.sym} 4800 -220 0 1 {name=lw26 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5050 -250 0 0 {name=Cwpulldown_2
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5050 -280 0 1 {name=lw27 sig_type=std_logic lab=pulldown_2}
C {devices/lab_pin.sym} 5050 -220 0 1 {name=lw28 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5300 -250 0 0 {name=Cwlatch_p
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5300 -280 0 1 {name=lw29 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 5300 -220 0 1 {name=lw30 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 5550 -250 0 0 {name=Cwrc_1
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 5550 -280 0 1 {name=lw31 sig_type=std_logic lab=rc_1}
C {devices/lab_pin.sym} 5550 -220 0 1 {name=lw32 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3800 -50 0 0 {name=Cwrc_2
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3800 -80 0 1 {name=lw33 sig_type=std_logic lab=rc_2}
C {devices/lab_pin.sym} 3800 -20 0 1 {name=lw34 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4050 -50 0 0 {name=Cwschmitt_p
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4050 -80 0 1 {name=lw35 sig_type=std_logic lab=schmitt_p}
C {devices/lab_pin.sym} 4050 -20 0 1 {name=lw36 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4300 -50 0 0 {name=Cwschmitt_n
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4300 -80 0 1 {name=lw37 sig_type=std_logic lab=schmitt_n}
C {devices/lab_pin.sym} 4300 -20 0 1 {name=lw38 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4550 -50 0 0 {name=Cwdetect_1
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4550 -80 0 1 {name=lw39 sig_type=std_logic lab=detect_1}
C {devices/lab_pin.sym} 4550 -20 0 1 {name=lw40 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 4800 -50 0 0 {name=Cwdetect_2
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 4800 -80 0 1 {name=lw41 sig_type=std_logic lab=detect_2}
C {devices/lab_pin.sym} 4800 -20 0 1 {name=lw42 sig_type=std_logic lab=VSS}
