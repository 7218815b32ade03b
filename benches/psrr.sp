* psrr: VIN to VOUT at 2 mA, both ranges

.include ../netlist/orr_dual_range_ldo.spice
.include load.inc
.param rsel=0

vvin vin0 0 dc {vdd} ac 1
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k
vrng rng0 0 {vddl*rsel}
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo

.include nodeset_ip.inc
vload lctl 0 2m
xload vout 0 lctl sink_load

.control
set num_threads=1
op
print v(vout) v(vin) > psrr_op_lo.txt
ac dec 20 100 10meg
wrdata psrr_lo.txt v(vout) v(vin)
alterparam rsel=1
reset
op
print v(vout) v(vin) > psrr_op_hi.txt
ac dec 20 100 10meg
wrdata psrr_hi.txt v(vout) v(vin)
.endc
.end
