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

vload lctl 0 2m
xload vout 0 lctl sink_load

* ac works out its own operating point again from the last solution, and at ss with low passives,
* -20 C, it landed in the false state of the xhigh_po divider just after op had found the real one.
* Both analyses take the operating point from a transient op instead, which starts every node at 0 V
* with the sources at their values and runs to 100 us, so ac starts where op has been checked.
.control
set num_threads=1
optran 0 0 0 50n 100u 0
op
print v(vout) v(vin) > psrr_op_lo.txt
ac dec 20 100 10meg
wrdata psrr_lo.txt v(vout) v(vin)
alterparam rsel=1
reset
optran 0 0 0 50n 100u 0
op
print v(vout) v(vin) > psrr_op_hi.txt
ac dec 20 100 10meg
wrdata psrr_hi.txt v(vout) v(vin)
.endc
.end
