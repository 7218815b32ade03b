* offset: ldo_core alone regulating a pass device, input offset at fb in both ranges at 1 mA and 0.05 mA

* bias as ldo_bias gives it, from ideal 2 uA sources into its diodes
ipb pbias 0 2u
xpd pbias pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
inb vin nbias 2u
xnd nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

vvin vin 0 {vdd}
vref vref 0 1.2
.param rsel=0 iload=1m
vrh range_h 0 {vdd*rsel}
vrhb range_hb 0 {vdd*(1-rsel)}

xdut vin 0 pbias nbias vref fb v1 v2 vout range_h range_hb vin ldo_core

* pass device as ldo_pass draws it, ideal divider and the on-chip capacitor
xpass vout v2 vin vin sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=9.5 nf=1 ad=2.76 as=2.76 pd=19.58 ps=19.58 nrd=0.0305 nrs=0.0305 sa=0 sb=0 sd=0 mult=16 m=16
rtop vout fb {600k+1meg*rsel}
rbot fb 0 1.2meg
cout vout 0 400p
iload vout 0 {iload}

.nodeset v(vout)={1.8+rsel} v(fb)=1.2 v(v1)=1.18 v(v2)={vdd-1.5}

.control
set num_threads=1
op
let offset_lo_mv = (v(fb) - 1.2) * 1000
print offset_lo_mv
alterparam rsel=1
reset
op
let offset_hi_mv = (v(fb) - 1.2) * 1000
print offset_hi_mv

* 0.05 mA, where the load-following tail leaves gm1 lowest
alterparam iload=50u
reset
op
let offset_hi_light_mv = (v(fb) - 1.2) * 1000
print offset_hi_light_mv
alterparam rsel=0
reset
op
let offset_lo_light_mv = (v(fb) - 1.2) * 1000
print offset_lo_light_mv
.endc
.end
