v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -400 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -500 -360 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -500 -320 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} -500 -280 0 0 {name=p4 lab=range_h}
C {devices/ipin.sym} -500 -240 0 0 {name=p5 lab=range_hb}
T {resistor string, tap k is k units above VSS} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 650 0 0 {name=R1
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 620 0 1 {name=l6 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 0 680 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 650 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 550 0 0 {name=R2
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 520 0 1 {name=l9 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 0 580 0 1 {name=l10 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} -20 550 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 450 0 0 {name=R3
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 420 0 1 {name=l12 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 0 480 0 1 {name=l13 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} -20 450 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 350 0 0 {name=R4
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 320 0 1 {name=l15 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 0 380 0 1 {name=l16 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} -20 350 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 250 0 0 {name=R5
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 220 0 1 {name=l18 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 0 280 0 1 {name=l19 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} -20 250 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 150 0 0 {name=R6
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l21 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 0 180 0 1 {name=l22 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} -20 150 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 50 0 0 {name=R7
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 20 0 1 {name=l24 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 0 80 0 1 {name=l25 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} -20 50 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 250 650 0 0 {name=R8
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 250 620 0 1 {name=l27 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 250 680 0 1 {name=l28 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 230 650 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 250 550 0 0 {name=R9
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 250 520 0 1 {name=l30 sig_type=std_logic lab=tap9}
C {devices/lab_pin.sym} 250 580 0 1 {name=l31 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 230 550 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 250 450 0 0 {name=R10
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 250 420 0 1 {name=l33 sig_type=std_logic lab=tap10}
C {devices/lab_pin.sym} 250 480 0 1 {name=l34 sig_type=std_logic lab=tap9}
C {devices/lab_pin.sym} 230 450 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 250 350 0 0 {name=R11
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 250 320 0 1 {name=l36 sig_type=std_logic lab=tap11}
C {devices/lab_pin.sym} 250 380 0 1 {name=l37 sig_type=std_logic lab=tap10}
C {devices/lab_pin.sym} 230 350 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 250 250 0 0 {name=R12
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 250 220 0 1 {name=l39 sig_type=std_logic lab=tap12}
C {devices/lab_pin.sym} 250 280 0 1 {name=l40 sig_type=std_logic lab=tap11}
C {devices/lab_pin.sym} 230 250 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 250 150 0 0 {name=R13
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 250 120 0 1 {name=l42 sig_type=std_logic lab=tap13}
C {devices/lab_pin.sym} 250 180 0 1 {name=l43 sig_type=std_logic lab=tap12}
C {devices/lab_pin.sym} 230 150 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 250 50 0 0 {name=R14
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 250 20 0 1 {name=l45 sig_type=std_logic lab=tap14}
C {devices/lab_pin.sym} 250 80 0 1 {name=l46 sig_type=std_logic lab=tap13}
C {devices/lab_pin.sym} 230 50 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 500 650 0 0 {name=R15
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 620 0 1 {name=l48 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 500 680 0 1 {name=l49 sig_type=std_logic lab=tap14}
C {devices/lab_pin.sym} 480 650 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 500 550 0 0 {name=R16
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 520 0 1 {name=l51 sig_type=std_logic lab=tap16}
C {devices/lab_pin.sym} 500 580 0 1 {name=l52 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 480 550 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 500 450 0 0 {name=R17
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 420 0 1 {name=l54 sig_type=std_logic lab=tap17}
C {devices/lab_pin.sym} 500 480 0 1 {name=l55 sig_type=std_logic lab=tap16}
C {devices/lab_pin.sym} 480 450 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 500 350 0 0 {name=R18
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 320 0 1 {name=l57 sig_type=std_logic lab=tap18}
C {devices/lab_pin.sym} 500 380 0 1 {name=l58 sig_type=std_logic lab=tap17}
C {devices/lab_pin.sym} 480 350 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 500 250 0 0 {name=R19
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 220 0 1 {name=l60 sig_type=std_logic lab=tap19}
C {devices/lab_pin.sym} 500 280 0 1 {name=l61 sig_type=std_logic lab=tap18}
C {devices/lab_pin.sym} 480 250 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 500 150 0 0 {name=R20
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 120 0 1 {name=l63 sig_type=std_logic lab=tap20}
C {devices/lab_pin.sym} 500 180 0 1 {name=l64 sig_type=std_logic lab=tap19}
C {devices/lab_pin.sym} 480 150 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 500 50 0 0 {name=R21
L=28
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 20 0 1 {name=l66 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 500 80 0 1 {name=l67 sig_type=std_logic lab=tap20}
C {devices/lab_pin.sym} 480 50 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {R1-R21 xhigh_po 5.73 x 28, about 10k each
210k in all, 8.6 uA (1.8 V) and 13 uA (2.8 V). The width keeps the fb pole
above 7 MHz with the drawn core as load} 0 -240 0 0 0.3 0.3 {}
T {ngspice runs the xhigh_po body as a behavioural
resistor, so it shows no thermal noise and no TC.
Noise runs must add 4kT times the fb source
resistance (about 100k) by hand.} 0 800 0 0 0.3 0.3 {}
T {tap select} 900 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MN14
W=1
L=0.5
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
C {devices/lab_pin.sym} 880 0 0 0 {name=l69 sig_type=std_logic lab=range_hb}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l70 sig_type=std_logic lab=tap14}
C {devices/lab_pin.sym} 920 30 0 1 {name=l71 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 920 0 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 200 0 0 {name=MP14
W=1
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
C {devices/lab_pin.sym} 880 200 0 0 {name=l73 sig_type=std_logic lab=range_h}
C {devices/lab_pin.sym} 920 230 0 1 {name=l74 sig_type=std_logic lab=tap14}
C {devices/lab_pin.sym} 920 170 0 1 {name=l75 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 920 200 0 1 {name=l76 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MN9
W=1
L=0.5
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
C {devices/lab_pin.sym} 1180 0 0 0 {name=l77 sig_type=std_logic lab=range_h}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l78 sig_type=std_logic lab=tap9}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l79 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=MP9
W=1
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
C {devices/lab_pin.sym} 1180 200 0 0 {name=l81 sig_type=std_logic lab=range_hb}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l82 sig_type=std_logic lab=tap9}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l83 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l84 sig_type=std_logic lab=VOUT}
T {MN14 MP14 on for 1.8 V (tap14, 2/3)
MN9 MP9 on for 2.8 V (tap9, 3/7)} 900 -240 0 0 0.3 0.3 {}
T {W=1 L=0.5, small to keep the fb node light.
Ron is a few kohm against the 100k string.
PMOS bulks sit on VOUT, the highest
voltage the switches see.} 900 320 0 0 0.3 0.3 {}
T {wire load} 1500 -300 0 0 0.4 0.4 {}
C {devices/capa.sym} 1500 -150 0 0 {name=Cwfb
m=1
value=10f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 1500 -180 0 1 {name=l85 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1500 -120 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {fb route to the amplifier input} 1500 -60 0 0 0.3 0.3 {}
T {wire load} 2000 -400 0 0 0.4 0.4 {}
C {devices/capa.sym} 2000 -250 0 0 {name=CwVOUT
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2000 -280 0 1 {name=lw1 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 2000 -220 0 1 {name=lw2 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2250 -250 0 0 {name=Cwrange_h
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2250 -280 0 1 {name=lw3 sig_type=std_logic lab=range_h}
C {devices/lab_pin.sym} 2250 -220 0 1 {name=lw4 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2500 -250 0 0 {name=Cwrange_hb
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2500 -280 0 1 {name=lw5 sig_type=std_logic lab=range_hb}
C {devices/lab_pin.sym} 2500 -220 0 1 {name=lw6 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2750 -250 0 0 {name=Cwtap9
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2750 -280 0 1 {name=lw7 sig_type=std_logic lab=tap9}
C {devices/lab_pin.sym} 2750 -220 0 1 {name=lw8 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3000 -250 0 0 {name=Cwtap14
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3000 -280 0 1 {name=lw9 sig_type=std_logic lab=tap14}
C {devices/lab_pin.sym} 3000 -220 0 1 {name=lw10 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3250 -250 0 0 {name=Cwtap1
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3250 -280 0 1 {name=lw11 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 3250 -220 0 1 {name=lw12 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3500 -250 0 0 {name=Cwtap2
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3500 -280 0 1 {name=lw13 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 3500 -220 0 1 {name=lw14 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3750 -250 0 0 {name=Cwtap3
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3750 -280 0 1 {name=lw15 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 3750 -220 0 1 {name=lw16 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2000 -50 0 0 {name=Cwtap4
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2000 -80 0 1 {name=lw17 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 2000 -20 0 1 {name=lw18 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2250 -50 0 0 {name=Cwtap5
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2250 -80 0 1 {name=lw19 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 2250 -20 0 1 {name=lw20 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2500 -50 0 0 {name=Cwtap6
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2500 -80 0 1 {name=lw21 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 2500 -20 0 1 {name=lw22 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2750 -50 0 0 {name=Cwtap7
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2750 -80 0 1 {name=lw23 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 2750 -20 0 1 {name=lw24 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3000 -50 0 0 {name=Cwtap8
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3000 -80 0 1 {name=lw25 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 3000 -20 0 1 {name=lw26 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3250 -50 0 0 {name=Cwtap10
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3250 -80 0 1 {name=lw27 sig_type=std_logic lab=tap10}
C {devices/lab_pin.sym} 3250 -20 0 1 {name=lw28 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3500 -50 0 0 {name=Cwtap11
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3500 -80 0 1 {name=lw29 sig_type=std_logic lab=tap11}
C {devices/lab_pin.sym} 3500 -20 0 1 {name=lw30 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3750 -50 0 0 {name=Cwtap12
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3750 -80 0 1 {name=lw31 sig_type=std_logic lab=tap12}
C {devices/lab_pin.sym} 3750 -20 0 1 {name=lw32 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2000 150 0 0 {name=Cwtap13
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2000 120 0 1 {name=lw33 sig_type=std_logic lab=tap13}
C {devices/lab_pin.sym} 2000 180 0 1 {name=lw34 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2250 150 0 0 {name=Cwtap15
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2250 120 0 1 {name=lw35 sig_type=std_logic lab=tap15}
C {devices/lab_pin.sym} 2250 180 0 1 {name=lw36 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2500 150 0 0 {name=Cwtap16
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2500 120 0 1 {name=lw37 sig_type=std_logic lab=tap16}
C {devices/lab_pin.sym} 2500 180 0 1 {name=lw38 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2750 150 0 0 {name=Cwtap17
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 2750 120 0 1 {name=lw39 sig_type=std_logic lab=tap17}
C {devices/lab_pin.sym} 2750 180 0 1 {name=lw40 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3000 150 0 0 {name=Cwtap18
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3000 120 0 1 {name=lw41 sig_type=std_logic lab=tap18}
C {devices/lab_pin.sym} 3000 180 0 1 {name=lw42 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3250 150 0 0 {name=Cwtap19
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3250 120 0 1 {name=lw43 sig_type=std_logic lab=tap19}
C {devices/lab_pin.sym} 3250 180 0 1 {name=lw44 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3500 150 0 0 {name=Cwtap20
m=1
value=1f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 3500 120 0 1 {name=lw45 sig_type=std_logic lab=tap20}
C {devices/lab_pin.sym} 3500 180 0 1 {name=lw46 sig_type=std_logic lab=VSS}
