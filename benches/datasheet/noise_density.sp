* noise density: output noise at 2 mA from 10 Hz to 10 MHz, both ranges, noiseless reference

.include ../../netlist/orr_dual_range_ldo.spice
.include ../load.inc
.param rsel=0

vvin vin0 0 {vdd}
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 dc 1.2 ac 1
rref vref0 vref 1k noisy=0
vrng rng0 0 {vddl*rsel}
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout orr_dual_range_ldo

.include ../nodeset_ip.inc
vload lctl 0 2m
xload vout 0 lctl sink_load

* KLU breaks .noise, so the default solver is kept.
.control
set num_threads=1
op
print v(vout) v(vin) > noise_density_op_lo.txt
noise v(vout) vref dec 20 10 10meg
setplot noise1
wrdata noise_density_lo.txt onoise_spectrum
alterparam rsel=1
reset
op
print v(vout) v(vin) > noise_density_op_hi.txt
noise v(vout) vref dec 20 10 10meg
setplot noise3
wrdata noise_density_hi.txt onoise_spectrum
.endc
.end
