* range change: 2.8 V to 1.8 V at 0.05 and 2 mA, and 1.8 V to 2.8 V at 2 mA

.include ../netlist/orr_dual_range_ldo.spice
.include load.inc
.param rsel=1 iload=50u

vvin vin0 0 {vdd}
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k

* RANGE leaves its starting value at 10 us and returns at 40 us, 1 ns edges
vrng rng0 0 pwl(0 {vddl*rsel} 10u {vddl*rsel} 10.001u {vddl*(1-rsel)} 40u {vddl*(1-rsel)} 40.001u {vddl*rsel})
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo

.include nodeset_ip.inc
vload lctl 0 {iload}
xload vout 0 lctl sink_load

* the light-load run steps down at 10 us, the full-load run up at 10 us and down at 40 us
.control
set num_threads=1
save v(vout) v(vin)
tran 20n 40u
wrdata range_change_light.txt v(vout) v(vin)
alterparam rsel=0
alterparam iload=2m
reset
tran 20n 70u
wrdata range_change_full.txt v(vout) v(vin)
.endc
.end
