* regulation: output at both ends of VIN and of the load, both ranges

.include ../../netlist/orr_dual_range_ldo.spice
.include ../load.inc
.param rsel=0

* VIN from 3.1 to 3.6 V at 20 us and back at 110 us, 10 us edges. The rows run the deck at
* vdd = 3.1, so the nodesets start from the deck's first VIN.
vvin vin0 0 pwl(0 3.1 20u 3.1 30u 3.6 110u 3.6 120u 3.1)
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k
vrng rng0 0 {vddl*rsel}
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo

.include ../nodeset_ip.inc

* 0.05 mA, up to 2 mA at 60 us with a 10 us edge
vload lctl 0 pwl(0 50u 60u 50u 70u 2m)
xload vout 0 lctl sink_load

.control
set num_threads=1
save v(vout) v(vin)
tran 50n 160u
wrdata regulation_lo.txt v(vout) v(vin)
alterparam rsel=1
reset
tran 50n 160u
wrdata regulation_hi.txt v(vout) v(vin)
.endc
.end
