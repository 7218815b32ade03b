* model fit: divider ratio, current and fb pole against the core's input, and all that loads VOUT

.include model_cells.inc
.include model_point.inc

* divider with the core's fb input as its load, v1 and v2 held
.subckt divider_point vin vref drive rsel=0 v1q=1.18 vsg2q=1 vnom=1.8
vrh rh 0 {rsel*vdd}
vrhb rhb 0 {(1-rsel)*vdd}
vv1 v1 0 {v1q}
vsg2 v2 0 {vdd-vsg2q}
vvout vout drive {vnom}
xbias vin 0 vref pbias nbias v1 v2 ready ldo_bias
xcore vin 0 pbias nbias vref fb v1 v2 vout rh rhb ready ldo_core
xdiv vout 0 fb rh rhb ldo_divider
.ends divider_point

* the same with the pass device and the output capacitor, for the whole load on VOUT
.subckt output_point vin vref drive rsel=0 v1q=1.18 vsg2q=1 vnom=1.8
vrh rh 0 {rsel*vdd}
vrhb rhb 0 {(1-rsel)*vdd}
vv1 v1 0 {v1q}
vsg2 v2 0 {vdd-vsg2q}
vvout vout drive {vnom}
xbias vin 0 vref pbias nbias v1 v2 ready ldo_bias
xcore vin 0 pbias nbias vref fb v1 v2 vout rh rhb ready ldo_core
xdiv vout 0 fb rh rhb ldo_divider
xpass vin v2 vout ldo_pass
xcout vout 0 ldo_cout
.ends output_point

vvin vin 0 {vdd}
vref vref 0 1.2
vdrive drive 0 dc 0 ac 1
xdiv_lo vin vref drive divider_point rsel=0 v1q={v1q_lo_light} vsg2q={vsg2q_lo_light} vnom=1.8
xdiv_hi vin vref drive divider_point rsel=1 v1q={v1q_hi_light} vsg2q={vsg2q_hi_light} vnom=2.8
xout_lo vin vref drive output_point rsel=0 v1q={v1q_lo_light} vsg2q={vsg2q_lo_light} vnom=1.8
xout_hi vin vref drive output_point rsel=1 v1q={v1q_hi_light} vsg2q={vsg2q_hi_light} vnom=2.8

.control
set num_threads=1
set wr_singlescale
op
print v(xdiv_lo.fb) v(xdiv_hi.fb) i(v.xdiv_lo.vvout) i(v.xdiv_hi.vvout) > divider_op.txt
ac dec 10 10k 100meg
wrdata divider_ac.txt v(xdiv_lo.fb) v(xdiv_hi.fb) v.xout_lo.vvout#branch v.xout_hi.vvout#branch
.endc
.end
