v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=pbias}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=v1}
C {opin.sym} -400 -280 0 0 {name=p5 lab=v2}
T {ldo_gain: NMOS common source into the pass gate} -400 -520 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -250 0 0 {name=M0 W=52 L=4 nf=1 mult=1}
C {lab_pin.sym} 20 -220 0 1 {name=l6 sig_type=std_logic lab=v2}
C {lab_pin.sym} -20 -250 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -280 0 1 {name=l8 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -250 0 1 {name=l9 sig_type=std_logic lab=VIN}
T {M0 W=52 L=4  load, about 21 uA} 60 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 50 0 0 {name=M1 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} -280 20 0 1 {name=l10 sig_type=std_logic lab=v2}
C {lab_pin.sym} -320 50 0 0 {name=l11 sig_type=std_logic lab=v1}
C {lab_pin.sym} -280 80 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 50 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {M1..M7 W=2 L=4  seven units of the mirror device at about 3 uA each. L=4 keeps gm2 and moves the v1 pole up. Seven at 21 uA rather than four at 13 uA hold the 2 mA kick of the drawn core in the 2.8 V range (0.092 against 0.245 at ff, -20 C, 3.6 V)} -240 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 50 0 0 {name=M2 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} -80 20 0 1 {name=l14 sig_type=std_logic lab=v2}
C {lab_pin.sym} -120 50 0 0 {name=l15 sig_type=std_logic lab=v1}
C {lab_pin.sym} -80 80 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 50 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 50 0 0 {name=M3 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 120 20 0 1 {name=l18 sig_type=std_logic lab=v2}
C {lab_pin.sym} 80 50 0 0 {name=l19 sig_type=std_logic lab=v1}
C {lab_pin.sym} 120 80 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 50 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 50 0 0 {name=M4 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 320 20 0 1 {name=l22 sig_type=std_logic lab=v2}
C {lab_pin.sym} 280 50 0 0 {name=l23 sig_type=std_logic lab=v1}
C {lab_pin.sym} 320 80 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 50 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 50 0 0 {name=M5 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 520 20 0 1 {name=l26 sig_type=std_logic lab=v2}
C {lab_pin.sym} 480 50 0 0 {name=l27 sig_type=std_logic lab=v1}
C {lab_pin.sym} 520 80 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 50 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 50 0 0 {name=M6 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 720 20 0 1 {name=l30 sig_type=std_logic lab=v2}
C {lab_pin.sym} 680 50 0 0 {name=l31 sig_type=std_logic lab=v1}
C {lab_pin.sym} 720 80 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 50 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 50 0 0 {name=M7 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 920 20 0 1 {name=l34 sig_type=std_logic lab=v2}
C {lab_pin.sym} 880 50 0 0 {name=l35 sig_type=std_logic lab=v1}
C {lab_pin.sym} 920 80 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 50 0 1 {name=l37 sig_type=std_logic lab=VSS}
