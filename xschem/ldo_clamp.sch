v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -900 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -900 -340 0 0 {name=p3 lab=pbias}
C {ipin.sym} -900 -310 0 0 {name=p4 lab=nbias}
C {ipin.sym} -900 -280 0 0 {name=p5 lab=vref}
C {ipin.sym} -900 -250 0 0 {name=p6 lab=fb}
C {iopin.sym} -900 -220 0 0 {name=p7 lab=v1}
C {iopin.sym} -900 -190 0 0 {name=p8 lab=VOUT}
C {ipin.sym} -900 -160 0 0 {name=p9 lab=d}
C {ipin.sym} -900 -130 0 0 {name=p10 lab=ready}
C {opin.sym} -900 -100 0 0 {name=p11 lab=hi}
C {opin.sym} -900 -70 0 0 {name=p12 lab=lo}
T {hi and lo go out to ldo_fast, which stands aside while the window sinks or pushes} -900 -40 0 0 0.25 0.25 {}
T {ldo_clamp: output window, sinks VOUT when high and pushes v1 when low} -900 -620 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=M1 W=4 L=4 nf=1 mult=1}
C {lab_pin.sym} 20 -370 0 1 {name=l1 sig_type=std_logic lab=ctail}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -430 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VIN}
T {M1 W=4 L=4  about 2 uA tail} 60 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -200 0 0 {name=M2 W=8 L=1 nf=1 mult=1}
C {lab_pin.sym} -180 -170 0 1 {name=l5 sig_type=std_logic lab=hi}
C {lab_pin.sym} -220 -200 0 0 {name=l6 sig_type=std_logic lab=vref}
C {lab_pin.sym} -180 -230 0 1 {name=l7 sig_type=std_logic lab=ctail}
C {lab_pin.sym} -180 -200 0 1 {name=l8 sig_type=std_logic lab=VIN}
T {M2 M3 W=8 L=1  weak inversion, so the window is set by the current split} -140 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=M3 W=8 L=1 nf=1 mult=1}
C {lab_pin.sym} 220 -170 0 1 {name=l9 sig_type=std_logic lab=lo}
C {lab_pin.sym} 180 -200 0 0 {name=l10 sig_type=std_logic lab=fb}
C {lab_pin.sym} 220 -230 0 1 {name=l11 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 220 -200 0 1 {name=l12 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 100 0 0 {name=M4 W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} -380 70 0 1 {name=l13 sig_type=std_logic lab=hi}
C {lab_pin.sym} -420 100 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -380 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {M4 M5 more than half the tail, so the sink stays off until fb is about 40 mV above VREF} -340 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -600 100 0 0 {name=M5 W=0.42 L=10 nf=1 mult=1}
C {lab_pin.sym} -580 70 0 1 {name=l17 sig_type=std_logic lab=hi}
C {lab_pin.sym} -620 100 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -580 130 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 100 0 0 {name=M6 W=0.42 L=4 nf=1 mult=1}
C {lab_pin.sym} -180 70 0 1 {name=l21 sig_type=std_logic lab=hi}
C {lab_pin.sym} -220 100 0 0 {name=l22 sig_type=std_logic lab=hi}
C {lab_pin.sym} -180 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {M6 small diode, off until M2 carries more than M4 M5} -140 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 350 0 0 {name=M7 W=42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} -180 320 0 1 {name=l25 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -220 350 0 0 {name=l26 sig_type=std_logic lab=hi}
C {lab_pin.sym} -180 380 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 350 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {M7 W=42 L=0.5  output sink, about 800 times M6. Pulls VOUT down where the pass device can only turn off} -140 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 350 0 0 {name=M8 W=1.26 L=2 nf=1 mult=1}
C {lab_pin.sym} -480 320 0 1 {name=l29 sig_type=std_logic lab=v1}
C {lab_pin.sym} -520 350 0 0 {name=l30 sig_type=std_logic lab=hi}
C {lab_pin.sym} -480 380 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -480 350 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {M8  pulls v1 down with it, so the main loop does not fight the sink} -440 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=M9 W=1 L=4 nf=1 mult=1}
C {lab_pin.sym} 420 70 0 1 {name=l33 sig_type=std_logic lab=lo}
C {lab_pin.sym} 380 100 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 130 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {M9 M10 M11 the same on the low side, with a smaller surplus. The push starts about 50 mV below VREF at light load and further at 2 mA, where M16 holds it off} 460 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=M10 W=0.42 L=20 nf=1 mult=1}
C {lab_pin.sym} 620 70 0 1 {name=l37 sig_type=std_logic lab=lo}
C {lab_pin.sym} 580 100 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 130 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 820 70 0 1 {name=l41 sig_type=std_logic lab=lo}
C {lab_pin.sym} 780 100 0 0 {name=l42 sig_type=std_logic lab=lo}
C {lab_pin.sym} 820 130 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=M12 W=1.26 L=1 nf=1 mult=1}
C {lab_pin.sym} 1020 70 0 1 {name=l45 sig_type=std_logic lab=pu}
C {lab_pin.sym} 980 100 0 0 {name=l46 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1020 130 0 1 {name=l47 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 100 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {M11 M12 L=1  short, so lo carries little gate charge. M12 W=1.26 is three times M11, so pu falls fast once the low side turns on. M13 turns it up to VIN} 1060 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=M20 W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1020 270 0 1 {name=l300 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 300 0 0 {name=l301 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1020 330 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l303 sig_type=std_logic lab=VSS}
T {M20 W=2 L=0.5  no push until fb is above an NMOS threshold. A start-up from 0 V is no fast load step, and a free push there overshoots. On VOUT the gate lets go too early in the 2.8 V range} 1060 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=M13 W=0.5 L=2 nf=1 mult=1}
C {lab_pin.sym} 1020 -170 0 1 {name=l49 sig_type=std_logic lab=pu}
C {lab_pin.sym} 980 -200 0 0 {name=l50 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1020 -230 0 1 {name=l51 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1020 -200 0 1 {name=l52 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -400 0 0 {name=M14 W=12 L=4 nf=1 mult=1}
C {lab_pin.sym} 1320 -370 0 1 {name=l53 sig_type=std_logic lab=push}
C {lab_pin.sym} 1280 -400 0 0 {name=l54 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1320 -430 0 1 {name=l55 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1320 -400 0 1 {name=l56 sig_type=std_logic lab=VIN}
T {M14 W=12 L=4  limits the push to 3 to 6 uA. A stronger push overshoots 3.0 V on the upward range change} 1360 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -200 0 0 {name=M15 W=10 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1320 -170 0 1 {name=l57 sig_type=std_logic lab=v1}
C {lab_pin.sym} 1280 -200 0 0 {name=l58 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1320 -230 0 1 {name=l59 sig_type=std_logic lab=push}
C {lab_pin.sym} 1320 -200 0 1 {name=l60 sig_type=std_logic lab=VIN}
T {M15  pushes current into v1 when VOUT falls fast, since the mirror alone can only add its own bias} 1360 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 100 0 0 {name=M16 W=0.42 L=8 nf=1 mult=1}
C {lab_pin.sym} 1720 70 0 1 {name=l900 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 1680 100 0 0 {name=l901 sig_type=std_logic lab=d}
C {lab_pin.sym} 1720 130 0 1 {name=l902 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 100 0 1 {name=l903 sig_type=std_logic lab=VSS}
T {M16 M17 M18 about a tenth of the mirror current, held off pu. No push while VOUT rises fast (d high) or the push drives the pass fully on and VOUT overshoots after power-up} 1760 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -200 0 0 {name=M17 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 1720 -170 0 1 {name=l904 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 1680 -200 0 0 {name=l905 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 1720 -230 0 1 {name=l906 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1720 -200 0 1 {name=l907 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -200 0 0 {name=M18 W=2 L=4 nf=1 mult=1}
C {lab_pin.sym} 1920 -170 0 1 {name=l908 sig_type=std_logic lab=pu}
C {lab_pin.sym} 1880 -200 0 0 {name=l909 sig_type=std_logic lab=quiet}
C {lab_pin.sym} 1920 -230 0 1 {name=l910 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1920 -200 0 1 {name=l911 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -200 0 0 {name=M19 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 2120 -170 0 1 {name=l912 sig_type=std_logic lab=pu}
C {lab_pin.sym} 2080 -200 0 0 {name=l913 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2120 -230 0 1 {name=l914 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2120 -200 0 1 {name=l915 sig_type=std_logic lab=VIN}
T {M19  no push during the VIN-ready hold} 2160 -220 0 0 0.25 0.25 {}
