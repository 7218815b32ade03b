v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=v2}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VOUT}
T {pass device, 16 segments} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
W=9.5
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M2
W=9.5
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
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 220 30 0 1 {name=l9 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l10 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l11 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M3
W=9.5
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
C {devices/lab_pin.sym} 380 0 0 0 {name=l12 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l13 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l14 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l15 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M4
W=9.5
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
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l17 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l18 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 0 0 1 {name=l19 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M5
W=9.5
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
C {devices/lab_pin.sym} 780 0 0 0 {name=l20 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 820 30 0 1 {name=l21 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l22 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 0 0 1 {name=l23 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=M6
W=9.5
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
C {devices/lab_pin.sym} 980 0 0 0 {name=l24 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l25 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l26 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l27 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M7
W=9.5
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
C {devices/lab_pin.sym} 1180 0 0 0 {name=l28 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l29 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l30 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l31 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=M8
W=9.5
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
C {devices/lab_pin.sym} 1380 0 0 0 {name=l32 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l33 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l34 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l35 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=M9
W=9.5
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
C {devices/lab_pin.sym} -20 300 0 0 {name=l36 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 20 330 0 1 {name=l37 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 20 270 0 1 {name=l38 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 20 300 0 1 {name=l39 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=M10
W=9.5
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
C {devices/lab_pin.sym} 180 300 0 0 {name=l40 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 220 330 0 1 {name=l41 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 220 270 0 1 {name=l42 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 220 300 0 1 {name=l43 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=M11
W=9.5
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
C {devices/lab_pin.sym} 380 300 0 0 {name=l44 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 420 330 0 1 {name=l45 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 420 270 0 1 {name=l46 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 420 300 0 1 {name=l47 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 300 0 0 {name=M12
W=9.5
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
C {devices/lab_pin.sym} 580 300 0 0 {name=l48 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 620 330 0 1 {name=l49 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 620 270 0 1 {name=l50 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 300 0 1 {name=l51 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 300 0 0 {name=M13
W=9.5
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
C {devices/lab_pin.sym} 780 300 0 0 {name=l52 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 820 330 0 1 {name=l53 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 820 270 0 1 {name=l54 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 300 0 1 {name=l55 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 300 0 0 {name=M14
W=9.5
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
C {devices/lab_pin.sym} 980 300 0 0 {name=l56 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l57 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l58 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l59 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=M15
W=9.5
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
C {devices/lab_pin.sym} 1180 300 0 0 {name=l60 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l61 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l62 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l63 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 300 0 0 {name=M16
W=9.5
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
C {devices/lab_pin.sym} 1380 300 0 0 {name=l64 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l65 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l66 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l67 sig_type=std_logic lab=VIN}
T {M1-M16 W=9.5 L=0.5, 152 um in all
sized from dropout (2.77 mA at VSD 0.24 V and VSG 2.4 V, ss, 85 C)
and no wider, because gm at 2 mA (6.7 mS at tt) sets the loop margin} 0 -240 0 0 0.3 0.3 {}
T {wire load} 1700 -300 0 0 0.4 0.4 {}
C {devices/capa.sym} 1700 -150 0 0 {name=Cwv2
m=1
value=30f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 1700 -180 0 1 {name=l68 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 1700 -120 0 1 {name=l69 sig_type=std_logic lab=VIN}
C {devices/capa.sym} 1900 -150 0 0 {name=Cwvout
m=1
value=200f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 1900 -180 0 1 {name=l70 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1900 -120 0 1 {name=l71 sig_type=std_logic lab=VIN}
T {Both wire loads return to VIN because the
routes run over the pass device's nwell.
v2 about 300 um of met1/met2, VOUT the strap
across the pass array and capacitor.
VIN is their return and carries none.} 1700 -40 0 0 0.3 0.3 {}
