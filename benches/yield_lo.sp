* yield_lo: 1.8 V range at 2 mA, one mismatch sample

.include ../netlist/orr_dual_range_ldo.spice
.include load.inc

vvin vin0 0 pwl(0 0 5u {vdd})
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k
vrng rng0 0 0
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo
vload lctl 0 2m
xload vout 0 lctl sink_load

* The run starts from 0 V with uic, as the yield bench does: with mismatch, the operating point
* of the xhigh_po divider can fail to converge, and a start from a ramp needs none.
.control
set num_threads=1
save v(vout) v(vin)
tran 20n 40u uic
wrdata yield_lo.txt v(vout) v(vin)
.endc
.end
