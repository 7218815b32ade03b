* iq: supply current with no load, both ranges

.include ../netlist/orr_dual_range_ldo.spice
.param rsel=0

vvin vin0 0 {vdd}
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k
vrng rng0 0 {vddl*rsel}
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo

.include nodeset_ip.inc

.control
set num_threads=1
save v(vout) v(vin) i(vvin) i(vvddl)
tran 20n 30u
wrdata iq_lo.txt v(vout) v(vin) i(vvin) i(vvddl)
alterparam rsel=1
reset
tran 20n 30u
wrdata iq_hi.txt v(vout) v(vin) i(vvin) i(vvddl)
.endc
.end
