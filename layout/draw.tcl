# um to internal units (5 nm)
proc u {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

# contact boxes of magic's minimum size
proc via {layer x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16 via4 0.59 mcon 0.085} $layer]
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# via1 on a vertical metal1 strip, with the extra metal1 that via.5a asks for
proc via1v {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    via via1 $x $y
}

proc place {gen name x y args} {
    box 0 0 0 0
    set mirror 0
    if {[lindex $args 0] eq "mirror"} { set mirror 1; set args [lrange $args 1 end] }
    magic::gencell sky130::sky130_fd_pr__$gen $name {*}$args
    select cell $name
    if {$mirror} { sideways }
    set b [box values]
    set dx [expr {[u $x] - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {[u $y] - ([lindex $b 1] + [lindex $b 3]) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# generated mos with its straps: m2 bar over the odd and over the even strips, gate bars
# at both ends joined around the ring sides, and a gate tab on metal2 above and below
proc mos {gen name cx cy w l nf {flip 0} {tabstep 6.0} args} {
    global dev
    set wf [expr {double($w) / $nf}]
    set hw [expr {$wf / 2.0}]
    set pmos [string match p* $gen]
    place $gen $name $cx $cy w $wf l $l nf $nf viagt 100 viagb 100 {*}$args
    if {$nf > 1} {
        set pitch [expr {max(0.48, $l + 0.29)}]
        set strips {}
        for {set j 0} {$j <= $nf} {incr j} { lappend strips [expr {$cx + ($j - $nf / 2.0) * $pitch}] }
        set gates {}
        for {set k 0} {$k < $nf} {incr k} { lappend gates [expr {$cx + ($k - ($nf - 1) / 2.0) * $pitch}] }
    } else {
        set edge [expr {$l / 2.0 + 0.145}]
        set strips [list [expr {$cx - $edge}] [expr {$cx + $edge}]]
        set gates [list $cx]
    }
    set rx [expr {[lindex $strips end] - $cx + 0.57}]
    set ry [expr {$hw + ($pmos ? 0.83 : 0.785)}]
    set g0 [expr {$hw + ($pmos ? 0.205 : 0.16)}]
    set g1 [expr {$hw + ($pmos ? 0.435 : 0.39)}]
    set p0 [expr {$hw + ($pmos ? 0.10 : 0.11)}]
    set p1 [expr {$hw + ($pmos ? 0.485 : 0.44)}]
    set left [expr {[lindex $gates 0] - $l / 2.0}]
    set right [expr {[lindex $gates end] + $l / 2.0}]

    # poly and metal1 gate bars at both ends, joined over the ring sides
    foreach side {1 -1} {
        rect poly $left [expr {$cy + $side * $p0}] $right [expr {$cy + $side * $p1}]
        rect metal1 [expr {$cx - $rx - 0.085}] [expr {$cy + $side * $g0}] [expr {$cx + $rx + 0.085}] [expr {$cy + $side * $g1}]
    }
    foreach side {1 -1} {
        set x [expr {$cx + $side * $rx}]
        rect metal1 [expr {$x - 0.085}] [expr {$cy - $g1}] [expr {$x + 0.085}] [expr {$cy + $g1}]
    }

    # source and drain bars
    set x1 [expr {[lindex $strips 0] - 0.13}]
    set x2 [expr {[lindex $strips end] + 0.13}]
    # bars over 3 um wide need the wider metal2 spacing, and in long rows of wide fingers
    # (wide_trim) a bar is over 3 um both ways, so it keeps 0.28 um from the gate tabs too
    set gap [expr {$hw > 1.5 ? 0.15 : 0.07}]
    set trim [expr {$hw > 1.5 ? ([info exists ::wide_trim] ? $::wide_trim : 0.1) : 0.02}]
    set upper [list $x1 [expr {$cy + $gap}] $x2 [expr {$cy + $hw - $trim}]]
    set lower [list $x1 [expr {$cy - $hw + $trim}] $x2 [expr {$cy - $gap}]]
    rect metal2 {*}$upper
    rect metal2 {*}$lower
    if {$flip} { set odd $lower; set even $upper } else { set odd $upper; set even $lower }
    set j 0
    foreach x $strips {
        if {($j + $flip) % 2} { via1v $x [expr {$cy + $hw / 2.0 + 0.025}] } else { via1v $x [expr {$cy - $hw / 2.0 - 0.025}] }
        incr j
    }

    # gate tabs on metal2, every tabstep along the bars
    set count [expr {max(1, int(floor(2.0 * $rx / $tabstep)))}]
    set tabx {}
    for {set k 0} {$k < $count} {incr k} { lappend tabx [expr {$cx + ($k - ($count - 1) / 2.0) * $tabstep}] }
    set taby {}
    foreach side {1 -1} {
        set yc [expr {$cy + $side * ($g0 + 0.16)}]
        foreach x $tabx {
            via1v $x $yc
            rect metal2 [expr {$x-0.13}] [expr {$yc-0.16}] [expr {$x+0.13}] [expr {$yc+0.16}]
        }
        lappend taby $yc
    }
    dict set dev $name [dict create cx $cx cy $cy rx $rx ry $ry odd $odd even $even tabx $tabx taby $taby strips $strips hw $hw]
    return [dict get $dev $name]
}

# port label on a patch of metal painted in the top cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# metal2 to metal4 at one point
proc stack24 {x y} {
    rect metal2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    via via2 $x $y
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    via via3 $x $y
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

# metal2 to metal3 at one point
proc stack23 {x y} {
    rect metal2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    via via2 $x $y
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

# metal3 to metal4 with two cuts side by side, for a gate feed
proc stack34w {x y} {
    rect metal3 [expr {$x-0.45}] [expr {$y-0.25}] [expr {$x+0.45}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.36}] [expr {$y-0.16}] [expr {$x+0.36}] [expr {$y+0.16}]
    rect metal4 [expr {$x-0.45}] [expr {$y-0.25}] [expr {$x+0.45}] [expr {$y+0.25}]
}

# metal3 to metal4 at one point
proc stack34 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    via via3 $x $y
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}

# a row of generated mos cells centred on xmid, 0.5 um between their ring centre lines
# items: {gen name w l nf gate}; returns the list of device dicts
proc cell_rx {gen l nf} {
    if {$nf > 1} { return [expr {$nf / 2.0 * max(0.48, $l + 0.29) + 0.57}] }
    return [expr {$l / 2.0 + 0.145 + 0.57}]
}

proc row {xmid cy flip items} {
    global dev
    set width [expr {0.5 * ([llength $items] - 1)}]
    foreach item $items {
        lassign $item gen name w l nf gate
        set width [expr {$width + 2 * [cell_rx $gen $l $nf]}]
    }
    set edge [expr {$xmid - $width / 2.0}]
    set out {}
    foreach item $items {
        lassign $item gen name w l nf gate
        set rx [cell_rx $gen $l $nf]
        set d [mos $gen $name [expr {$edge + $rx}] $cy $w $l $nf $flip]
        dict set d gate $gate
        dict set dev $name gate $gate
        lappend out $d
        set edge [expr {$edge + 2 * $rx + 0.5}]
    }
    set first [lindex $out 0]
    set last [lindex $out end]
    set x1 [expr {[dict get $first cx] - [dict get $first rx]}]
    set x2 [expr {[dict get $last cx] + [dict get $last rx]}]
    set ry [dict get $first ry]

    # ring metal1 continuous along the row
    foreach side {1 -1} {
        rect metal1 [expr {$x1 - 0.085}] [expr {$cy + $side * $ry - 0.115}] [expr {$x2 + 0.085}] [expr {$cy + $side * $ry + 0.115}]
    }
    if {[string match p* [lindex $items 0 0]]} {
        rect nwell [expr {$x1 - 0.265}] [expr {$cy - $ry - 0.265}] [expr {$x2 + 0.265}] [expr {$cy + $ry + 0.265}]
    }
    return $out
}

# gate tabs of the cells with this gate net to a metal3 line at height y
proc tabs_to_line {cells gate y side} {
    foreach d $cells {
        if {[dict get $d gate] ne $gate} continue
        set t [lindex [dict get $d taby] [expr {$side > 0 ? 0 : 1}]]
        foreach x [dict get $d tabx] {
            rect metal2 [expr {$x - 0.13}] [expr {min($t, $y)}] [expr {$x + 0.13}] [expr {max($t, $y)}]
            stack23 $x $y
        }
    }
}

# source bars of a row to its ring metal1, between the gate tabs
proc bars_to_ring {cells which side} {
    foreach d $cells {
        set bar [dict get $d $which]
        set cy [dict get $d cy]
        set ring [expr {$cy + $side * [dict get $d ry]}]
        set step 6.0
        foreach x [dict get $d tabx] {
            set xs [expr {$x + $step / 2.0}]
            if {$xs > [lindex $bar 2] - 0.3} { set xs [expr {$x - $step / 2.0}] }
            if {$xs < [lindex $bar 0] + 0.3} { set xs [expr {min($x + 0.6, [lindex $bar 2] - 0.13)}] }
            set ybar [expr {([lindex $bar 1] + [lindex $bar 3]) / 2.0}]
            set end [expr {$ring + $side * 0.16}]
            rect metal2 [expr {$xs - 0.13}] [expr {min($ybar, $end)}] [expr {$xs + 0.13}] [expr {max($ybar, $end)}]
            rect metal1 [expr {$xs - 0.16}] [expr {$ring - 0.13}] [expr {$xs + 0.16}] [expr {$ring + 0.13}]
            via via1 $xs $ring
        }
    }
}

# drain or source bar up to metal4 beside each gate tab
proc bars_to_m4 {cells which {stack stack24}} {
    set points {}
    foreach d $cells {
        set bar [dict get $d $which]
        set ybar [expr {([lindex $bar 1] + [lindex $bar 3]) / 2.0}]
        foreach x [dict get $d tabx] {
            set xs [expr {min(max($x + 1.5, [lindex $bar 0] + 0.3), [lindex $bar 2] - 0.3)}]
            $stack $xs $ybar
            lappend points [list $xs $ybar]
        }
    }
    return $points
}

# horizontal and vertical wires of a given width
proc hwire {layer x1 x2 y width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vwire {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# mim column of n units, mirrored so that the bottom-plate strip is on the left
# returns {x1 y1 x2 y2} of the top plates and the x of the bottom-plate strip
proc mim {name cx cy w l n {mirror 1}} {
    set height [expr {$n * ($l + 1.6) - 1.6}]
    set y1 [expr {$cy - $height / 2.0}]
    set y2 [expr {$cy + $height / 2.0}]
    if {$mirror} {
        place cap_mim_m3_1 $name $cx $cy mirror w $w l $l nx 1 ny $n
        return [list [expr {$cx - $w / 2.0 + 0.9}] $y1 [expr {$cx + $w / 2.0 - 0.2}] $y2 [expr {$cx - $w / 2.0 - 0.75}]]
    }
    place cap_mim_m3_1 $name $cx $cy w $w l $l nx 1 ny $n
    return [list [expr {$cx - $w / 2.0 + 0.2}] $y1 [expr {$cx + $w / 2.0 - 0.9}] $y2 [expr {$cx + $w / 2.0 + 0.75}]]
}

# generated res_high_po of width code wcode and length l, with via1 and metal2 on both end pads
# returns the pad centres {x ytop ybottom}
proc res {wcode name cx cy l args} {
    place res_high_po_$wcode $name $cx $cy l $l viagt 100 viagb 100 {*}$args
    set top [expr {$cy + $l / 2.0 + 1.0}]
    set bottom [expr {$cy - $l / 2.0 - 1.0}]
    foreach y [list $top $bottom] {
        via1v $cx $y
        rect metal2 [expr {$cx - 0.14}] [expr {$y - 0.19}] [expr {$cx + 0.14}] [expr {$y + 0.19}]
    }
    return [list $cx $top $bottom]
}

# plain label on a patch of metal, for nets that benches probe
proc probe_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# metal2 to metal4 with two cuts a level, for a drain stack that carries over 0.48 mA
proc stack24w {x y} {
    rect metal2 [expr {$x-0.39}] [expr {$y-0.19}] [expr {$x+0.39}] [expr {$y+0.19}]
    rect via2 [expr {$x-0.34}] [expr {$y-0.14}] [expr {$x+0.34}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.45}] [expr {$y-0.25}] [expr {$x+0.45}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.36}] [expr {$y-0.16}] [expr {$x+0.36}] [expr {$y+0.16}]
    rect metal4 [expr {$x-0.45}] [expr {$y-0.25}] [expr {$x+0.45}] [expr {$y+0.25}]
}

# supply stack from a metal2 bar to metal5: four via2 and four via3 cuts (1.9 mA), one via4
proc stack25 {x y} {
    rect metal2 [expr {$x-0.39}] [expr {$y-0.43}] [expr {$x+0.39}] [expr {$y+0.43}]
    rect via2 [expr {$x-0.34}] [expr {$y-0.34}] [expr {$x+0.34}] [expr {$y+0.34}]
    rect metal3 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
    rect via3 [expr {$x-0.36}] [expr {$y-0.36}] [expr {$x+0.36}] [expr {$y+0.36}]
    m4_to_m5 $x $y
}

# body tie from a ring's metal1 to metal5, one cut a level because it carries no current
proc tie15 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    via via1 $x $y
    stack24 $x $y
    m4_to_m5 $x $y
}

# source bars up to a metal5 strap, half a tab step from the gate tabs and clear of the
# metal4 wires at the x values in avoid; returns the stack centres
proc bars_to_m5 {cells which {avoid {}}} {
    set points {}
    foreach d $cells {
        set bar [dict get $d $which]
        set ybar [expr {([lindex $bar 1] + [lindex $bar 3]) / 2.0}]
        set low [expr {[lindex $bar 0] + 0.45}]
        set high [expr {[lindex $bar 2] - 0.45}]
        set tabs [dict get $d tabx]
        set candidates {}
        foreach x $tabs { lappend candidates [expr {$x - 1.5}] }
        lappend candidates [expr {[lindex $tabs end] + 4.5}]
        set placed {}
        foreach x $candidates {
            set x [expr {min(max($x, $low), $high)}]
            set clear 1
            foreach other [concat $avoid $placed] {
                if {abs($x - $other) < 1.6} { set clear 0 }
            }
            if {!$clear} continue
            stack25 $x $ybar
            lappend placed $x
            lappend points [list $x $ybar]
        }
    }
    return $points
}

# resistor head to metal4 through a row of cuts, for a unit that carries supply current
# returns nothing; the caller joins metal4 or adds via4 over the pad
proc head_array {x y half} {
    rect metal1 [expr {$x-$half-0.1}] [expr {$y-0.3}] [expr {$x+$half+0.1}] [expr {$y+0.3}]
    rect via1 [expr {$x-$half}] [expr {$y-0.13}] [expr {$x+$half}] [expr {$y+0.13}]
    rect metal2 [expr {$x-$half-0.1}] [expr {$y-0.25}] [expr {$x+$half+0.1}] [expr {$y+0.25}]
    rect via2 [expr {$x-$half}] [expr {$y-0.14}] [expr {$x+$half}] [expr {$y+0.14}]
    rect metal3 [expr {$x-$half-0.1}] [expr {$y-0.25}] [expr {$x+$half+0.1}] [expr {$y+0.25}]
    rect via3 [expr {$x-$half}] [expr {$y-0.16}] [expr {$x+$half}] [expr {$y+0.16}]
    rect metal4 [expr {$x-$half-0.1}] [expr {$y-0.25}] [expr {$x+$half+0.1}] [expr {$y+0.25}]
}

# metal4 or metal3 up to metal5 at one point
proc m4_to_m5 {x y} {
    rect metal4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
    via via4 $x $y
    rect metal5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
}

proc m3_to_m5 {x y} {
    via via3 $x $y
    m4_to_m5 $x $y
}

# metal5 finger from a trunk edge at xtrunk over a list of stack centres
proc finger {points xtrunk {width 4.0}} {
    set xs {}
    set ys {}
    foreach p $points { lappend xs [lindex $p 0]; lappend ys [lindex $p 1] }
    set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set x1 [expr {min($xtrunk, [tcl::mathfunc::min {*}$xs] - 0.8)}]
    set x2 [expr {max($xtrunk, [tcl::mathfunc::max {*}$xs] + 0.8)}]
    set half [expr {$width / 2.0}]
    rect metal5 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    return [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
}
