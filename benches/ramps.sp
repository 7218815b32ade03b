* ramps: power-up on one VIN ramp, both ranges, at one load

.include ../netlist/orr_dual_range_ldo.spice
.include load.inc
.param rsel=0
.csparam ramp_end={ramp}

vvin vin0 0 pwl(0 0 {ramp} {vdd})
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k
vrng rng0 0 {vddl*rsel}
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo
vload lctl 0 {iload}
xload vout 0 lctl sink_load

* The run starts from 0 V with uic: an operating point at VIN = 0 can land on a false state
* of the xhigh_po strings with VOUT above VIN.
* Each run goes on for 60 us after the ramp, so every settling time is read against the same tail.
.control
set num_threads=1
let stop = ramp_end + 60u
set stop = "$&stop"
save v(vout) v(vin) v(vin0) v(xdut.ready)
tran 20n $stop uic
wrdata ramps_lo.txt v(vout) v(vin) v(vin0) v(xdut.ready)
alterparam rsel=1
reset
tran 20n $stop uic
wrdata ramps_hi.txt v(vout) v(vin) v(vin0) v(xdut.ready)
.endc
.end
