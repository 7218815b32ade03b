# ldo_core layout: device rows under routing channels, MIM rows on top
#
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo_core.tcl
# Every finger, strip and plate gets its own vertical strap (met1 from devices, met3 from plates) to a
# horizontal met2 track of its net in the channel beside its row. Nets that reach more than one channel,
# and the ports, run on met3 spines at the left edge.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
units microns
snap internal
drc off
load ldo_core -silent
cellname writeable ldo_core true

# rules used below (um)
set strip 0.39        ;# source or drain strip: licon 0.17 with 0.11 to the gates
set endcap 0.2
set gate_pad 0.65     ;# poly above the diffusion up to the end of the gate contact
set item_gap 1.0
set ring_gap 1.0
set ring_w 0.41
set track_w 0.32
set track_pitch 0.6
set strap_w 0.3
set spine_w 0.4
set spine_pitch 0.8
set mim_gap 2.0

proc r {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [r $x1] [r $y1] [r $x2] [r $y2]
    paint $layer
}

# device rows
#   stack W L {strip gate strip ...}: one diffusion, gates of length L, fingers of width W
#   res L netA netB: res_high_po_0p35 drawn along x
#   gap dx
# Dummies are stacks with every terminal on the rail, so LVS drops them.

set rows {}

# row 0, nmos: first-stage mirror common-centroid (M3 M4 M4 M3) among the second-stage units,
# buffer gates and sinks with the replica between its units, output window low side
lappend rows {n {
    {stack 2 0.5 {VSS fb en}}
    {stack 2 4 {VSS VSS VSS}}
    {stack 2 4 {VSS v1 v2 v1 VSS}}
    {stack 2 4 {VSS v1 v2}}
    {stack 1 4 {d d VSS d v1 d VSS d d}}
    {stack 2 4 {VSS v1 v2}}
    {stack 2 4 {VSS v1 v2 v1 VSS v1 v2}}
    {stack 2 4 {VSS VSS VSS}}
    {stack 2.5 1 {x ncg d ncg x ncg d ncg x ncg d}}
    {stack 2.5 1 {xr2 ncg psrc ncg xr2 ncg psrc ncg xr2 ncg psrc}}
    {stack 2.5 1 {x ncg d ncg x ncg d ncg x ncg d}}
    {stack 0.42 8 {VSS d quiet}}
    {stack 1.26 1 {en lo pu}}
    {stack 0.42 1 {VSS lo lo}}
    {stack 1 4 {VSS nbias lo}}
    {stack 0.42 20 {VSS nbias lo}}
    {stack 8 20 {VSS VSS VSS}}
    {stack 8 20 {VSS nsink x}}
    {stack 8 20 {VSS nsink xr2}}
    {stack 8 20 {VSS nsink x}}
    {stack 8 20 {VSS nsink nsink}}
    {stack 8 20 {VSS VSS VSS}}
}}

# row 1, pmos: first-stage pair and tails, output window pair, push and pull-up, second-stage load,
# fast path pulls on v2 and its capped push on v1
lappend rows {p {
    {stack 4 4 {VIN VIN VIN}}
    {stack 4.5 4 {d vref tail fb v1 fb tail vref d}}
    {stack 4 4 {VIN VIN VIN}}
    {stack 4 1 {hi vref ctail fb lo fb ctail vref hi}}
    {stack 5 4 {VIN pbias tail}}
    {stack 2 0.5 {limit v2 tail}}
    {stack 5 0.5 {push pu v1 pu push}}
    {stack 4 1 {v1 un lim un v1}}
    {stack 4 4 {lim pbias VIN pbias lim pbias VIN pbias lim pbias VIN pbias lim}}
    {stack 2 1 {un un VIN}}
    {stack 4 4 {VIN pbias push pbias VIN pbias push}}
    {stack 0.42 1 {VIN ready pu}}
    {stack 2 4 {VIN quiet pu}}
    {stack 2 4 {VIN quiet quiet}}
    {stack 0.5 2 {VIN pu pu}}
    {stack 4 4 {VIN pbias ctail}}
    {stack 4 4 {VIN pbias limit pbias VIN pbias limit pbias VIN pbias limit pbias VIN}}
    {stack 4 4 {VIN pbias v2 pbias VIN pbias v2 pbias VIN pbias v2 pbias VIN pbias v2 pbias VIN pbias v2 pbias VIN pbias v2 pbias VIN pbias v2}}
    {stack 4 0.5 {v2 tp VIN tp v2}}
    {stack 1 1 {tp tp VIN tp uq}}
}}

# row 2, pmos: buffer cascodes, sources with replica, bias, fast path gate bias and detectors
lappend rows {p {
    {stack 5 1 {sc pcas d pcas sc}}
    {stack 5 1 {rc pcas psrc pcas rc}}
    {stack 5 1 {sc pcas d pcas sc}}
    {stack 10 20 {VIN VIN VIN}}
    {stack 10 20 {VIN psrc sc}}
    {stack 10 20 {VIN psrc rc}}
    {stack 10 20 {VIN psrc sc}}
    {stack 10 20 {VIN VIN VIN}}
    {stack 0.5 16 {VIN pcas pcas}}
    {stack 4 4 {VIN pbias ncg}}
    {stack 2 4 {VIN pbias nsink pbias VIN pbias nsink pbias VIN pbias nsink}}
    {stack 2 4 {VIN pbias vp1}}
    {stack 2 8 {VIN pbias gn}}
    {stack 8 1 {VIN pm pm gp gp}}
    {stack 4 1 {dp gp sp gp dp}}
    {stack 2 8 {sp pbias VIN pbias tp pbias VIN pbias tp}}
    {stack 4 2 {dn dn VIN dn tn dn VIN}}
}}

# row 3, nmos: output window high side, compensation switches under their capacitors, zero resistor,
# buffer bias under its decoupling capacitors, fast path sinks and mirrors. The fast path's pulls on v1
# and v2 sit beside the other v1 and v2 terminals of their rows, to keep those tracks short.
lappend rows {n {
    {stack 1 1 {uq uq VSS}}
    {stack 5 4 {liq nbias VSS nbias liq}}
    {stack 4 1 {liq uq v1}}
    {stack 1.26 2 {VSS hi v1}}
    {stack 4 0.5 {v1 range_hb w}}
    {stack 0.42 4 {vp1 range_h w}}
    {stack 4 0.5 {x range_hb u}}
    {stack 0.42 1 {xr range_h u}}
    {res 21.84 z v2}
    {stack 1.5 0.5 {v2 tn VSS}}
    {stack 5 1 {xr ncg ncg}}
    {stack 5 1 {VSS xr xr xr VSS xr xr xr VSS}}
    {stack 1 4 {VSS nbias pcas}}
    {stack 0.62 4 {VSS vp1 vp1}}
    {stack 4.2 0.5 {VSS hi VOUT hi VSS hi VOUT hi VSS hi VOUT hi VSS hi VOUT hi VSS hi VOUT hi VSS}}
    {stack 0.42 4 {VSS hi hi}}
    {stack 0.42 10 {VSS nbias hi}}
    {stack 1 4 {VSS nbias hi}}
    {stack 0.42 1 {tn tn VSS tn un}}
    {stack 2 0.5 {tn hi VSS}}
    {stack 1 8 {tn nbias VSS nbias tn nbias VSS}}
    {stack 1 8 {sn nbias VSS nbias gp}}
    {stack 4 1 {dn gn sn}}
    {stack 4 1 {gn gn gm gm VSS}}
    {stack 2 2 {dp dp VSS dp tp dp VSS}}
    {stack 2 0.5 {dp lo VSS}}
}}

# MIM rows: top plate first, as the schematic gives them. The bottom plates go to VOUT, z and VSS,
# which the substrate capacitance of a plate disturbs least.
set mim_rows {
    {{v1 z 34.64} {w z 23.5} {w z 23.5} {gp VSS 31.5} {ncg VSS 22.2} {xr VSS 22.2} {vp1 VSS 22.2} {nsink VSS 22.2}}
    {{x VOUT 22.2} {x VOUT 22.2} {x VOUT 22.2} {u VOUT 22.2} {u VOUT 22.2} {x VOUT 22.2} {x VOUT 22.2} {x VOUT 22.2} {sn VOUT 31.5} {sp VOUT 31.5}}
}

set ports {VIN VSS pbias nbias vref fb v1 v2 VOUT range_h range_hb ready}

# item widths
proc item_width {item} {
    global strip
    switch [lindex $item 0] {
        stack {
            set nets [lindex $item 3]
            set gates [expr {([llength $nets] - 1) / 2}]
            return [expr {($gates + 1) * $strip + $gates * [lindex $item 2]}]
        }
        res { return [expr {[lindex $item 1] + 2 * 2.16}] }
        gap { return [lindex $item 1] }
    }
}

proc item_height {item} {
    global gate_pad
    switch [lindex $item 0] {
        stack { return [expr {[lindex $item 1] + $gate_pad}] }
        res { return 0.35 }
        gap { return 0 }
    }
}

# terminals: {net x y} where a strap starts, y at the bottom of its met1
set terms {}

proc draw_stack {type x y W L nets} {
    global strip endcap
    if {$type eq "n"} { set diff mvndiff; set dc mvndc } else { set diff mvpdiff; set dc mvpdc }
    set gates [expr {([llength $nets] - 1) / 2}]
    set width [expr {($gates + 1) * $strip + $gates * $L}]
    rect $diff $x $y [expr {$x + $width}] [expr {$y + $W}]
    set found {}
    set xs $x
    for {set i 0} {$i < [llength $nets]} {incr i} {
        set net [lindex $nets $i]
        if {$i % 2 == 0} {
            set xc [expr {$xs + $strip / 2}]
            rect $dc [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$y + $W - 0.06}]
            rect locali [expr {$xc - 0.085}] [expr {$y - 0.02}] [expr {$xc + 0.085}] [expr {$y + $W + 0.02}]
            rect viali [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$y + $W - 0.06}]
            lappend found [list $net $xc $y]
            set xs [expr {$xs + $strip}]
        } else {
            set xc [expr {$xs + $L / 2.0}]
            rect poly $xs [expr {$y - $endcap}] [expr {$xs + $L}] [expr {$y + $W + 0.65}]
            rect pc [expr {$xc - 0.085}] [expr {$y + $W + 0.39}] [expr {$xc + 0.085}] [expr {$y + $W + 0.56}]
            rect locali [expr {$xc - 0.085}] [expr {$y + $W + 0.3}] [expr {$xc + 0.085}] [expr {$y + $W + 0.645}]
            rect viali [expr {$xc - 0.085}] [expr {$y + $W + 0.39}] [expr {$xc + 0.085}] [expr {$y + $W + 0.56}]
            lappend found [list $net $xc [expr {$y + $W + 0.33}]]
            set xs [expr {$xs + $L}]
        }
    }
    return $found
}

# res_high_po_0p35: the kit extracts l as the body plus 0.16
proc draw_res {x y L a b} {
    rect xpc $x $y [expr {$x + 2.16}] [expr {$y + 0.35}]
    rect ppolyres [expr {$x + 2.16}] $y [expr {$x + 2.16 + $L}] [expr {$y + 0.35}]
    set x2 [expr {$x + 2.16 + $L}]
    rect xpc $x2 $y [expr {$x2 + 2.16}] [expr {$y + 0.35}]
    set found {}
    foreach {xe net} [list $x $a $x2 $b] {
        rect viali [expr {$xe + 0.085}] [expr {$y + 0.08}] [expr {$xe + 2.075}] [expr {$y + 0.27}]
        rect metal1 [expr {$xe + 0.025}] [expr {$y + 0.02}] [expr {$xe + 2.135}] [expr {$y + 0.33}]
        lappend found [list $net [expr {$xe + 1.08}] [expr {$y + 0.02}]]
    }
    return $found
}

# guard ring: p taps to VSS around nmos, n taps to VIN inside the nwell around pmos. Met1 runs over the
# bottom and sides, where no strap crosses, and the rail's straps leave from both top corners.
proc draw_ring {type x1 y1 x2 y2} {
    global ring_w
    if {$type eq "n"} { set tap mvpsd; set tc mvpsc; set rail VSS } else { set tap mvnsd; set tc mvnsc; set rail VIN }
    set w $ring_w
    set sides [list $x1 $y1 $x2 [expr {$y1 + $w}] \
                    $x1 [expr {$y2 - $w}] $x2 $y2 \
                    $x1 $y1 [expr {$x1 + $w}] $y2 \
                    [expr {$x2 - $w}] $y1 $x2 $y2]
    set i 0
    foreach {a b c d} $sides {
        rect $tap $a $b $c $d
        rect $tc [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect locali [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
        if {$i != 1} {
            rect viali [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
            rect metal1 [expr {$a + 0.06}] [expr {$b + 0.06}] [expr {$c - 0.06}] [expr {$d - 0.06}]
        }
        incr i
    }
    set found {}
    foreach xc [list [expr {$x1 + 0.205}] [expr {$x2 - 0.205}]] {
        rect viali [expr {$xc - 0.085}] [expr {$y2 - 0.29}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
        lappend found [list $rail $xc [expr {$y2 - 0.35}]]
    }
    return $found
}

# placement in x
set row_widths {}
foreach row $rows {
    set w 0
    foreach item [lindex $row 1] { set w [expr {$w + [item_width $item] + $item_gap}] }
    lappend row_widths $w
}
set core_w [tcl::mathfunc::max {*}$row_widths]

# nets per channel, in order of first use; channel k is above row k, the MIM rows use the channel below them
set nchan [expr {[llength $rows] + [llength $mim_rows] - 1}]
for {set k 0} {$k < $nchan} {incr k} { set chan_nets($k) {} }
proc use_net {k net} {
    global chan_nets
    if {[lsearch -exact $chan_nets($k) $net] < 0} { lappend chan_nets($k) $net }
}
set k 0
foreach row $rows {
    use_net $k [expr {[lindex $row 0] eq "n" ? "VSS" : "VIN"}]
    foreach item [lindex $row 1] {
        switch [lindex $item 0] {
            stack { foreach net [lindex $item 3] { use_net $k $net } }
            res { use_net $k [lindex $item 2]; use_net $k [lindex $item 3] }
        }
    }
    incr k
}
set k [expr {[llength $rows] - 1}]
foreach mrow $mim_rows {
    foreach m $mrow { use_net $k [lindex $m 0]; use_net $k [lindex $m 1] }
    incr k
}

# spines: ports and nets of more than one channel. Those that reach a channel above the first MIM
# row run at the left edge; the others run over the devices near their own terminals.
set count [dict create]
set above [dict create]
for {set k 0} {$k < $nchan} {incr k} {
    foreach net $chan_nets($k) {
        dict incr count $net
        if {$k >= [llength $rows]} { dict set above $net 1 }
    }
}
set spines {}
dict for {net n} $count {
    if {$n > 1 || [lsearch -exact $ports $net] >= 0} { lappend spines $net }
}
set spine_x [dict create]
set i 0
foreach net $spines {
    if {[dict exists $above $net]} {
        dict set spine_x $net [expr {0.5 + $i * $spine_pitch + $spine_w / 2}]
        incr i
    }
}
set left [expr {0.5 + $i * $spine_pitch + 2.0}]

# tracks of a channel, bottom up. d and v1 take the lowest tracks, for the shortest straps, with an
# empty track on each side, since their capacitance sets the poles of the outer local loop. So does fb,
# whose load sets the divider's pole.
set quiet_nets {d v1 fb}
proc place_tracks {k} {
    global chan_nets chan_y0 track_y track_pitch track_w quiet_nets
    set first {}
    set rest {}
    foreach net $chan_nets($k) {
        if {[lsearch -exact $quiet_nets $net] >= 0} { lappend first $net } else { lappend rest $net }
    }
    set i 0
    foreach net [concat $first $rest] {
        set quiet [expr {[lsearch -exact $quiet_nets $net] >= 0}]
        if {$quiet && $i > 0} { incr i }
        dict set track_y $k $net [expr {$chan_y0($k) + $i * $track_pitch + $track_w / 2}]
        incr i
        if {$quiet} { incr i }
    }
    return $i
}

# rows and channels in y, drawing devices as we go
set y 0.0
set track_y [dict create]
set row_terms {}
set k 0
foreach row $rows {
    set type [lindex $row 0]
    set items [lindex $row 1]
    set h 0
    foreach item $items { set h [tcl::mathfunc::max $h [item_height $item]] }
    set rx1 $left
    set ry1 $y
    set rx2 [expr {$left + 2 * ($ring_w + $ring_gap) + $core_w}]
    set ry2 [expr {$y + 2 * ($ring_w + $ring_gap) + $endcap + $h}]
    if {$type eq "n"} {
        rect pwell [expr {$rx1 - 0.5}] [expr {$ry1 - 0.5}] [expr {$rx2 + 0.5}] [expr {$ry2 + 0.5}]
    } else {
        rect nwell [expr {$rx1 - 0.6}] [expr {$ry1 - 0.6}] [expr {$rx2 + 0.6}] [expr {$ry2 + 0.6}]
    }
    set found [draw_ring $type $rx1 $ry1 $rx2 $ry2]
    set x [expr {$rx1 + $ring_w + $ring_gap}]
    set yd [expr {$ry1 + $ring_w + $ring_gap + $endcap}]
    foreach item $items {
        switch [lindex $item 0] {
            stack { set found [concat $found [draw_stack $type $x $yd {*}[lrange $item 1 end]]] }
            res { set found [concat $found [draw_res [expr {$x}] [expr {$yd + 0.6}] {*}[lrange $item 1 end]]] }
        }
        set x [expr {$x + [item_width $item] + $item_gap}]
    }
    set chan_y0($k) [expr {$ry2 + 0.8}]
    set i [place_tracks $k]
    set y [expr {$chan_y0($k) + $i * $track_pitch + 0.8}]
    foreach t $found { lappend row_terms [list $k {*}$t] }
    incr k
}

# MIM rows
set kbelow [expr {[llength $rows] - 1}]
set mim_terms {}
set mim_plates {}
foreach mrow $mim_rows {
    set y [expr {$y + 3.0}]
    set x [expr {$left + 1.0}]
    set hmax 0
    foreach m $mrow {
        lassign $m top bottom size
        set x1 $x
        set y1 $y
        set x2 [expr {$x + $size}]
        set y2 [expr {$y + $size}]
        rect metal3 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
        lappend mim_plates [list [expr {$x1 - 1.5}] [expr {$y1 - 1.5}] [expr {$x2 + 1.5}] [expr {$y2 + 1.5}]]
        rect mimcap $x1 $y1 $x2 $y2
        rect mimcc [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
        rect metal4 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
        # top plate leaves on met4 past the bottom plate, then drops to met3
        set xt [expr {$x2 - 2.0}]
        rect metal4 [expr {$xt - 0.3}] [expr {$y1 - 3.0}] [expr {$xt + 0.3}] [expr {$y1 + 1.0}]
        rect metal3 [expr {$xt - 0.2}] [expr {$y1 - 3.0}] [expr {$xt + 0.2}] [expr {$y1 - 2.5}]
        rect via3 [expr {$xt - 0.16}] [expr {$y1 - 2.91}] [expr {$xt + 0.16}] [expr {$y1 - 2.59}]
        lappend mim_terms [list $kbelow $top $xt [expr {$y1 - 3.0}]]
        set xb [expr {$x1 + 2.0}]
        lappend mim_terms [list $kbelow $bottom $xb [expr {$y1 - 0.5}]]
        set x [expr {$x2 + 1.0 + $mim_gap}]
        set hmax [tcl::mathfunc::max $hmax $size]
    }
    set y [expr {$y + $hmax + 0.5}]
    incr kbelow
    if {$kbelow < $nchan} {
        set chan_y0($kbelow) [expr {$y + 1.5}]
        set i [place_tracks $kbelow]
        set y [expr {$chan_y0($kbelow) + $i * $track_pitch + 0.5}]
    }
}
set top $y

# straps from devices (met1, up) and plates (met3, down) to their tracks
set track_span [dict create]
set net_xs [dict create]
set metal3_used {}
proc span {k net x} {
    global track_span net_xs
    if {[dict exists $track_span $k $net]} {
        lassign [dict get $track_span $k $net] a b
        dict set track_span $k $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set track_span $k $net [list $x $x]
    }
    dict lappend net_xs $net $x
}
foreach t $row_terms {
    lassign $t k net x ys
    set ty [dict get $track_y $k $net]
    rect metal1 [expr {$x - $strap_w / 2}] $ys [expr {$x + $strap_w / 2}] [expr {$ty + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
    span $k $net $x
}
foreach t $mim_terms {
    lassign $t k net x ys
    set ty [dict get $track_y $k $net]
    rect metal3 [expr {$x - 0.2}] [expr {$ty - 0.165}] [expr {$x + 0.2}] $ys
    rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
    lappend metal3_used [list [expr {$x - 0.2}] [expr {$ty - 0.165}] [expr {$x + 0.2}] [expr {$ys + 3.0}]]
    span $k $net $x
}
foreach mrect $mim_plates { lappend metal3_used $mrect }

# spine extents: every track of the net, and for a port down to the bottom edge
set bottom -2.0
set spine_span [dict create]
foreach net $spines {
    set lo 1e9
    set hi -1e9
    dict for {k bynet} $track_y {
        if {[dict exists $bynet $net] && [dict exists $track_span $k $net]} {
            set ty [dict get $bynet $net]
            set lo [expr {min($lo, $ty)}]
            set hi [expr {max($hi, $ty)}]
        }
    }
    if {[lsearch -exact $ports $net] >= 0} { set lo $bottom }
    dict set spine_span $net [list $lo $hi]
}

# a spine over the devices takes the free place nearest the middle of its terminals
# A quiet net keeps 2 um from any other spine.
proc free_at {net x lo hi} {
    global metal3_used quiet_nets
    foreach m $metal3_used {
        lassign $m x1 y1 x2 y2 other
        if {$y1 > $hi + 0.6 || $y2 < $lo - 0.6} { continue }
        set gap 0.3
        if {$other ne "" && ([lsearch -exact $quiet_nets $net] >= 0 || [lsearch -exact $quiet_nets $other] >= 0)} { set gap 2.0 }
        if {$x + 0.2 + $gap > $x1 && $x - 0.2 - $gap < $x2} { return 0 }
    }
    return 1
}
dict for {net sx} $spine_x {
    lassign [dict get $spine_span $net] lo hi
    lappend metal3_used [list [expr {$sx - 0.2}] [expr {$lo - 0.3}] [expr {$sx + 0.2}] [expr {$hi + 0.3}] $net]
}
set xmin [expr {$left + 1.0}]
set xmax [expr {$left + 2 * ($ring_w + $ring_gap) + $core_w - 1.0}]
foreach net $spines {
    if {[dict exists $spine_x $net]} { continue }
    set xs [lsort -real [dict get $net_xs $net]]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    lassign [dict get $spine_span $net] lo hi
    set found ""
    for {set i 0} {$i < 8000} {incr i} {
        foreach x [list [expr {$want + $i * 0.05}] [expr {$want - $i * 0.05}]] {
            if {$found eq "" && $x > $xmin && $x < $xmax && [free_at $net $x $lo $hi]} { set found $x }
        }
        if {$found ne ""} { break }
    }
    if {$found eq ""} { error "no place for the spine of $net" }
    set found [r $found]
    dict set spine_x $net $found
    lappend metal3_used [list [expr {$found - 0.2}] [expr {$lo - 0.3}] [expr {$found + 0.2}] [expr {$hi + 0.3}] $net]
}

# tracks, spines and their vias
dict for {k bynet} $track_span {
    dict for {net ab} $bynet {
        lassign $ab a b
        set ty [dict get $track_y $k $net]
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            set a [expr {min($a, $sx)}]
            set b [expr {max($b, $sx)}]
            rect via2 [expr {$sx - 0.14}] [expr {$ty - 0.14}] [expr {$sx + 0.14}] [expr {$ty + 0.14}]
        }
        rect metal2 [expr {$a - 0.3}] [expr {$ty - $track_w / 2}] [expr {$b + 0.3}] [expr {$ty + $track_w / 2}]
    }
}
dict for {net sx} $spine_x {
    lassign [dict get $spine_span $net] lo hi
    rect metal3 [expr {$sx - $spine_w / 2}] [expr {$lo - 0.3}] [expr {$sx + $spine_w / 2}] [expr {$hi + 0.3}]
}

# port labels at the bottom ends of their spines
set i 1
foreach net $ports {
    set sx [dict get $spine_x $net]
    box values [r [expr {$sx - $spine_w / 2}]] [r [expr {$bottom - 0.3}]] [r [expr {$sx + $spine_w / 2}]] [r [expr {$bottom + 0.3}]]
    label $net FreeSans 0.3 0 0 0 c metal3
    port make $i
    incr i
}

select top cell
puts "ldo_core: [format %.2f [expr {[lindex [box values] 2] - [lindex [box values] 0]}]] x [format %.2f $top] um"
cd $out
save ldo_core
gds write ldo_core
quit -noprompt
