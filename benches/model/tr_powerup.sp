* model comparison: power-up on a 100 us VIN ramp in the 1.8 V range at 0.05 mA, on the transistors

.include model_cells.inc
.include load.inc

vvin vin0 0 pwl(0 0 100u {vdd})
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k
vrng rng0 0 0
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo

vload lctl 0 50u
xload vout 0 lctl sink_load

* The run starts from 0 V with uic: an operating point at VIN = 0 can land on a false state
* of the xhigh_po strings with VOUT above VIN.
.control
set num_threads=1
set wr_singlescale
save v(vout) v(vin) v(xdut.ready)
tran 20n 150u uic
wrdata tr_powerup.txt v(vout) v(vin) v(xdut.ready)
.endc
.end
