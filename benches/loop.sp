* loop: main loop gain by double injection at fb, and a load kick, both ranges and loads

* The IP is wired here block by block, as in its netlist, with the injection point at fb.
.include ../netlist/ldo_core.spice
.include load.inc
.param rsel=0 iload=50u

.subckt ldo_open VIN VDDL VSS VREF RANGE VOUT
xbias VIN VSS VREF pbias nbias v1 v2 ready ldo_bias
xshift VIN VDDL VSS RANGE range_h range_hb ldo_level_shifter
xcore VIN VSS pbias nbias VREF fbc v1 v2 VOUT range_h range_hb ready ldo_core
xpass VIN v2 VOUT ldo_pass
xdiv VOUT VSS fb range_h range_hb ldo_divider
xcout VOUT VSS ldo_cout

* injection at fb
vmain fb fbc dc 0 ac 0
imain VSS fbc dc 0 ac 0
.ends ldo_open

vvin vin0 0 {vdd}
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k
vrng rng0 0 {vddl*rsel}
rrng rng0 rng 1k

xdut vin vddl 0 vref rng vout ldo_open

.include nodeset_ip.inc
.nodeset v(xdut.fbc)=1.2

* 1 uA, 20 ns kick on top of the load
vload lctl 0 pwl(0 {iload} 5u {iload} 5.001u {iload+1u} 5.021u {iload+1u} 5.022u {iload})
xload vout 0 lctl sink_load

* The outer local loop (VOUT, Cm1, buffer, mirror, v1, Cm2, pass device) has an unstable open-loop
* pole pair at some corners, so no margin is read on it. The kick judges it in closed loop, where
* VOUT shows mostly the charge step on 400 pF and the ring of the fast pair shows at v2 and v1. The
* 2 ns step keeps about 40 points in a cycle of that 10 to 15 MHz ring.
.control
set num_threads=1
foreach r 0 1
  foreach il 50u 2m
    alterparam rsel=$r
    alterparam iload=$il
    reset
    op
    print v(vout) v(vin) > loop_op_{$r}_{$il}.txt
    alter v.xdut.vmain ac = 1
    ac dec 20 1m 100meg
    wrdata loop_main_v_{$r}_{$il}.txt v(xdut.fbc) v(xdut.fb)
    alter v.xdut.vmain ac = 0
    alter i.xdut.imain ac = 1
    ac dec 20 1m 100meg
    wrdata loop_main_i_{$r}_{$il}.txt i(v.xdut.vmain)
    alter i.xdut.imain ac = 0
    tran 2n 25u
    wrdata loop_kick_{$r}_{$il}.txt v(vout) v(vin) v(xdut.v1) v(xdut.v2)
  end
end
.endc
.end
