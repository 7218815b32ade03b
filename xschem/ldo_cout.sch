v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
T {output capacitor} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=220 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l3 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 0 30 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {220 units of 30 x 30 um, the kit's largest
MIM cell, 1.82 pF each, 400 pF at tt.
Top plate on VOUT, bottom plate (met3) on VSS.} 150 -60 0 0 0.3 0.3 {}
T {wire load} 600 -200 0 0 0.4 0.4 {}
C {devices/capa.sym} 600 -50 0 0 {name=CwVOUT
m=1
value=2f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 600 -80 0 1 {name=lw1 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 600 -20 0 1 {name=lw2 sig_type=std_logic lab=VSS}
