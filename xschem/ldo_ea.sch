v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=pbias}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=vref}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=fb}
C {opin.sym} -400 -250 0 0 {name=p6 lab=v1}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=d}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=v2}
T {ldo_ea: PMOS-input pair, NMOS mirror load} -400 -520 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=M0 W=5 L=4 nf=1 mult=1}
C {lab_pin.sym} 20 -270 0 1 {name=l8 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -300 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -330 0 1 {name=l10 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -300 0 1 {name=l11 sig_type=std_logic lab=VIN}
T {M0 W=5 L=4  fixed tail, about 2.5 uA. Less lets a 1 us load step at 50 uA dip under 1.62 V, more costs light-load margin} 60 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -100 0 0 {name=M1 W=9 L=4 nf=1 mult=1}
C {lab_pin.sym} -180 -70 0 1 {name=l12 sig_type=std_logic lab=d}
C {lab_pin.sym} -220 -100 0 0 {name=l13 sig_type=std_logic lab=vref}
C {lab_pin.sym} -180 -130 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 -100 0 1 {name=l15 sig_type=std_logic lab=VIN}
T {M1 M2 W=9 L=4  36 um2 each for offset, gm1 from about 9 uS at light load to 40 uS at 2 mA} -140 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=M2 W=9 L=4 nf=1 mult=1}
C {lab_pin.sym} 220 -70 0 1 {name=l16 sig_type=std_logic lab=v1}
C {lab_pin.sym} 180 -100 0 0 {name=l17 sig_type=std_logic lab=fb}
C {lab_pin.sym} 220 -130 0 1 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -100 0 1 {name=l19 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 150 0 0 {name=M3 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} -180 120 0 1 {name=l20 sig_type=std_logic lab=d}
C {lab_pin.sym} -220 150 0 0 {name=l21 sig_type=std_logic lab=d}
C {lab_pin.sym} -180 180 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 150 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {M3 M4 W=2 L=4  the unit of ldo_gain, so v1 sits near d. W=1 L=2 gave more kick margin but 162 uVrms of noise and a wider offset spread} -140 130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 150 0 0 {name=M4 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 220 120 0 1 {name=l24 sig_type=std_logic lab=v1}
C {lab_pin.sym} 180 150 0 0 {name=l25 sig_type=std_logic lab=d}
C {lab_pin.sym} 220 180 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 150 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {fb goes to the device on the mirror output side, so the loop is negative} -400 300 0 0 0.25 0.25 {}
T {load-following tail} 600 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -400 0 0 {name=M5 W=24 L=4 nf=1 mult=1}
C {lab_pin.sym} 720 -370 0 1 {name=l40 sig_type=std_logic lab=limit}
C {lab_pin.sym} 680 -400 0 0 {name=l41 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 720 -430 0 1 {name=l42 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 720 -400 0 1 {name=l43 sig_type=std_logic lab=VIN}
T {M5 W=24 L=4  caps the added tail near 10 uA. Without it a large negative error feeds back through the tail and the loop latches} 760 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -250 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 720 -220 0 1 {name=l44 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 -250 0 0 {name=l45 sig_type=std_logic lab=v2}
C {lab_pin.sym} 720 -280 0 1 {name=l46 sig_type=std_logic lab=limit}
C {lab_pin.sym} 720 -250 0 1 {name=l47 sig_type=std_logic lab=VIN}
T {M6 W=2 L=0.5  copy of the pass device on v2, about 1/76 of its current. gm1 follows the load, so PSRR rises at 2 mA while the light-load margin holds} 760 -270 0 0 0.25 0.25 {}
