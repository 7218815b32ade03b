* model comparison: load steps between 0.05 and 2 mA with 10 us edges, both ranges, on the transistors

.include model_cells.inc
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
vload lctl 0 pwl(0 50u 20u 50u 30u 2m 80u 2m 90u 50u)
xload vout 0 lctl sink_load

.control
set num_threads=1
set wr_singlescale
save v(vout) v(vin)
tran 20n 140u
wrdata tr_load_step_lo.txt v(vout)
alterparam rsel=1
reset
tran 20n 140u
wrdata tr_load_step_hi.txt v(vout)
.endc
.end
