* pass: ldo_pass current at the dropout point, gm at 2 mA in both ranges, gate capacitance

vvin vin0 0 {vdd}
rvin vin0 vin 1

* gate and drain are set from the VIN pin, so VSG and VSD are exact at the block
vsg vin gate dc 2.4 ac 1
rgate gate v2 1k
vsd vin vout dc 0.24

xdut vin v2 vout ldo_pass
xcout vout 0 ldo_cout

.control
set num_threads=1

* dropout point
op
let drop_ma = -i(vsd) * 1e3
print drop_ma
let vsd_lo = v(vin) - 1.8
let vsd_hi = v(vin) - 2.8
set vsd_lo = $&vsd_lo
set vsd_hi = $&vsd_hi

* gate capacitance in triode, where it is largest
ac lin 1 1meg 1meg
let cgate_pf = abs(imag(i(vsg))) / (2 * pi * 1e6) * 1e12
print cgate_pf

* 1.8 V range
alter vsd dc = $vsd_lo
dc vsg 0.6 2.6 0.002
let id = -i(vsd)
let gm = deriv(id)
meas dc vsg_lo_v find v-sweep when id=2e-3
meas dc gm_lo find gm when id=2e-3
let gm_lo_ms = gm_lo * 1e3
print vsg_lo_v gm_lo_ms

* 2.8 V range
alter vsd dc = $vsd_hi
dc vsg 0.6 2.6 0.002
let id = -i(vsd)
let gm = deriv(id)
meas dc vsg_hi_v find v-sweep when id=2e-3
meas dc gm_hi find gm when id=2e-3
let gm_hi_ms = gm_hi * 1e3
print vsg_hi_v gm_hi_ms
.endc
.end
