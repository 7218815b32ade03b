* model fit: second stage of the drawn core and the window sink, v1, v2, fb and VOUT held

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

* second stage: current into v2 against v1, at each pass gate drive
foreach drive 0.3 0.6 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.8 2.1 2.5 3.0
  alter vsg2 dc = $drive
  dc vv1 0 0.9 0.05
  wrdata gain_{$drive}_a.txt i(vsg2) i(vv1)
  dc vv1 0.9 1.5 0.005
  wrdata gain_{$drive}_b.txt i(vsg2) i(vv1)
  dc vv1 1.5 1.8 0.05
  wrdata gain_{$drive}_c.txt i(vsg2) i(vv1)
end

* window sink against its headroom
alter vfb dc = 2.0
dc vvout 0 1.8 0.01
wrdata sink_headroom.txt i(vvout)
.endc
.end
