* no_vddl: power-up with VDDL and RANGE held at 0, one mismatch sample

.include ../netlist/orr_dual_range_ldo.spice
.include load.inc

vvin vin0 0 pwl(0 0 10u {vdd})
rvin vin0 vin 1
vvddl vddl0 0 0
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k
vrng rng0 0 0
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo
vload lctl 0 50u
xload vout 0 lctl sink_load

* The run starts from 0 V with uic: an operating point at VIN = 0 can land on a false state
* of the xhigh_po strings with VOUT above VIN, and a nodeset on the latch would pick its state.
.control
set num_threads=1
save v(vout) v(vin) v(xdut.range_h)
tran 20n 60u uic
wrdata no_vddl.txt v(vout) v(vin) v(xdut.range_h)
.endc
.end
