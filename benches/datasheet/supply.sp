* supply: current drawn from VIN and VDDL at loads from 0 to 2 mA, both ranges

.include ../../netlist/orr_dual_range_ldo.spice
.include ../load.inc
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

.include ../nodeset_ip.inc

* 0, 0.05, 0.5, 1 and 2 mA for 25 us each, 5 us edges, through an ammeter
vload lctl 0 pwl(0 0 20u 0 25u 50u 45u 50u 50u 0.5m 70u 0.5m 75u 1m 95u 1m 100u 2m 125u 2m)
vsense vout load 0
xload load 0 lctl sink_load

.control
set num_threads=1
save v(vout) v(vin) i(vvin) i(vvddl) i(vsense)
tran 50n 125u
wrdata supply_lo.txt v(vout) v(vin) i(vvin) i(vvddl) i(vsense)
alterparam rsel=1
reset
tran 50n 125u
wrdata supply_hi.txt v(vout) v(vin) i(vvin) i(vvddl) i(vsense)
.endc
.end
