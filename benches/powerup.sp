* powerup: output peak on VIN ramps of 10 and 100 us, both ranges

.include ../netlist/orr_dual_range_ldo.spice
.include load.inc
.param rsel=0 ramp=10u

vvin vin0 0 pwl(0 0 {ramp} {vdd})
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k
vrng rng0 0 {vddl*rsel}
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo
vload lctl 0 50u
xload vout 0 lctl sink_load

* The run starts from 0 V with uic: an operating point at VIN = 0 can land on a false state
* of the xhigh_po strings with VOUT above VIN.
.control
set num_threads=1
save v(vout) v(vin)
foreach r 0 1
  foreach ramp 10u 100u
    alterparam rsel=$r
    alterparam ramp=$ramp
    reset
    tran 20n 140u uic
    wrdata powerup_{$r}_{$ramp}.txt v(vout) v(vin)
  end
end
.endc
.end
