* loop: main and outer local loop gain by double injection, and a load kick, both ranges and loads

* The IP is wired here block by block, as in its netlist, with injection points at fb and in the Cm1 path.
.include ../netlist/ldo_core.spice
.param rsel=0 iload=50u main=1

vvin vin0 0 {vdd}
rvin vin0 vin 1
vvddl vddl0 0 {vddl}
rvddl vddl0 vddl 10
vref vref0 0 1.2
rref vref0 vref 1k
vrng rng0 0 {vddl*rsel}
rrng rng0 rng 1k

xbias vin 0 vref pbias nbias v1 v2 ldo_bias
xshift vin vddl 0 rng range_h range_hb ldo_level_shifter
xcore vin 0 pbias nbias vref fbc v1 v2 vcm range_h range_hb ldo_core
xpass vin v2 vout ldo_pass
xdiv vout 0 fbd range_h range_hb ldo_divider
xcout vout 0 ldo_cout

.include nodeset_loop.inc

* injection at fb (main) and between VOUT and Cm1 (local)
vmain fbd fbc dc 0 ac 0
imain 0 fbc dc 0 ac 0
vlocal vout vcm dc 0 ac 0
ilocal 0 vcm dc 0 ac 0

* 1 uA, 20 ns kick on top of the load
iload vout 0 pwl(0 {iload} 20u {iload} 20.001u {iload+1u} 20.021u {iload+1u} 20.022u {iload})

.control
set num_threads=1
foreach r 0 1
  foreach il 50u 2m
    alterparam rsel=$r
    alterparam iload=$il
    reset
    op
    print v(vout) > loop_op_{$r}_{$il}.txt
    alter vmain ac = 1
    ac dec 20 100 100meg
    wrdata loop_main_v_{$r}_{$il}.txt v(fbc) v(fbd)
    alter vmain ac = 0
    alter imain ac = 1
    ac dec 20 100 100meg
    wrdata loop_main_i_{$r}_{$il}.txt i(vmain)
    alter imain ac = 0
    alter vlocal ac = 1
    ac dec 20 100 100meg
    wrdata loop_local_v_{$r}_{$il}.txt v(vcm) v(vout)
    alter vlocal ac = 0
    alter ilocal ac = 1
    ac dec 20 100 100meg
    wrdata loop_local_i_{$r}_{$il}.txt i(vlocal)
    alter ilocal ac = 0
    tran 10n 40u
    wrdata loop_kick_{$r}_{$il}.txt v(vout)
  end
end
.endc
.end
