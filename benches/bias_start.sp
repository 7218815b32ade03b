* bias start: the whole regulator from an all-zero state, VIN up in 1 us, no nodesets

.include ../netlist/orr_dual_range_ldo.spice
.include load.inc
.param rsel=0

vvin vin0 0 pwl(0 0 1u 0 2u {vdd})
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k
vrng rng0 0 {vddl*rsel}
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo
vload lctl 0 50u
xload vout 0 lctl sink_load

* one unit of each kind on the IP's own bias lines, at VSD and VDS of 1 V
xpu dp xdut.pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vpu vin dp 1
xnu dn xdut.nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
vnu vnu0 0 1
rnu vnu0 dn 1

* uic starts every node at 0 V, the beta multiplier's zero-current state.
.control
set num_threads=1
save v(vout) v(vin) i(vpu) i(vnu)
tran 20n 40u uic
wrdata bias_start_lo.txt v(vout) v(vin) i(vpu) i(vnu)
alterparam rsel=1
reset
tran 20n 40u uic
wrdata bias_start_hi.txt v(vout) v(vin) i(vpu) i(vnu)
.endc
.end
