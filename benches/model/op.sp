* model fit: closed-loop operating points of the whole regulator, both ranges, both load ends

.include model_cells.inc
.include load.inc
.param rsel=0 iload=50u

vvin vin 0 {vdd}
vvddl vddl 0 {vddl}
vref vref0 0 1.2
rref vref0 vref 1k
vrng rng 0 {vddl*rsel}

xdut vin vddl 0 vref rng vout orr_dual_range_ldo

.include nodeset_ip.inc
vload lctl 0 {iload}
xload vout 0 lctl sink_load

.control
set num_threads=1
set wr_singlescale
let point = 0
foreach range 0 1
  foreach load 50u 2m
    alterparam rsel = $range
    alterparam iload = $load
    reset
    op
    print v(vout) v(xdut.v1) v(xdut.v2) v(xdut.fb) v(xdut.xcore.d) v(xdut.xcore.xcomp_x) i(vvin) > op_{$range}_{$load}.txt
  end
end
.endc
.end
