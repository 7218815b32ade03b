* fast edge: 0.05 to 2 mA and back with 100 ns edges, both ranges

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

* up at 5 us, down at 15 us
vload lctl 0 pwl(0 50u 5u 50u 5.1u 2m 15u 2m 15.1u 50u)
xload vout 0 lctl sink_load

* The 2 ns step keeps 50 points on each edge and resolves a fast path that acts within tens of ns.
.control
set num_threads=1
save v(vout) v(vin)
tran 2n 25u
wrdata fast_edge_lo.txt v(vout) v(vin)
alterparam rsel=1
reset
tran 2n 25u
wrdata fast_edge_hi.txt v(vout) v(vin)
.endc
.end
