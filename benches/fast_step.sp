* fast step: 0.05 to 2 mA and back with 1 us edges, both ranges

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

* up at 20 us, down at 60 us
vload lctl 0 pwl(0 50u 20u 50u 21u 2m 60u 2m 61u 50u)
xload vout 0 lctl sink_load

.control
set num_threads=1
save v(vout) v(vin)
tran 20n 100u
wrdata fast_step_lo.txt v(vout) v(vin)
alterparam rsel=1
reset
tran 20n 100u
wrdata fast_step_hi.txt v(vout) v(vin)
.endc
.end
