* model fit: the Cm1 buffer and the mirror against fast VOUT ramps, the drawn core held

.include model_cells.inc
.include model_point.inc

vvin vin 0 {vdd}
vref vref 0 1.2
vrh rh 0 0
vrhb rhb 0 {vdd}
vv1 v1 0 {v1q}
vsg2 vin v2 {vsg2q}
* VOUT up by 0.5 V in 50 ns at 1 us and back at 3 us, then down to 0.3 V in 100 ns at 7 us
vvout vout 0 pwl(0 1.8 1u 1.8 1.05u 2.3 3u 2.3 3.05u 1.8 7u 1.8 7.1u 0.3)

vfb fb 0 {fbq}

xbias vin 0 vref pbias nbias v1 v2 ready ldo_bias
xcore vin 0 pbias nbias vref fb v1 v2 vout rh rhb ready ldo_core

.control
set num_threads=1
set wr_singlescale
tran 5n 17u
wrdata buffer.txt i(vv1)
.endc
.end
