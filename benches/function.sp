* function: power-up, load steps in both ranges and a range change, whole regulator

.include ../netlist/orr_dual_range_ldo.spice
.include load.inc

* supplies and reference
vvin vin0 0 pwl(0 0 10u {vdd})
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k

* range 0 until 140 us, then 1
vrng rng0 0 pwl(0 0 140u 0 140.001u {vddl})
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo

* load steps with 10 us edges in each range
vload lctl 0 pwl(0 50u 60u 50u 70u 2m 100u 2m 110u 50u 200u 50u 210u 2m 240u 2m 250u 50u)
xload vout 0 lctl sink_load

* The run starts from 0 V with uic: an operating point at VIN = 0 can land on a false state
* of the xhigh_po strings with VOUT above VIN.
.control
set num_threads=1
save v(vout) v(vin) v(lctl) v(rng)
tran 20n 290u uic
wrdata function.txt v(vout) v(vin) v(lctl) v(rng)
.endc
.end
