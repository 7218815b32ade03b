* model fit: pass device current against gate drive and headroom, and its capacitances

.include model_cells.inc
.include model_point.inc

vvin vin 0 {vdd}
vsg vin gate dc 1 ac 0
vsd vin vout dc 0.24 ac 0
xdut vin gate vout ldo_pass

* capacitances at the four operating points, gate and drain driven in turn
.subckt pass_point vin drive_gate drive_drain vsgq=1 vsdq=1
vsg gate drive_gate {vdd-vsgq}
vsd vout drive_drain {vdd-vsdq}
xdut vin gate vout ldo_pass
.ends pass_point

vdrive_gate drive_gate 0 dc 0 ac 0
vdrive_drain drive_drain 0 dc 0 ac 0
xlo_light vin drive_gate drive_drain pass_point vsgq={vsg2q_lo_light} vsdq={vdd-1.8}
xlo_full vin drive_gate drive_drain pass_point vsgq={vsg2q_lo_full} vsdq={vdd-1.8}
xhi_light vin drive_gate drive_drain pass_point vsgq={vsg2q_hi_light} vsdq={vdd-2.8}
xhi_full vin drive_gate drive_drain pass_point vsgq={vsg2q_hi_full} vsdq={vdd-2.8}

.control
set num_threads=1
set wr_singlescale

foreach headroom 0.02 0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.7 1.0 1.3 1.6 2.0 2.5 3.0 3.6
  alter vsd dc = $headroom
  dc vsg 0 3.6 0.01
  wrdata pass_{$headroom}.txt i(vsd)
end

foreach port gate drain
  alter vdrive_{$port} acmag = 1
  ac lin 3 0.5meg 1.5meg
  wrdata pass_ac_{$port}.txt v.xlo_light.vsg#branch v.xlo_full.vsg#branch v.xhi_light.vsg#branch v.xhi_full.vsg#branch v.xlo_light.vsd#branch v.xlo_full.vsd#branch v.xhi_light.vsd#branch v.xhi_full.vsd#branch
  alter vdrive_{$port} acmag = 0
end
.endc
.end
