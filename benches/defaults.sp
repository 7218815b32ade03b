* defaults: the range the IP takes without VDDL or with RANGE open

.include ../netlist/orr_dual_range_ldo.spice
.include load.inc

vvin vin0 0 pwl(0 0 10u {vdd})
rvin vin0 vin 1
vref vref0 0 1.2
rref vref0 vref 1k
vload lctl 0 50u
xload vout 0 lctl sink_load

* case 1: VDDL held at 0 with RANGE at 0
* case 2: VDDL up, RANGE at 1, then both fall in 1 us at 60 us, as from a gate on VDDL
* case 3: VDDL up, RANGE left open (only the leakage path of a pad)
.param case=1
vvddl vddl0 0 pwl(0 {(case>1)*vddl} 60u {(case>1)*vddl} 61u {(case!=2)*vddl})
rvddl vddl0 vddl 10
vrng rng0 0 pwl(0 0 1u {(case==2)*vddl} 60u {(case==2)*vddl} 61u 0)
rrng rng0 rng {(case==3) ? 1e9 : 1k}

xdut vin vddl 0 vref rng vout orr_dual_range_ldo

* The run starts from 0 V with uic: an operating point at VIN = 0 can land on a false state
* of the xhigh_po strings with VOUT above VIN.
.control
set num_threads=1
save v(vout) v(vin)
tran 20n 140u uic
wrdata defaults_1.txt v(vout) v(vin)
alterparam case=2
reset
tran 20n 140u uic
wrdata defaults_2.txt v(vout) v(vin)
alterparam case=3
reset
tran 20n 140u uic
wrdata defaults_3.txt v(vout) v(vin)
.endc
.end
