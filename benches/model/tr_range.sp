* model comparison: range changes both ways at 0.05 and 2 mA on the transistors

.include model_cells.inc
.include load.inc
.param rsel=0 iload=50u

vvin vin0 0 {vdd}
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k

* 1.8 V to 2.8 V at 10 us and back at 40 us, 1 ns edges
vrng rng0 0 pwl(0 0 10u 0 10.001u {vddl} 40u {vddl} 40.001u 0)
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo

.include nodeset_ip.inc
vload lctl 0 {iload}
xload vout 0 lctl sink_load

.control
set num_threads=1
set wr_singlescale
save v(vout) v(vin)
tran 20n 70u
wrdata tr_range_light.txt v(vout)
alterparam iload=2m
reset
tran 20n 70u
wrdata tr_range_full.txt v(vout)
.endc
.end
