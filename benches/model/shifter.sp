* model fit: level shifter delays each way and the VDDL detector thresholds, into the switch loads

.include model_cells.inc

vvin vin0 0 {vdd}
rvin vin0 vin 1

* delays: RANGE up at 5 us and down at 25 us, 1 ns edges, VDDL steady
* detector: VDDL ramps up and down over 200 us each, with RANGE tied to it
vvddl vddl0 0 pwl(0 {vddl} 1m {vddl})
rvddl vddl0 vddl 10
vrng rng0 0 pwl(0 0 5u 0 5.001u {vddl} 25u {vddl} 25.001u 0)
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
set wr_singlescale
tran 5n 45u
wrdata shifter_delay.txt v(rng) v(range_h) v(vddl)

alter @vvddl[pwl] = [ 0 0 200u 1.98 240u 1.98 440u 0 ]
alter @vrng[pwl] = [ 0 0 200u 1.98 240u 1.98 440u 0 ]
tran 50n 440u
wrdata shifter_vddl.txt v(rng) v(range_h) v(vddl)
.endc
.end
