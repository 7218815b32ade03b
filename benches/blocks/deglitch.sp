* deglitch: ldo_level_shifter delay from RANGE to range_h each way, and a 1 us RANGE pulse, into its real loads

vvin vin0 0 {vdd}
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10

* up at 5 us, down at 25 us, a 1 us pulse at 45 us, 1 ns edges
vrng rng0 0 pwl(0 0 5u 0 5.001u {vddl} 25u {vddl} 25.001u 0 45u 0 45.001u {vddl} 46.001u {vddl} 46.002u 0)
rrng rng0 rng 1k

xdut vin vddl 0 rng range_h range_hb ldo_level_shifter

* loads: the divider's transmission gates and the four compensation switches of ldo_comp
vvout vout0 0 1.8
rvout vout0 vout 1
xdiv vout 0 fb range_h range_hb ldo_divider
vsw sw0 0 1.2
rsw sw0 sw 1k
xswa1 sw range_hb sw 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xswa2 sw range_hb sw 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xswb1 sw range_h sw 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xswb2 sw range_h sw 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
tran 5n 60u
let half_l = v(vddl0) / 2
let half_h = v(vin) / 2
meas tran rng_up when v(rng)=half_l rise=1
meas tran out_up when v(range_h)=half_h rise=1
meas tran rng_down when v(rng)=half_l fall=1
meas tran out_down when v(range_h)=half_h fall=1
meas tran pulse_hb_min_v min v(range_hb) from=44u to=60u
let rise_us = (out_up - rng_up) * 1e6
let fall_us = (out_down - rng_down) * 1e6
print rise_us fall_us pulse_hb_min_v
.endc
.end
