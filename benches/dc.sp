* dc: output against load, both ranges

.include ../netlist/orr_dual_range_ldo.spice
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
iload vout 0 50u

.control
set num_threads=1
dc iload 50u 2m 50u
wrdata dc_lo.txt v(vout)
alterparam rsel=1
reset
dc iload 50u 2m 50u
wrdata dc_hi.txt v(vout)
.endc
.end
