* model fit: small-signal admittances of the drawn core at light and full load, both ranges

.include model_cells.inc
.include model_point.inc

* One copy per point. Each port is held by its own source on a shared drive node, so a drive
* moves that port on every copy at once and the copies' currents stay apart.
.subckt fit_point vin vref drive_v1 drive_v2 drive_vout rsel=0 v1q=1.18 vsg2q=1 fbq=1.2 vnom=1.8
vrh rh 0 {rsel*vdd}
vrhb rhb 0 {(1-rsel)*vdd}
vfb fb 0 {fbq}
vv1 v1 drive_v1 {v1q}
vsg2 v2 drive_v2 {vdd-vsg2q}
vvout vout drive_vout {vnom}
xbias vin 0 vref pbias nbias v1 v2 ready ldo_bias
xcore vin 0 pbias nbias vref fb v1 v2 vout rh rhb ready ldo_core
.ends fit_point

vvin vin 0 {vdd}
vref vref 0 1.2
vdrive_v1 drive_v1 0 dc 0 ac 0
vdrive_v2 drive_v2 0 dc 0 ac 0
vdrive_vout drive_vout 0 dc 0 ac 0

xlo_light vin vref drive_v1 drive_v2 drive_vout fit_point rsel=0 v1q={v1q_lo_light} vsg2q={vsg2q_lo_light} fbq={fbq_lo_light} vnom=1.8
xlo_full vin vref drive_v1 drive_v2 drive_vout fit_point rsel=0 v1q={v1q_lo_full} vsg2q={vsg2q_lo_full} fbq={fbq_lo_full} vnom=1.8
xhi_light vin vref drive_v1 drive_v2 drive_vout fit_point rsel=1 v1q={v1q_hi_light} vsg2q={vsg2q_hi_light} fbq={fbq_hi_light} vnom=2.8
xhi_full vin vref drive_v1 drive_v2 drive_vout fit_point rsel=1 v1q={v1q_hi_full} vsg2q={vsg2q_hi_full} fbq={fbq_hi_full} vnom=2.8

.control
set num_threads=1
set wr_singlescale
op
print all > core_ac_op.txt

foreach port v1 v2 vout
  alter vdrive_{$port} acmag = 1
  ac dec 10 1k 100meg
  wrdata core_ac_{$port}.txt v.xlo_light.vv1#branch v.xlo_full.vv1#branch v.xhi_light.vv1#branch v.xhi_full.vv1#branch v.xlo_light.vsg2#branch v.xlo_full.vsg2#branch v.xhi_light.vsg2#branch v.xhi_full.vsg2#branch v.xlo_light.vvout#branch v.xlo_full.vvout#branch v.xhi_light.vvout#branch v.xhi_full.vvout#branch
  alter vdrive_{$port} acmag = 0
end
.endc
.end
