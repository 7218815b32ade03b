* noise: output noise at 0.05 and 2 mA, both ranges, noiseless reference

.include ../netlist/orr_dual_range_ldo.spice
.include load.inc
.param rsel=0 iload=50u

vvin vin0 0 {vdd}
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 dc 1.2 ac 1
rref vref0 vref 1k noisy=0
vrng rng0 0 {vddl*rsel}
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo

.include nodeset_ip.inc
vload lctl 0 {iload}
xload vout 0 lctl sink_load

* KLU breaks .noise, so the default solver is kept. Each noise run makes two plots, the spectrum
* and the integrated totals by device, so the four runs are written out one by one.
.control
set num_threads=1

* 1.8 V range, 0.05 mA
op
print v(vout) v(vin) > noise_op_lo_light.txt
noise v(vout) vref dec 20 10 100k 1
setplot noise1
wrdata noise_lo_light.txt onoise_spectrum
setplot noise2
print all > noise_lo_light_devices.txt

* 1.8 V range, 2 mA
alterparam iload=2m
reset
op
print v(vout) v(vin) > noise_op_lo_full.txt
noise v(vout) vref dec 20 10 100k 1
setplot noise3
wrdata noise_lo_full.txt onoise_spectrum
setplot noise4
print all > noise_lo_full_devices.txt

* 2.8 V range, 0.05 mA
alterparam rsel=1
alterparam iload=50u
reset
op
print v(vout) v(vin) > noise_op_hi_light.txt
noise v(vout) vref dec 20 10 100k 1
setplot noise5
wrdata noise_hi_light.txt onoise_spectrum
setplot noise6
print all > noise_hi_light_devices.txt

* 2.8 V range, 2 mA
alterparam iload=2m
reset
op
print v(vout) v(vin) > noise_op_hi_full.txt
noise v(vout) vref dec 20 10 100k 1
setplot noise7
wrdata noise_hi_full.txt onoise_spectrum
setplot noise8
print all > noise_hi_full_devices.txt
.endc
.end
