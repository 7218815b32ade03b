* range step: 1.8 V to 2.8 V at 0.05 mA

.include ../netlist/orr_dual_range_ldo.spice
.include load.inc
.param rsel=0

vvin vin0 0 {vdd}
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k
vrng rng0 0 pwl(0 0 10u 0 10.001u {vddl})
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo

.include nodeset_ip.inc
vload lctl 0 50u
xload vout 0 lctl sink_load

.control
set num_threads=1
save v(vout) v(vin)
tran 20n 40u
wrdata range_step.txt v(vout) v(vin)
.endc
.end
