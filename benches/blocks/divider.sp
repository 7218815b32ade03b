* divider: ldo_divider ratio error and fb pole in both ranges, loaded by the amplifier input

vvin vin0 0 {vdd}
rvin vin0 vin 1
vvout vout0 0 dc 1.8 ac 1
rvout vout0 vout 1

* range select as the level shifter drives it
vrh rh0 0 dc 0
rrh rh0 range_h 1k
vrhb rhb0 0 dc {vdd}
rrhb rhb0 range_hb 1k

xdut vout 0 fb range_h range_hb ldo_divider

* next stage: the drawn core, whose first-stage pair and output window load fb, biased as ldo_bias
* biases it, with v1 held where the loop puts it
vref vref0 0 1.2
rref vref0 vref 1k
xunit pbias pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
iunit pbias 0 1u
xnunit nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
inunit vin nbias 1u
vv1 v1 0 1.18
xcore vin 0 pbias nbias vref fb v1 v2 vout range_h range_hb vin ldo_core

* temperature, for the body TC that ngspice drops from res_xhigh_po
btemp temp 0 v=temper

.nodeset v(fb)=1.2 v(xdut.tap1)={1.8*1/21} v(xdut.tap2)={1.8*2/21} v(xdut.tap3)={1.8*3/21} v(xdut.tap4)={1.8*4/21}
+ v(xdut.tap5)={1.8*5/21} v(xdut.tap6)={1.8*6/21} v(xdut.tap7)={1.8*7/21} v(xdut.tap8)={1.8*8/21} v(xdut.tap9)={1.8*9/21}
+ v(xdut.tap10)={1.8*10/21} v(xdut.tap11)={1.8*11/21} v(xdut.tap12)={1.8*12/21} v(xdut.tap13)={1.8*13/21} v(xdut.tap14)={1.8*14/21}
+ v(xdut.tap15)={1.8*15/21} v(xdut.tap16)={1.8*16/21} v(xdut.tap17)={1.8*17/21} v(xdut.tap18)={1.8*18/21} v(xdut.tap19)={1.8*19/21}
+ v(xdut.tap20)={1.8*20/21}

.control
set num_threads=1

* 1.8 V range, tap 14 of 21
op
let ratio_lo_err_pct = (v(fb) / v(vout) * 21 / 14 - 1) * 100
let string_lo_ua = -i(vvout) * 1e6
* res_xhigh_po body: tc1 = -1.47e-3 - 5e-7 * 2000 ohm/sq, tc2 = 2.7e-6, tnom 25 C
let dt = v(temp) - 25
let tc_factor = 1 - 2.47e-3 * dt + 2.7e-6 * dt * dt
set tc_factor = $&tc_factor
let vin_v = v(vin)
set vin_v = $&vin_v
print ratio_lo_err_pct string_lo_ua tc_factor
ac dec 100 100k 1g
meas ac fb_lo_db find vdb(fb) at=100k
let level = fb_lo_db - 3
meas ac pole_lo find frequency when vdb(fb)=level
let pole_lo_mhz = pole_lo / 1e6
let pole_lo_tc_mhz = pole_lo_mhz / $tc_factor
print pole_lo_mhz pole_lo_tc_mhz

* 2.8 V range, tap 9 of 21
alter vrh dc = $vin_v
alter vrhb dc = 0
alter vvout dc = 2.8
op
let ratio_hi_err_pct = (v(fb) / v(vout) * 21 / 9 - 1) * 100
let string_hi_ua = -i(vvout) * 1e6
print ratio_hi_err_pct string_hi_ua
ac dec 100 100k 1g
meas ac fb_hi_db find vdb(fb) at=100k
let level = fb_hi_db - 3
meas ac pole_hi find frequency when vdb(fb)=level
let pole_hi_mhz = pole_hi / 1e6
let pole_hi_tc_mhz = pole_hi_mhz / $tc_factor
print pole_hi_mhz pole_hi_tc_mhz
.endc
.end
