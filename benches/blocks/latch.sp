* latch: NMOS to PMOS current ratio of the ldo_level_shifter latch, each way, with the output held at VIN/2

vvin vin0 0 {vdd}
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vrng rng0 0 {vddl}
rrng rng0 rng 1k

xdut vin vddl 0 rng range_h range_hb ldo_level_shifter

* the latch nodes are held by the bench
vq xdut.q 0 0
vqb xdut.qb 0 {vdd/2}

.control
set num_threads=1

* to range 1: M6 (gate on RANGE) against M3 and M4
op
let half = v(vin) / 2
let vddl_v = v(vddl0)
set half = $&half
set vddl_v = $&vddl_v
let fight = i(vqb)
set fight = $&fight
alter vrng dc = 0
op
let pmos = i(vqb)
let set_nmos_ua = (pmos - ($fight)) * 1e6
let set_pmos_ua = pmos * 1e6
let ratio_set = (pmos - ($fight)) / pmos
print set_nmos_ua set_pmos_ua ratio_set

* to range 0: M7 (gate on the VDDL inverter) against M3 and M5
alter vqb dc = 0
alter vq dc = $half
op
let fight = i(vq)
set fight = $&fight
alter vrng dc = $vddl_v
op
let pmos = i(vq)
let clear_nmos_ua = (pmos - ($fight)) * 1e6
let clear_pmos_ua = pmos * 1e6
let ratio_clear = (pmos - ($fight)) / pmos
print clear_nmos_ua clear_pmos_ua ratio_clear
.endc
.end
