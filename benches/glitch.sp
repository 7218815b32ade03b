* glitch: short RANGE pulses in the 1.8 V range at 0.05 mA

.include ../netlist/orr_dual_range_ldo.spice
.include load.inc
.param rsel=0

vvin vin0 0 {vdd}
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k

* 50 ns, 100 ns, 300 ns and 1 us pulses, 20 us apart, 1 ns edges
vrng rng0 0 pwl(0 0 10u 0 10.001u {vddl} 10.051u {vddl} 10.052u 0
+ 30u 0 30.001u {vddl} 30.101u {vddl} 30.102u 0
+ 50u 0 50.001u {vddl} 50.301u {vddl} 50.302u 0
+ 70u 0 70.001u {vddl} 71.001u {vddl} 71.002u 0)
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo

.include nodeset_ip.inc
vload lctl 0 50u
xload vout 0 lctl sink_load

.control
set num_threads=1
save v(vout) v(vin)
tran 20n 90u
wrdata glitch.txt v(vout) v(vin)
.endc
.end
