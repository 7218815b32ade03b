* dc: output against load, both ranges, from a slow load ramp

.include ../netlist/orr_dual_range_ldo.spice
.include load.inc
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

* A .dc sweep can jump to the xhigh_po divider's false solution between points; a 200 us ramp
* follows the real one, and its 10 A/s slope adds about 2 mV at most.
vload lctl 0 pwl(0 50u 20u 50u 220u 2m)
xload vout 0 lctl sink_load

.control
set num_threads=1
save v(vout) v(vin)
tran 50n 220u
wrdata dc_lo.txt v(vout) v(vin)
alterparam rsel=1
reset
tran 50n 220u
wrdata dc_hi.txt v(vout) v(vin)
.endc
.end
