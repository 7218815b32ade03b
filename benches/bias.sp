* bias: unit currents of ldo_bias into one PMOS and one NMOS unit

vvin vin0 0 {vdd}
rvin vin0 vin 1
vref vref0 0 1.2
rref vref0 vref 1k

xbias vin 0 vref pbias nbias v1 v2 ready ldo_bias

* one unit of each kind at VSD and VDS of 1 V
xpu dp pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vpu dp 0 {vdd-1}
xnu dn nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vnu vnu0 0 1
rnu vnu0 dn 1

* v1 and v2 loaded as in the IP, released by the hold
cv1 v1 0 0.3p
rv1 v1 0 10meg
cv2 v2 vin 0.3p
rv2 v2 vin 10meg

.control
set num_threads=1
tran 20n 30u
wrdata bias.txt i(vpu) i(vnu)
.endc
.end
