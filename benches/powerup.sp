* powerup: output peak on VIN ramps of 10 and 100 us, both ranges

.include ../netlist/orr_dual_range_ldo.spice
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
iload vout 0 50u

.control
set num_threads=1
foreach r 0 1
  foreach ramp 10u 100u
    alterparam rsel=$r
    alterparam ramp=$ramp
    reset
    tran 20n 140u
    wrdata powerup_{$r}_{$ramp}.txt v(vout)
  end
end
.endc
.end
