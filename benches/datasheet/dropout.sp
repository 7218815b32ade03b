* dropout: 2.8 V range at 2 mA, VIN falling slowly from 3.1 V

.include ../../netlist/orr_dual_range_ldo.spice
.include ../load.inc
.param rsel=1

* VIN falls at 1 V/ms from 3.1 V to 2.75 V, which stays above the falling trip of the VIN-ready
* comparator (2.71 V). The rows run the deck at vdd = 3.1, so the nodesets start from its first VIN.
vvin vin0 0 pwl(0 3.1 10u 3.1 360u 2.75)
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k
vrng rng0 0 {vddl}
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo

.include ../nodeset_ip.inc
vload lctl 0 2m
xload vout 0 lctl sink_load

.control
set num_threads=1
save v(vout) v(vin)
tran 50n 360u
wrdata dropout.txt v(vout) v(vin)
.endc
.end
