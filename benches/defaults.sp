* defaults: the range the IP takes without VDDL or with RANGE open

.include ../netlist/orr_dual_range_ldo.spice

vvin vin0 0 pwl(0 0 10u {vdd})
rvin vin0 vin 1
vref vref0 0 1.2
rref vref0 vref 1k
iload vout 0 50u

* case 1: VDDL held at 0 with RANGE at 0
* case 2: VDDL up, RANGE at 1, then both fall in 1 us at 60 us, as from a gate on VDDL
* case 3: VDDL up, RANGE left open (only the leakage path of a pad)
.param case=1
vvddl vddl0 0 pwl(0 {(case>1)*vddl} 60u {(case>1)*vddl} 61u {(case!=2)*vddl})
rvddl vddl0 vddl 10
vrng rng0 0 pwl(0 0 1u {(case==2)*vddl} 60u {(case==2)*vddl} 61u 0)
rrng rng0 rng {(case==3) ? 1e9 : 1k}

xdut vin vddl 0 vref rng vout orr_dual_range_ldo

.control
set num_threads=1
tran 20n 140u
wrdata defaults_1.txt v(vout)
alterparam case=2
reset
tran 20n 140u
wrdata defaults_2.txt v(vout)
alterparam case=3
reset
tran 20n 140u
wrdata defaults_3.txt v(vout)
.endc
.end
