* model fit: first stage and output window of the drawn core against fb, v1, v2 and VOUT held

.include model_cells.inc
.include model_point.inc

vvin vin 0 {vdd}
vref vref 0 1.2
vrh rh 0 0
vrhb rhb 0 {vdd}
vfb fb 0 {fbq}
vv1 v1 0 {v1q}
vsg2 vin v2 {vsg2q}
vvout vout 0 1.8

xbias vin 0 vref pbias nbias v1 v2 ready ldo_bias
xcore vin 0 pbias nbias vref fb v1 v2 vout rh rhb ready ldo_core

.control
set num_threads=1
set wr_singlescale
op
print v(ready) > core_amp_op.txt

* first stage and window: current into v1 and out of VOUT against fb, at each pass gate drive
foreach drive 0 0.6 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.6 1.8 2.2
  alter vsg2 dc = $drive
  dc vfb 0.4 1.1 0.02
  wrdata amp_{$drive}_a.txt i(vv1) i(vvout)
  dc vfb 1.1 1.35 0.0025
  wrdata amp_{$drive}_b.txt i(vv1) i(vvout)
  dc vfb 1.35 2.0 0.02
  wrdata amp_{$drive}_c.txt i(vv1) i(vvout)
end
.endc
.end
