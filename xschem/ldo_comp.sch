v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=pbias}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=nbias}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VOUT}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=v1}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=v2}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=d}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=range_h}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=range_hb}
T {ldo_comp: reverse nested Miller network, switched by the range} -400 -720 0 0 0.35 0.35 {}
T {current buffer} -400 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -500 0 0 {name=M1 W=10 L=20 nf=1 mult=1}
C {lab_pin.sym} -180 -470 0 1 {name=l11 sig_type=std_logic lab=sc}
C {lab_pin.sym} -220 -500 0 0 {name=l12 sig_type=std_logic lab=psrc}
C {lab_pin.sym} -180 -530 0 1 {name=l13 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -180 -500 0 1 {name=l14 sig_type=std_logic lab=VIN}
T {M1 M2 W=10 L=20  source units. Their mismatch and 1/f noise go into d and reach fb through 1/gm1, which is about 15 uS at 50 uA, hence the area} -140 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -350 0 0 {name=M5 W=10 L=1 nf=1 mult=1}
C {lab_pin.sym} -180 -320 0 1 {name=l15 sig_type=std_logic lab=d}
C {lab_pin.sym} -220 -350 0 0 {name=l16 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -180 -380 0 1 {name=l17 sig_type=std_logic lab=sc}
C {lab_pin.sym} -180 -350 0 1 {name=l18 sig_type=std_logic lab=VIN}
T {M5 M6 W=10 L=1  cascode, matches VSD to the replica} -140 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -200 0 0 {name=M9 W=12.5 L=1 nf=1 mult=1}
C {lab_pin.sym} -180 -230 0 1 {name=l19 sig_type=std_logic lab=d}
C {lab_pin.sym} -220 -200 0 0 {name=l20 sig_type=std_logic lab=ncg}
C {lab_pin.sym} -180 -170 0 1 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} -180 -200 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {M9 M10 W=12.5 L=1  common gate at 10 uA, g_inj about 0.17 mS. More g_inj lifts the outer local loop at 2 mA into the mirror pole} -140 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -50 0 0 {name=M13 W=8 L=20 nf=1 mult=1}
C {lab_pin.sym} -180 -80 0 1 {name=l23 sig_type=std_logic lab=x}
C {lab_pin.sym} -220 -50 0 0 {name=l24 sig_type=std_logic lab=nsink}
C {lab_pin.sym} -180 -20 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -50 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {M13 M14 W=8 L=20  sink units, 5 uA each, large for the same reason. x sits near 0.65 V at ff, 85 C, which leaves no room for degeneration, so W/L is 0.4 for 100 mV over VDSAT there} -140 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 50 -500 0 0 {name=M2 W=10 L=20 nf=1 mult=1}
C {lab_pin.sym} 70 -470 0 1 {name=l27 sig_type=std_logic lab=sc}
C {lab_pin.sym} 30 -500 0 0 {name=l28 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 70 -530 0 1 {name=l29 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 70 -500 0 1 {name=l30 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 50 -350 0 0 {name=M6 W=10 L=1 nf=1 mult=1}
C {lab_pin.sym} 70 -320 0 1 {name=l31 sig_type=std_logic lab=d}
C {lab_pin.sym} 30 -350 0 0 {name=l32 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 70 -380 0 1 {name=l33 sig_type=std_logic lab=sc}
C {lab_pin.sym} 70 -350 0 1 {name=l34 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 50 -200 0 0 {name=M10 W=12.5 L=1 nf=1 mult=1}
C {lab_pin.sym} 70 -230 0 1 {name=l35 sig_type=std_logic lab=d}
C {lab_pin.sym} 30 -200 0 0 {name=l36 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 70 -170 0 1 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 70 -200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 50 -50 0 0 {name=M14 W=8 L=20 nf=1 mult=1}
C {lab_pin.sym} 70 -80 0 1 {name=l39 sig_type=std_logic lab=x}
C {lab_pin.sym} 30 -50 0 0 {name=l40 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 70 -20 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 70 -50 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {replica, sets psrc so the source current equals the sink} 900 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -500 0 0 {name=M17 W=10 L=20 nf=1 mult=1}
C {lab_pin.sym} 1020 -470 0 1 {name=l75 sig_type=std_logic lab=rc}
C {lab_pin.sym} 980 -500 0 0 {name=l76 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 1020 -530 0 1 {name=l77 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1020 -500 0 1 {name=l78 sig_type=std_logic lab=VIN}
T {M17..M20 one unit each, same geometry as the buffer. The replica sets both source units, so its error counts twice} 1060 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -350 0 0 {name=M18 W=10 L=1 nf=1 mult=1}
C {lab_pin.sym} 1020 -320 0 1 {name=l79 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 980 -350 0 0 {name=l80 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1020 -380 0 1 {name=l81 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1020 -350 0 1 {name=l82 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -200 0 0 {name=M19 W=12.5 L=1 nf=1 mult=1}
C {lab_pin.sym} 1020 -230 0 1 {name=l83 sig_type=std_logic lab=psrc}
C {lab_pin.sym} 980 -200 0 0 {name=l84 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 1020 -170 0 1 {name=l85 sig_type=std_logic lab=xr2}
C {lab_pin.sym} 1020 -200 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -50 0 0 {name=M20 W=8 L=20 nf=1 mult=1}
C {lab_pin.sym} 1020 -80 0 1 {name=l87 sig_type=std_logic lab=xr2}
C {lab_pin.sym} 980 -50 0 0 {name=l88 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 1020 -20 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -50 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {bias for the cascode and the common gate} 1400 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -500 0 0 {name=M21 W=0.5 L=16 nf=1 mult=1}
C {lab_pin.sym} 1520 -470 0 1 {name=l91 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1480 -500 0 0 {name=l92 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1520 -530 0 1 {name=l93 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1520 -500 0 1 {name=l94 sig_type=std_logic lab=VIN}
T {M21 W=0.5 L=16  weak diode, pcas about VIN - 2.2 V, leaves M1..M4 0.9 V} 1560 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -350 0 0 {name=M22 W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 1520 -380 0 1 {name=l95 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1480 -350 0 0 {name=l96 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 -320 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -350 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {M22 one nbias unit, 1 uA} 1560 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -500 0 0 {name=M23 W=4 L=4 nf=1 mult=1}
C {lab_pin.sym} 1920 -470 0 1 {name=l99 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 1880 -500 0 0 {name=l100 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1920 -530 0 1 {name=l101 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1920 -500 0 1 {name=l102 sig_type=std_logic lab=VIN}
T {M23 W=4 L=4  2 uA into the ncg stack} 1960 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -350 0 0 {name=M24 W=5 L=1 nf=1 mult=1}
C {lab_pin.sym} 1920 -380 0 1 {name=l103 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 1880 -350 0 0 {name=l104 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 1920 -320 0 1 {name=l105 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1920 -350 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {M24 W=5 L=1  same density as M9 M10, so xr sits at x} 1960 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -200 0 0 {name=M25 W=20 L=1 nf=1 mult=1}
C {lab_pin.sym} 1920 -230 0 1 {name=l107 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1880 -200 0 0 {name=l108 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1920 -170 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -200 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {M25 W=20 L=1  wide, keeps x near 0.77 V so M9..M12 stay saturated} 1960 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -450 0 0 {name=C1 W=22.2 L=22.2 MF=1}
C {lab_pin.sym} 2300 -480 0 1 {name=l111 sig_type=std_logic lab=ncg}
C {lab_pin.sym} 2300 -420 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {C1 C2 C3 1 pF  hold ncg and the park nodes still} 2360 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -250 0 0 {name=C2 W=22.2 L=22.2 MF=1}
C {lab_pin.sym} 2300 -280 0 1 {name=l113 sig_type=std_logic lab=xr}
C {lab_pin.sym} 2300 -220 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {sink gate line} 3100 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -500 0 0 {name=M40 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 3120 -470 0 1 {name=l115 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 3080 -500 0 0 {name=l116 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3120 -530 0 1 {name=l117 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3120 -500 0 1 {name=l118 sig_type=std_logic lab=VIN}
T {M40..M44 five pbias units, 5 uA} 3160 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 -500 0 0 {name=M41 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 3320 -470 0 1 {name=l119 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 3280 -500 0 0 {name=l120 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3320 -530 0 1 {name=l121 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3320 -500 0 1 {name=l122 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -500 0 0 {name=M42 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 3520 -470 0 1 {name=l123 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 3480 -500 0 0 {name=l124 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3520 -530 0 1 {name=l125 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3520 -500 0 1 {name=l126 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 -500 0 0 {name=M43 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 3720 -470 0 1 {name=l127 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 3680 -500 0 0 {name=l128 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3720 -530 0 1 {name=l129 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3720 -500 0 1 {name=l130 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 -500 0 0 {name=M44 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 3920 -470 0 1 {name=l131 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 3880 -500 0 0 {name=l132 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3920 -530 0 1 {name=l133 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 3920 -500 0 1 {name=l134 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 -300 0 0 {name=M45 W=8 L=20 nf=1 mult=1}
C {lab_pin.sym} 3120 -330 0 1 {name=l135 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 3080 -300 0 0 {name=l136 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 3120 -270 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 -300 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {M45 one sink unit as the diode} 3160 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -300 0 0 {name=C4 W=22.2 L=22.2 MF=1}
C {lab_pin.sym} 3500 -330 0 1 {name=l139 sig_type=std_logic lab=nsink}
C {lab_pin.sym} 3500 -270 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {C4 1 pF  quiet sink gates} 3560 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 -500 0 0 {name=M26 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 2720 -470 0 1 {name=l141 sig_type=std_logic lab=vp1}
C {lab_pin.sym} 2680 -500 0 0 {name=l142 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2720 -530 0 1 {name=l143 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2720 -500 0 1 {name=l144 sig_type=std_logic lab=VIN}
T {M26 M27 1 uA into a diode of the gain-stage density, vp1 sits at v1} 2760 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 -350 0 0 {name=M27 W=0.62 L=4 nf=1 mult=1}
C {lab_pin.sym} 2720 -380 0 1 {name=l145 sig_type=std_logic lab=vp1}
C {lab_pin.sym} 2680 -350 0 0 {name=l146 sig_type=std_logic lab=vp1}
C {lab_pin.sym} 2720 -320 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 -350 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -150 0 0 {name=C3 W=22.2 L=22.2 MF=1}
C {lab_pin.sym} 2700 -180 0 1 {name=l149 sig_type=std_logic lab=vp1}
C {lab_pin.sym} 2700 -120 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {outer Cm1, 8 pF in the 1.8 V range and 6 pF in the 2.8 V range} -400 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 300 0 0 {name=C10 W=22.2 L=22.2 MF=1}
C {lab_pin.sym} -200 270 0 1 {name=l151 sig_type=std_logic lab=x}
C {lab_pin.sym} -200 330 0 1 {name=l152 sig_type=std_logic lab=VOUT}
T {C10..C14 C25 1 pF  fixed part. The sixth plate holds the light-load kick of the 2.8 V range in the drawn core} -140 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C11 W=22.2 L=22.2 MF=1}
C {lab_pin.sym} 0 270 0 1 {name=l153 sig_type=std_logic lab=x}
C {lab_pin.sym} 0 330 0 1 {name=l154 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=C12 W=22.2 L=22.2 MF=1}
C {lab_pin.sym} 200 270 0 1 {name=l155 sig_type=std_logic lab=x}
C {lab_pin.sym} 200 330 0 1 {name=l156 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C13 W=22.2 L=22.2 MF=1}
C {lab_pin.sym} 400 270 0 1 {name=l157 sig_type=std_logic lab=x}
C {lab_pin.sym} 400 330 0 1 {name=l158 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C14 W=22.2 L=22.2 MF=1}
C {lab_pin.sym} 600 270 0 1 {name=l159 sig_type=std_logic lab=x}
C {lab_pin.sym} 600 330 0 1 {name=l160 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 450 0 0 {name=C25 W=22.2 L=22.2 MF=1}
C {lab_pin.sym} 600 420 0 1 {name=l202 sig_type=std_logic lab=x}
C {lab_pin.sym} 600 480 0 1 {name=l203 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C15 W=22.2 L=22.2 MF=1}
C {lab_pin.sym} 900 270 0 1 {name=l161 sig_type=std_logic lab=u}
C {lab_pin.sym} 900 330 0 1 {name=l162 sig_type=std_logic lab=VOUT}
T {C15 C16 1 pF  switched part, parked on xr when out} 960 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=C16 W=22.2 L=22.2 MF=1}
C {lab_pin.sym} 1100 270 0 1 {name=l163 sig_type=std_logic lab=u}
C {lab_pin.sym} 1100 330 0 1 {name=l164 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 300 0 0 {name=M30 W=4 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1620 270 0 1 {name=l167 sig_type=std_logic lab=u}
C {lab_pin.sym} 1580 300 0 0 {name=l168 sig_type=std_logic lab=range_hb}
C {lab_pin.sym} 1620 330 0 1 {name=l169 sig_type=std_logic lab=x}
C {lab_pin.sym} 1620 300 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {M30 W=4 L=0.5  in for the 1.8 V range} 1660 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 300 0 0 {name=M31 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 1920 270 0 1 {name=l171 sig_type=std_logic lab=u}
C {lab_pin.sym} 1880 300 0 0 {name=l172 sig_type=std_logic lab=range_h}
C {lab_pin.sym} 1920 330 0 1 {name=l173 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1920 300 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {M31 W=0.42 L=1  park, about 15 kohm. The parked C15 C16 carry VOUT into xr and so into ncg, which works against Cm1. This weak a switch keeps enough of that to damp the 2.8 V range at 2 mA, and less of it at 0.05 mA} 1960 280 0 0 0.25 0.25 {}
T {inner Cm2 with Rz, 4.6 pF in the 1.8 V range and 2.4 pF in the 2.8 V range} -400 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 650 0 0 {name=R1 L=22 mult=1}
C {lab_pin.sym} -200 620 0 1 {name=l175 sig_type=std_logic lab=v2}
C {lab_pin.sym} -200 680 0 1 {name=l176 sig_type=std_logic lab=z}
C {lab_pin.sym} -220 650 0 0 {name=l177 sig_type=std_logic lab=VSS}
T {R1 L=22, about 25 kohm  its zero lifts the light-load phase. With the wiring of the drawn core on v1, L=26 with Cm2 at 1.4 pF let the fast pair ring at 2 mA (damping 0.34 at ff, -20 C, 3.6 V)} -140 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 650 0 0 {name=C20 W=34.64 L=34.64 MF=1}
C {lab_pin.sym} 100 620 0 1 {name=l178 sig_type=std_logic lab=v1}
C {lab_pin.sym} 100 680 0 1 {name=l179 sig_type=std_logic lab=z}
T {C20 2.4 pF  fixed part. PSRR at 10 kHz goes as 1/Cm2, but 1.4 pF let the drawn core ring at 2 mA in the 2.8 V range (kick 0.285)} 160 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 900 0 0 {name=C23 W=23.5 L=23.5 MF=1}
C {lab_pin.sym} 100 870 0 1 {name=l180 sig_type=std_logic lab=w}
C {lab_pin.sym} 100 930 0 1 {name=l181 sig_type=std_logic lab=z}
T {C23 C24 1.1 pF  switched part, parked on vp1 through M33 when out} 160 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=C24 W=23.5 L=23.5 MF=1}
C {lab_pin.sym} 300 870 0 1 {name=l182 sig_type=std_logic lab=w}
C {lab_pin.sym} 300 930 0 1 {name=l183 sig_type=std_logic lab=z}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 900 0 0 {name=M32 W=4 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1720 870 0 1 {name=l194 sig_type=std_logic lab=w}
C {lab_pin.sym} 1680 900 0 0 {name=l195 sig_type=std_logic lab=range_hb}
C {lab_pin.sym} 1720 930 0 1 {name=l196 sig_type=std_logic lab=v1}
C {lab_pin.sym} 1720 900 0 1 {name=l197 sig_type=std_logic lab=VSS}
T {M32 W=4 L=0.5  in for the 1.8 V range} 1760 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 900 0 0 {name=M33 W=0.42 L=4 nf=1 mult=1}
C {lab_pin.sym} 2020 870 0 1 {name=l198 sig_type=std_logic lab=w}
C {lab_pin.sym} 1980 900 0 0 {name=l199 sig_type=std_logic lab=range_h}
C {lab_pin.sym} 2020 930 0 1 {name=l200 sig_type=std_logic lab=vp1}
C {lab_pin.sym} 2020 900 0 1 {name=l201 sig_type=std_logic lab=VSS}
T {M33 W=0.42 L=4  park, about 100 kohm. Parked hard on vp1, the plates loaded z and the fast pair rang at 2 mA in the 2.8 V range (damping 0.28). Through 100 kohm the same plates damp it} 2060 880 0 0 0.25 0.25 {}
