* supply edge: VIN dips 100 mV in 50 ns and comes back, then rises 100 mV and comes back, at 2 mA

.include ../netlist/orr_dual_range_ldo.spice
.include load.inc
.param rsel=0

* down at 10 us, back at 15 us, up at 20 us, back at 25 us
vvin vin0 0 pwl(0 {vdd} 10u {vdd} 10.05u {vdd-0.1} 15u {vdd-0.1} 15.05u {vdd}
+ 20u {vdd} 20.05u {vdd+0.1} 25u {vdd+0.1} 25.05u {vdd})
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
save v(vout) v(vin)
tran 2n 30u
wrdata supply_edge_lo.txt v(vout) v(vin)
alterparam rsel=1
reset
tran 2n 30u
wrdata supply_edge_hi.txt v(vout) v(vin)
.endc
.end
