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
C {iopin.sym} -900 -280 0 0 {name=p5 lab=VOUT}
C {iopin.sym} -900 -250 0 0 {name=p6 lab=v1}
C {iopin.sym} -900 -220 0 0 {name=p7 lab=v2}
C {ipin.sym} -900 -190 0 0 {name=p8 lab=hi}
C {ipin.sym} -900 -160 0 0 {name=p9 lab=lo}
T {ldo_fast: fast path from VOUT to the pass gate and v1 for 100 ns load edges} -900 -620 0 0 0.35 0.35 {}
T {gate bias of the common-gate devices} 0 -650 0 0 0.3 0.3 {}
T {MB1 MB4  half a bias unit each (L=8), to keep the rest current small} 60 -520 0 0 0.25 0.25 {}
T {MB2 MB3 W=4 L=1  two diodes of the MN1 geometry, so sn rests one VGS above VSS and MN2 stays saturated} 60 -370 0 0 0.25 0.25 {}
T {MB5 MB6 W=8 L=1  two diodes of the MP30 geometry, the same for sp} 860 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -500 0 0 {name=MB1 W=2 L=8 nf=1 mult=1}
C {lab_pin.sym} 20 -530 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -470 0 1 {name=l3 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 -500 0 1 {name=l4 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -350 0 0 {name=MB2 W=4 L=1 nf=1 mult=1}
C {lab_pin.sym} 20 -380 0 1 {name=l5 sig_type=std_logic lab=gn}
C {lab_pin.sym} -20 -350 0 0 {name=l6 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 -320 0 1 {name=l7 sig_type=std_logic lab=gm}
C {lab_pin.sym} 20 -350 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -200 0 0 {name=MB3 W=4 L=1 nf=1 mult=1}
C {lab_pin.sym} 20 -230 0 1 {name=l9 sig_type=std_logic lab=gm}
C {lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=gm}
C {lab_pin.sym} 20 -170 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -200 0 0 {name=MB4 W=1 L=8 nf=1 mult=1}
C {lab_pin.sym} 820 -230 0 1 {name=l13 sig_type=std_logic lab=gp}
C {lab_pin.sym} 780 -200 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 -170 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -500 0 0 {name=MB5 W=8 L=1 nf=1 mult=1}
C {lab_pin.sym} 820 -530 0 1 {name=l17 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 780 -500 0 0 {name=l18 sig_type=std_logic lab=pm}
C {lab_pin.sym} 820 -470 0 1 {name=l19 sig_type=std_logic lab=pm}
C {lab_pin.sym} 820 -500 0 1 {name=l20 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -350 0 0 {name=MB6 W=8 L=1 nf=1 mult=1}
C {lab_pin.sym} 820 -380 0 1 {name=l21 sig_type=std_logic lab=pm}
C {lab_pin.sym} 780 -350 0 0 {name=l22 sig_type=std_logic lab=gp}
C {lab_pin.sym} 820 -320 0 1 {name=l23 sig_type=std_logic lab=gp}
C {lab_pin.sym} 820 -350 0 1 {name=l24 sig_type=std_logic lab=VIN}
T {fall detector: pulls v2 down and pushes v1 up when VOUT falls fast, off at rest} 0 -50 0 0 0.3 0.3 {}
T {C1 2 pF  VOUT into sn, bottom plate on VOUT. The dead zone is 0.25 uA, a fall of 0.125 V/us} 40 160 0 0 0.25 0.25 {}
T {MN1 W=4 L=1  common gate at 0.5 uA, in weak inversion, so its current follows a fast drop at sn exponentially} 360 80 0 0 0.25 0.25 {}
T {MN2 W=1 L=8  half an nbias unit, all of the current of MN1 at rest} 360 280 0 0 0.25 0.25 {}
T {MP1 MP2 MP3 W=4 L=2  1:2 mirror of equal units. The dead zone is a current ratio, so they match in geometry and L=2 keeps the drain voltage out of it} 700 0 0 0 0.25 0.25 {}
T {MN3 MN4 MN5 W=1 L=8  three half units hold tn low until MN1 carries 0.75 uA. Separate W=1 units, since a wider device does not match the unit at ss, -20 C. Half units rather than whole ones save 3 uA of rest current in the two detectors} 700 400 0 0 0.25 0.25 {}
T {MN20 W=0.42 L=1  weak diode, so tn swings high on a few uA and its gate load stays small} 1760 260 0 0 0.25 0.25 {}
T {MN21 W=1.5 L=0.5  direct pull on v2, tens of uA. Four times wider pulled v2 past its level and the output rang between the two detectors} 2160 260 0 0 0.25 0.25 {}
T {MN22  holds tn low while the window sinks (hi), so a downward range change is not braked into a relaxation oscillation} 1760 560 0 0 0.25 0.25 {}
T {MN23 MP20 MP22  the excess again, 1:4 into v1. Through Rz it steps v2 by the push times 33 kohm, and Cm2 keeps the new level after the edge} 2160 460 0 0 0.25 0.25 {}
T {MP21 W=24 L=4  twelve pbias units cap the push at about 12 uA, about 0.4 V on v1} 2560 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1 W=31.5 L=31.5 MF=1}
C {lab_pin.sym} 0 70 0 1 {name=l25 sig_type=std_logic lab=sn}
C {lab_pin.sym} 0 130 0 1 {name=l26 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=MN1 W=4 L=1 nf=1 mult=1}
C {lab_pin.sym} 320 70 0 1 {name=l27 sig_type=std_logic lab=dn}
C {lab_pin.sym} 280 100 0 0 {name=l28 sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 130 0 1 {name=l29 sig_type=std_logic lab=sn}
C {lab_pin.sym} 320 100 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MN2 W=1 L=8 nf=1 mult=1}
C {lab_pin.sym} 320 270 0 1 {name=l31 sig_type=std_logic lab=sn}
C {lab_pin.sym} 280 300 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 330 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 100 0 0 {name=MP1 W=4 L=2 nf=1 mult=1}
C {lab_pin.sym} 720 70 0 1 {name=l35 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 680 100 0 0 {name=l36 sig_type=std_logic lab=dn}
C {lab_pin.sym} 720 130 0 1 {name=l37 sig_type=std_logic lab=dn}
C {lab_pin.sym} 720 100 0 1 {name=l38 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 100 0 0 {name=MP2 W=4 L=2 nf=1 mult=1}
C {lab_pin.sym} 920 70 0 1 {name=l39 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 880 100 0 0 {name=l40 sig_type=std_logic lab=dn}
C {lab_pin.sym} 920 130 0 1 {name=l41 sig_type=std_logic lab=tn}
C {lab_pin.sym} 920 100 0 1 {name=l42 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 100 0 0 {name=MP3 W=4 L=2 nf=1 mult=1}
C {lab_pin.sym} 1120 70 0 1 {name=l43 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1080 100 0 0 {name=l44 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1120 130 0 1 {name=l45 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1120 100 0 1 {name=l46 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 300 0 0 {name=MN3 W=1 L=8 nf=1 mult=1}
C {lab_pin.sym} 720 270 0 1 {name=l47 sig_type=std_logic lab=tn}
C {lab_pin.sym} 680 300 0 0 {name=l48 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 720 330 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 300 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 300 0 0 {name=MN4 W=1 L=8 nf=1 mult=1}
C {lab_pin.sym} 920 270 0 1 {name=l51 sig_type=std_logic lab=tn}
C {lab_pin.sym} 880 300 0 0 {name=l52 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 330 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 300 0 0 {name=MN5 W=1 L=8 nf=1 mult=1}
C {lab_pin.sym} 1120 270 0 1 {name=l55 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1080 300 0 0 {name=l56 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1120 330 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 300 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 300 0 0 {name=MN20 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 1720 270 0 1 {name=l59 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1680 300 0 0 {name=l60 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1720 330 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 300 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 300 0 0 {name=MN21 W=1.5 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 2120 270 0 1 {name=l63 sig_type=std_logic lab=v2}
C {lab_pin.sym} 2080 300 0 0 {name=l64 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2120 330 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 300 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 500 0 0 {name=MN22 W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1720 470 0 1 {name=l67 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1680 500 0 0 {name=l68 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1720 530 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 500 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 500 0 0 {name=MN23 W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 2120 470 0 1 {name=l71 sig_type=std_logic lab=un}
C {lab_pin.sym} 2080 500 0 0 {name=l72 sig_type=std_logic lab=tn}
C {lab_pin.sym} 2120 530 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 500 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 100 0 0 {name=MP20 W=2 L=1 nf=1 mult=1}
C {lab_pin.sym} 2120 70 0 1 {name=l75 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2080 100 0 0 {name=l76 sig_type=std_logic lab=un}
C {lab_pin.sym} 2120 130 0 1 {name=l77 sig_type=std_logic lab=un}
C {lab_pin.sym} 2120 100 0 1 {name=l78 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -100 0 0 {name=MP21 W=24 L=4 nf=1 mult=1}
C {lab_pin.sym} 2520 -130 0 1 {name=l79 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2480 -100 0 0 {name=l80 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2520 -70 0 1 {name=l81 sig_type=std_logic lab=lim}
C {lab_pin.sym} 2520 -100 0 1 {name=l82 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 100 0 0 {name=MP22 W=8 L=1 nf=1 mult=1}
C {lab_pin.sym} 2520 70 0 1 {name=l83 sig_type=std_logic lab=lim}
C {lab_pin.sym} 2480 100 0 0 {name=l84 sig_type=std_logic lab=un}
C {lab_pin.sym} 2520 130 0 1 {name=l85 sig_type=std_logic lab=v1}
C {lab_pin.sym} 2520 100 0 1 {name=l86 sig_type=std_logic lab=VIN}
T {rise detector: pulls v2 up and v1 down when VOUT rises fast, off at rest} 0 750 0 0 0.3 0.3 {}
T {C2 2 pF  as C1} 40 960 0 0 0.25 0.25 {}
T {MP30 W=8 L=1  common gate at 0.5 uA from MP31 (W=2 L=8), half a pbias unit} 360 880 0 0 0.25 0.25 {}
T {MN30 MN31 MN32 W=2 L=2  1:2 mirror of equal units} 700 1200 0 0 0.25 0.25 {}
T {MP32 MP33 MP34 W=2 L=8  three half units hold tp at VIN until MP30 carries 0.75 uA} 700 800 0 0 0.25 0.25 {}
T {MP40 W=1 L=1  weak diode, as MN20} 1760 860 0 0 0.25 0.25 {}
T {MP41 W=8 L=0.5  direct pull on v2 toward VIN} 2160 860 0 0 0.25 0.25 {}
T {MN40  takes the current of MP30 while the window pushes (lo), so power-up and an upward range change are not braked} 1360 1380 0 0 0.25 0.25 {}
T {MP42 MN41 MN42  the excess, 1:4 out of v1} 2160 1060 0 0 0.25 0.25 {}
T {MN43 W=10 L=4  ten nbias units cap the pull at about 10 uA, under the 13 uA load of ldo_gain. A larger pull on v1 drags v2 down through Cm2} 2560 1560 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C2 W=31.5 L=31.5 MF=1}
C {lab_pin.sym} 0 870 0 1 {name=l87 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 930 0 1 {name=l88 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 900 0 0 {name=MP30 W=8 L=1 nf=1 mult=1}
C {lab_pin.sym} 320 870 0 1 {name=l89 sig_type=std_logic lab=sp}
C {lab_pin.sym} 280 900 0 0 {name=l90 sig_type=std_logic lab=gp}
C {lab_pin.sym} 320 930 0 1 {name=l91 sig_type=std_logic lab=dp}
C {lab_pin.sym} 320 900 0 1 {name=l92 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 700 0 0 {name=MP31 W=2 L=8 nf=1 mult=1}
C {lab_pin.sym} 320 670 0 1 {name=l93 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 700 0 0 {name=l94 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 730 0 1 {name=l95 sig_type=std_logic lab=sp}
C {lab_pin.sym} 320 700 0 1 {name=l96 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 1100 0 0 {name=MN30 W=2 L=2 nf=1 mult=1}
C {lab_pin.sym} 720 1070 0 1 {name=l97 sig_type=std_logic lab=dp}
C {lab_pin.sym} 680 1100 0 0 {name=l98 sig_type=std_logic lab=dp}
C {lab_pin.sym} 720 1130 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1100 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1100 0 0 {name=MN31 W=2 L=2 nf=1 mult=1}
C {lab_pin.sym} 920 1070 0 1 {name=l101 sig_type=std_logic lab=tp}
C {lab_pin.sym} 880 1100 0 0 {name=l102 sig_type=std_logic lab=dp}
C {lab_pin.sym} 920 1130 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1100 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1100 0 0 {name=MN32 W=2 L=2 nf=1 mult=1}
C {lab_pin.sym} 1120 1070 0 1 {name=l105 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1080 1100 0 0 {name=l106 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1120 1130 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1100 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 900 0 0 {name=MP32 W=2 L=8 nf=1 mult=1}
C {lab_pin.sym} 720 870 0 1 {name=l109 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 680 900 0 0 {name=l110 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 720 930 0 1 {name=l111 sig_type=std_logic lab=tp}
C {lab_pin.sym} 720 900 0 1 {name=l112 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 900 0 0 {name=MP33 W=2 L=8 nf=1 mult=1}
C {lab_pin.sym} 920 870 0 1 {name=l113 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 880 900 0 0 {name=l114 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 930 0 1 {name=l115 sig_type=std_logic lab=tp}
C {lab_pin.sym} 920 900 0 1 {name=l116 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 900 0 0 {name=MP34 W=2 L=8 nf=1 mult=1}
C {lab_pin.sym} 1120 870 0 1 {name=l117 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1080 900 0 0 {name=l118 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1120 930 0 1 {name=l119 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1120 900 0 1 {name=l120 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 900 0 0 {name=MP40 W=1 L=1 nf=1 mult=1}
C {lab_pin.sym} 1720 870 0 1 {name=l121 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1680 900 0 0 {name=l122 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1720 930 0 1 {name=l123 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1720 900 0 1 {name=l124 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 900 0 0 {name=MP41 W=8 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 2120 870 0 1 {name=l125 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2080 900 0 0 {name=l126 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2120 930 0 1 {name=l127 sig_type=std_logic lab=v2}
C {lab_pin.sym} 2120 900 0 1 {name=l128 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1300 0 0 {name=MN40 W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1320 1270 0 1 {name=l129 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1280 1300 0 0 {name=l130 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1320 1330 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1300 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1100 0 0 {name=MP42 W=1 L=1 nf=1 mult=1}
C {lab_pin.sym} 2120 1070 0 1 {name=l133 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 2080 1100 0 0 {name=l134 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2120 1130 0 1 {name=l135 sig_type=std_logic lab=uq}
C {lab_pin.sym} 2120 1100 0 1 {name=l136 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1300 0 0 {name=MN41 W=1 L=1 nf=1 mult=1}
C {lab_pin.sym} 2120 1270 0 1 {name=l137 sig_type=std_logic lab=uq}
C {lab_pin.sym} 2080 1300 0 0 {name=l138 sig_type=std_logic lab=uq}
C {lab_pin.sym} 2120 1330 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1300 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 1300 0 0 {name=MN42 W=4 L=1 nf=1 mult=1}
C {lab_pin.sym} 2520 1270 0 1 {name=l141 sig_type=std_logic lab=v1}
C {lab_pin.sym} 2480 1300 0 0 {name=l142 sig_type=std_logic lab=uq}
C {lab_pin.sym} 2520 1330 0 1 {name=l143 sig_type=std_logic lab=liq}
C {lab_pin.sym} 2520 1300 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 1500 0 0 {name=MN43 W=10 L=4 nf=1 mult=1}
C {lab_pin.sym} 2520 1470 0 1 {name=l145 sig_type=std_logic lab=liq}
C {lab_pin.sym} 2480 1500 0 0 {name=l146 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2520 1530 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 1500 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -350 0 0 {name=C3 W=31.5 L=31.5 MF=1}
C {lab_pin.sym} 1200 -380 0 1 {name=l149 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1200 -320 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {C3 2 pF  holds gp to VSS. MB5 MB6 tie it to VIN, so a fast dip of VIN looked like a rise of VOUT to MP30, and a 100 mV dip in 50 ns pulled the 2.8 V output down by 82 mV at 2 mA} 1260 -370 0 0 0.25 0.25 {}
