source [file join [file dirname [info script]] draw.tcl]

# rf rows, centred on xmid, outp half on top and outn half below
proc rf_rows {xmid} {
    global dev net
    set y4 48.0
    set y2 [expr {$y4 + 8.1}]
    set y5 [expr {$y2 + 7.0}]
    set y1 [expr {$y5 + 7.0}]
    set y3 [expr {$y1 + 8.3}]

    # cs load: the six cells on the west return through the low-gain switch, the two boosted
    # cells on the east, nearest the vdd trunk, return to vdd
    set a {pfet_01v8 x 22.5 0.15 9 CMG}
    set b {pfet_01v8 x 92.5 0.15 37 G4B}
    set items {}
    set k 0
    foreach kind {a a a a b b b b} {
        incr k
        set item [set $kind]
        lset item 1 m4$kind$k
        lappend items $item
    }
    set m4 [row $xmid $y4 0 $items]
    set ry4 [dict get [lindex $m4 0] ry]
    foreach side {1 -1} {
        tabs_to_line $m4 CMG [expr {$y4 + $side * ($ry4 + 1.0)}] $side
        tabs_to_line $m4 G4B [expr {$y4 + $side * ($ry4 + 2.0)}] $side
    }
    set switched [lrange $m4 0 5]
    set fixed [lrange $m4 6 7]
    bars_to_ring $fixed even -1
    dict set net outn_low [bars_to_m4 $m4 odd]
    # both metal5 straps kept 1.6 um clear of the boundary between the two groups
    set boundary [expr {[dict get [lindex $fixed 0] cx] - [dict get [lindex $fixed 0] rx] - 0.25}]
    set gap [list [expr {$boundary - 1.2}] $boundary [expr {$boundary + 1.2}]]
    # clear of outn's balance cap riser at x = 150
    dict set net vdd_m4 [bars_to_m5 $fixed even [concat {150.0} $gap]]
    dict set net sb4 [bars_to_m5 $switched even $gap]

    # cs stage, drains facing the load below; the two west cells return through the low-gain
    # switch on metal4, under the vss strap of the two east cells
    set items {}
    foreach k {1 2} { lappend items [list nfet_01v8 m2_$k 97.5 0.15 39 G2] }
    foreach k {3 4} { lappend items [list nfet_01v8 m2_$k 52.5 0.15 21 G2] }
    set m2 [row $xmid $y2 1 $items]
    set ry2 [dict get [lindex $m2 0] ry]
    foreach side {1 -1} { tabs_to_line $m2 G2 [expr {$y2 + $side * ($ry2 + 1.0)}] $side }
    set switched [lrange $m2 0 1]
    set fixed [lrange $m2 2 3]
    bars_to_ring $fixed even 1
    # up to 0.6 mA a drain stack at ff_hot, so two cuts a level
    dict set net outn_high [bars_to_m4 $m2 odd stack24w]
    dict set net vss_m2 [bars_to_m5 $fixed even]
    dict set net sb2 [bars_to_m4 $switched even stack24w]

    # cg sink, 100 um in four cells of ten fingers
    set items {}
    foreach k {1 2 3 4} { lappend items [list nfet_01v8 m5_$k 25 0.25 10 VB5] }
    set m5 [row $xmid $y5 0 $items]
    set ry5 [dict get [lindex $m5 0] ry]
    foreach side {1 -1} { tabs_to_line $m5 VB5 [expr {$y5 + $side * ($ry5 + 1.0)}] $side }
    dict set net rfin_low [bars_to_m4 $m5 odd]
    dict set net sink [bars_to_m4 $m5 even]

    # cg stage
    set items {}
    foreach k {1 2 3 4} { lappend items [list nfet_01v8 m1_$k 90 0.25 36 VCG] }
    # shifted left to clear the degeneration resistors
    set m1 [row [expr {$xmid - 4.0}] $y1 0 $items]
    set ry1 [dict get [lindex $m1 0] ry]
    foreach side {1 -1} { tabs_to_line $m1 VCG [expr {$y1 + $side * ($ry1 + 1.0)}] $side }
    dict set net rfin_high [bars_to_m4 $m1 even]
    dict set net outp_low [bars_to_m4 $m1 odd]

    # cg load, drains facing the cg stage below: plain, boosted and supply slices
    set a {pfet_01v8 x 8.7 0.15 3 CMG}
    set c {pfet_01v8 x 37.7 0.15 13 G3A}
    set b {pfet_01v8 x 5.8 0.15 2 G3B}
    set items {}
    set k 0
    foreach kind {a b c b c b a} {
        incr k
        set item [set $kind]
        lset item 1 m3$kind$k
        lappend items $item
    }
    # half a micron right, clear of the g3b riser at its left end
    set m3 [row [expr {$xmid + 0.5}] $y3 1 $items]
    set ry3 [dict get [lindex $m3 0] ry]
    foreach side {1 -1} {
        tabs_to_line $m3 CMG [expr {$y3 + $side * ($ry3 + 1.0)}] $side
        tabs_to_line $m3 G3B [expr {$y3 + $side * ($ry3 + 2.0)}] $side
    }
    # no room for a third line between the cg rows, so the supply slice takes its gate on top
    tabs_to_line $m3 G3A [expr {$y3 + $ry3 + 3.0}] 1
    bars_to_ring $m3 even 1
    dict set net outp_high [bars_to_m4 $m3 odd]
    dict set net vdd_m3 [bars_to_m5 $m3 even]

    foreach r {m4 m2 m5 m1 m3} y [list $y4 $y2 $y5 $y1 $y3] {
        set cells [set $r]
        set first [lindex $cells 0]
        set last [lindex $cells end]
        dict set net row_$r [list [expr {[dict get $first cx] - [dict get $first rx]}] $y [expr {[dict get $last cx] + [dict get $last rx]}] [dict get $first ry]]
    }
}

# lines, buses, rails, resistors and couplings around the rf rows
proc rf_wires {} {
    global dev net pins
    lassign [dict get $net row_m4] x4a y4 x4b
    lassign [dict get $net row_m2] x2a y2 x2b
    lassign [dict get $net row_m5] x5a y5 x5b
    lassign [dict get $net row_m1] x1a y1 x1b
    lassign [dict get $net row_m3] x3a y3 x3b
    set cmg_x 167.5
    set vb5_x 170.75
    set vcg_x 172.35

    # gate lines of the cs load
    foreach y [list [expr {$y4 - 3.08}] [expr {$y4 + 3.08}]] {
        hwire metal3 [expr {$x4a - 0.3}] [expr {$cmg_x + 0.25}] $y 0.5
        stack23 $cmg_x $y
    }
    foreach y [list [expr {$y4 - 4.08}] [expr {$y4 + 4.08}]] { hwire metal3 61.5 [expr {$x4b + 0.3}] $y 0.5 }
    vwire metal3 61.75 [expr {$y4 - 4.33}] [expr {$y4 + 4.33}] 0.5

    # gate lines of the cs stage
    foreach y [list [expr {$y2 - 3.035}] [expr {$y2 + 3.035}]] { hwire metal3 80.0 [expr {$x2b + 0.3}] $y 0.5 }
    vwire metal3 80.25 [expr {$y2 - 3.285}] [expr {$y2 + 3.285}] 0.5

    # sink and cg gate lines out to their columns
    foreach y [list [expr {$y5 - 3.035}] [expr {$y5 + 3.035}]] {
        hwire metal3 [expr {$x5a - 0.3}] [expr {$vb5_x + 0.25}] $y 0.5
    }
    vwire metal3 $vb5_x 0 [expr {$y5 + 3.285}] 0.5
    foreach y [list [expr {$y1 - 3.035}] [expr {$y1 + 3.035}]] {
        hwire metal3 [expr {$x1a - 0.3}] [expr {$vcg_x + 0.25}] $y 0.5
    }
    vwire metal3 $vcg_x 0 [expr {$y1 + 3.285}] 0.5

    # gate lines of the cg load
    foreach y [list [expr {$y3 - 3.28}] [expr {$y3 + 3.28}]] {
        hwire metal3 [expr {$x3a - 0.3}] [expr {$cmg_x + 0.25}] $y 0.5
        stack23 $cmg_x $y
    }
    foreach y [list [expr {$y3 - 4.28}] [expr {$y3 + 4.28}]] { hwire metal3 98.4 [expr {$x3b + 0.3}] $y 0.5 }

    # rf buses on metal4, each over a bar of its own net so that it crosses gate lines only where
    # a strap must, because a bus laid over the lines between rows added 37 fF of miller
    # capacitance to the boosted gates and 44 fF from rfin to the bias gates
    set yin [expr {$y5 + 0.65}]
    # the common-gate side draws its current along this bus from the pin at its west end, so
    # the bus is 2.15 um wide, short of the bias gate lines above it
    set risers [dict get $net rfin_high]
    set east [expr {[lindex $risers end 0] + 0.25}]
    rect metal4 9.0 [expr {$yin - 0.3}] $east [expr {$yin + 1.85}]
    foreach p $risers {
        lassign $p x y
        vwire metal4 $x $yin $y 0.5
    }
    set yon [expr {$y4 + 0.65}]
    hwire metal4 [expr {$x4a + 0.2}] 179.5 $yon 0.6
    foreach p [dict get $net outn_high] {
        lassign $p x y
        vwire metal4 $x $yon $y 0.5
    }
    set yop [expr {$y1 + 0.65}]
    hwire metal4 [expr {$x1a + 0.2}] 175.0 $yop 0.6
    foreach p [dict get $net outp_high] {
        lassign $p x y
        vwire metal4 $x $yop $y 0.5
    }
    set ysink [expr {$y5 - 0.65}]
    hwire metal4 [expr {$x5a + 0.2}] 163.85 $ysink 0.6
    dict set net buses [list $yin $yon $yop $ysink]

    # body ties of the sink and cg rows at their west ends
    foreach r {m5 m1} side {-1 1} {
        lassign [dict get $net row_$r] xa y xb ry
        set yt [expr {$y + $side * $ry}]
        tie15 [expr {$xa + 0.5}] $yt
        dict set net tie_$r [list [expr {$xa + 0.5}] $yt]
    }

    # cmg column on metal2, crossing the metal3 lines
    vwire metal2 $cmg_x 0 [expr {$y3 + 20.9}] 0.5

    # degeneration, two units beside the sink row
    foreach name {rdeg1 rdeg2} x {156.0 163.6} {
        lassign [res 5p73 $name $x $y5 8.98] rx top bottom
        set ring [expr {$y5 - 8.98 / 2.0 - 2.645}]
        head_array $x $top 1.5
        vwire metal4 $x $ysink $top 0.5
        vwire metal2 $x [expr {$ring - 0.16}] $bottom 0.28

        # bottom head straight up to the vss finger, shifted west to keep clear of the vdd trunk
        set xv [expr {$x - 0.6}]
        head_array $xv $bottom 1.5
        rect metal4 [expr {$xv - 1.6}] [expr {$bottom - 0.59}] [expr {$xv + 1.6}] [expr {$bottom + 0.59}]
        rect via4 [expr {$xv - 1.5}] [expr {$bottom - 0.59}] [expr {$xv + 1.5}] [expr {$bottom + 0.59}]
        rect metal5 [expr {$xv - 1.62}] [expr {$bottom - 0.9}] [expr {$xv + 1.62}] [expr {$bottom + 0.9}]
        dict lappend net vss_rdeg [list $xv $bottom]
        rect metal1 [expr {$x - 0.16}] [expr {$ring - 0.13}] [expr {$x + 0.16}] [expr {$ring + 0.13}]
        via via1 $x $ring
    }
    set ring [expr {$y5 - 8.98 / 2.0 - 2.645}]
    hwire metal1 [expr {$x2b - 0.3}] 153.0 [expr {$y2 + 2.035}] 0.23
    vwire metal1 152.9 [expr {$ring - 0.1}] [expr {$y2 + 2.15}] 0.23

    # boosted gate feed of the cs load, below its row
    lassign [res 1p41 rg4 67.5 33.0 11.8 n_guard 1] rx top bottom
    stack23 $rx $top
    vwire metal3 $rx $top [expr {$y4 - 4.08}] 0.5
    stack23 $rx $bottom
    # its line to cmg runs 0.9 um below the head, clear of outn's balance cap above it
    set yfeed [expr {$bottom - 0.9}]
    vwire metal3 $rx $yfeed $bottom 0.5
    hwire metal3 [expr {$rx - 0.25}] [expr {$cmg_x + 0.25}] $yfeed 0.5
    stack23 $cmg_x $yfeed
    set ring [expr {33.0 + 11.8 / 2.0 + 2.655}]
    vwire metal1 68.6 [expr {$ring - 0.115}] [expr {$y4 - 2.08}] 0.23

    # boosted gate feed of the cg load, above its row
    set yr 92.2
    lassign [res 1p41 rg3 126.0 $yr 11.8 n_guard 1] rx top bottom
    stack23 $rx $bottom
    vwire metal3 $rx [expr {$y3 + 4.28}] $bottom 0.5
    stack23 $rx $top
    hwire metal3 $rx [expr {$cmg_x + 0.25}] $top 0.5
    stack23 $cmg_x $top
    set ring [expr {$yr - 11.8 / 2.0 - 2.655}]
    vwire metal1 126.4 [expr {$y3 + 2.28}] [expr {$ring + 0.115}] 0.23

    # cs gate feed and coupling
    lassign [res 1p41 rcs 45.0 38.8 25.0] rx top bottom
    stack23 $rx $top
    vwire metal3 $rx $top $y2 0.5
    # 3 um strap from the ccs plate, because gm2 turns each ohm of gate feed into noise
    hwire metal3 33.0 80.5 $y2 3.0
    vwire metal2 $rx 0 $bottom 0.28
    dict set pins VB2 [list metal2 [expr {$rx - 0.14}] 0 [expr {$rx + 0.14}] 1.0]
    set ccs [mim ccs 20.0 66.6 30 27.78 3]
    # two more units below, their bottom-plate strip joined end to end with the upper column's
    mim ccs2 20.0 -6.85 30 27.78 2
    rect metal4 4.07 21.5 4.59 24.0
    rect metal3 33.0 [expr {$y2 - 0.25}] 35.75 [expr {$y2 + 0.25}]
    # bottom plates joined along their right edges too, so that no unit reaches the gate strap
    # only through the kit's 0.5 um strip on the far side
    rect metal3 34.5 -35.9 36.0 109.9

    # boosted coupling of the cs load and the inverter input coupling, above it
    set cb4 [mim cb4 20.0 131.0 30 16.5 2]
    set cin [mim cin 20.0 168.5 30 16.5 2]
    vwire metal4 15.0 -35.0 180.0 1.2
    # boosted gate feed 2 um wide, under the cs gate strap on metal2, on to the lower g4b line
    set ycb4 [expr {131.0 - 5.0}]
    hwire metal3 34.0 40.0 $ycb4 0.5
    hwire metal3 34.0 40.0 115.5 2.0
    rect metal3 34.5 113.7 36.0 148.3
    vwire metal3 39.0 58.3 [expr {$ycb4 + 0.25}] 2.0
    vwire metal2 39.0 52.9 59.7 2.0
    rect via2 38.1 58.4 39.9 59.5
    rect via2 38.1 53.0 39.9 53.8
    vwire metal3 39.0 [expr {$y4 - 4.58}] 53.9 2.0
    hwire metal3 39.0 61.5 [expr {$y4 - 4.08}] 1.0

    # boosted coupling of the cg load, its bottom plate on the g3b join
    set cb3 [mim cb3 80.0 106.0 30 16.5 2]
    vwire metal3 98.65 [expr {$y3 - 4.53}] 100.25 0.5
    hwire metal3 95.5 98.9 100.0 0.5
    dict set net cb3 $cb3

    # supply slice gate line on top of the cg load, over the rg3 feed on metal4
    set yg3a [expr {$y3 + 5.28}]
    set tab [lindex [dict get $dev m3c3 tabx] 0]
    rect metal3 [expr {$tab - 0.25}] [expr {$yg3a - 0.25}] 124.6 [expr {$yg3a + 0.55}]
    stack34w 124.6 $yg3a
    rect metal4 124.6 [expr {$yg3a - 0.25}] 131.0 [expr {$yg3a + 0.55}]
    stack34w 131.0 $yg3a
    hwire metal3 131.0 164.55 $yg3a 0.5

    # supply slice gate cap above the cg load, bottom plate strapped to a vss drop from the cg
    # stage ring
    set cg3a [mim cg3a 150.8 91.3 20 11.5 1 0]
    stack34w 150.0 $yg3a
    vwire metal4 150.0 $yg3a [expr {[lindex $cg3a 1] + 1.0}] 1.0
    lassign [dict get $net row_m1] xa y xb ry
    set ring [expr {$y + $ry}]
    hwire metal1 [expr {$xb - 0.3}] 138.81 $ring 0.23
    rect metal1 138.49 [expr {$ring - 0.13}] 138.81 [expr {$ring + 0.13}]
    via via1 138.65 $ring
    vwire metal2 138.65 [expr {$ring - 0.16}] 90.5 0.28
    stack23 138.65 90.5
    rect via3 137.45 90.34 139.45 90.66
    rect metal4 137.3 89.91 139.6 91.09
    m4_to_m5 138.65 90.5
    rect metal3 137.2 90.25 140.1 90.75

    # supply slice gate feed from the cmg line above
    lassign [res 0p35 rg3a 164.3 95.1 6] rx top bottom
    stack23 $rx $top
    vwire metal2 $rx $yg3a $bottom 0.28
    stack23 $rx $yg3a

    # outn's time-constant cap below the cs load, top plate up to the outn bus, bottom plate
    # down to the vdd bus
    # top edge kept at least 1.34 um below the cs load's lower gate line (capm.11), so it grows downward
    set cbaln [mim cbaln 150.0 34.8 30 15 1 0]
    vwire metal4 150.0 [expr {[lindex $cbaln 3] - 1.0}] $yon 0.5
    vwire metal4 165.67 5.5 30.0 0.5

    # outer rf pins
    dict set pins RFIN [list metal4 9.5 [expr {$yin - 0.3}] 11.5 [expr {$yin + 0.3}]]
    dict set pins VCG [list metal3 [expr {$vcg_x - 0.25}] 0 [expr {$vcg_x + 0.25}] 1.0]
    dict set pins VB5 [list metal3 [expr {$vb5_x - 0.25}] 0 [expr {$vb5_x + 0.25}] 1.0]
    dict set pins CMG [list metal2 [expr {$cmg_x - 0.25}] 0 [expr {$cmg_x + 0.25}] 1.0]
    dict set pins SINK [list metal4 158.0 [expr {$ysink - 0.3}] 160.0 [expr {$ysink + 0.3}]]
    dict set net cin $cin
    dict set net cb3_y 110.0
}

# feedforward inverter above the cg load, with its feed, bypass and feedback resistor
proc inverter {} {
    global dev net pins
    set xmid 116.0
    set yn 106.0
    set yp 114.2
    set yc 125.0

    # lvt pair and diode load
    set nrow [row $xmid $yn 0 [list {nfet_01v8_lvt xmn 60 0.15 24 INVG} {nfet_01v8_lvt xmd 13 0.15 5 INVO}]]
    set ryn [dict get [lindex $nrow 0] ry]
    foreach side {1 -1} {
        tabs_to_line $nrow INVG [expr {$yn + $side * ($ryn + 1.0)}] $side
        tabs_to_line $nrow INVO [expr {$yn + $side * ($ryn + 2.0)}] $side
    }
    bars_to_ring $nrow even -1
    set invo_low [bars_to_m4 $nrow odd]
    low_gain_diode [expr {$yn - $ryn - 2.0}]
    set xmn [lindex $nrow 0]
    set xmd [lindex $nrow 1]
    set nleft [expr {[dict get $xmn cx] - [dict get $xmn rx]}]
    set nright [expr {[dict get $xmd cx] + [dict get $xmd rx]}]
    foreach side {1 -1} {
        hwire metal3 101.5 [expr {$nright + 0.3}] [expr {$yn + $side * ($ryn + 1.0)}] 0.5
        hwire metal3 [expr {[dict get $xmd cx] - [dict get $xmd rx] - 0.3}] [expr {$nright + 1.45}] [expr {$yn + $side * ($ryn + 2.0)}] 0.5
    }
    vwire metal3 [expr {$nright + 1.2}] [expr {$yn - $ryn - 2.25}] [expr {$yn + $ryn + 2.25}] 0.5
    stack34 [dict get $xmd cx] [expr {$yn + $ryn + 2.0}]

    # lvt pfet, its well on its own source
    set prow [row $xmid $yp 1 [list {pfet_01v8_lvt xmp 45 0.35 18 INVG}]]
    set ryp [dict get [lindex $prow 0] ry]
    set xmp [lindex $prow 0]
    foreach side {1 -1} {
        set y [expr {$yp + $side * ($ryp + 1.0)}]
        tabs_to_line $prow INVG $y $side
        hwire metal3 101.75 [expr {[dict get $xmp cx] + [dict get $xmp rx] + 0.3}] $y 0.5
    }
    bars_to_ring $prow even 1
    set invo_high [bars_to_m4 $prow odd]
    set feed_low [bars_to_m4 $prow even]

    # current feed
    set crow [row $xmid $yc 1 [list {pfet_01v8 xmcs 80 0.5 8 VPB}]]
    set ryc [dict get [lindex $crow 0] ry]
    set xmcs [lindex $crow 0]
    set cright [expr {[dict get $xmcs cx] + [dict get $xmcs rx]}]
    foreach side {1 -1} {
        set y [expr {$yc + $side * ($ryc + 1.0)}]
        tabs_to_line $crow VPB $y $side
        hwire metal3 [expr {[dict get $xmcs cx] - [dict get $xmcs rx] - 0.3}] [expr {$cright + 1.45}] $y 0.5
    }
    vwire metal3 [expr {$cright + 1.2}] [expr {$yc - $ryc - 1.25}] 192.0 0.5
    dict set pins VPB [list metal3 [expr {$cright + 0.95}] 191.0 [expr {$cright + 1.45}] 192.0]
    bars_to_ring $crow even 1
    set feed_high [bars_to_m4 $crow odd]

    # invo: drains, diode gate, boost coupling and feedback resistor on one metal4 bus
    set yo 110.0
    hwire metal4 82.0 [expr {$nright + 0.2}] $yo 1.0
    foreach p [concat $invo_low $invo_high] {
        lassign $p x y
        vwire metal4 $x [expr {min($y, $yo)}] [expr {max($y, $yo)}] 0.5
    }

    # feed: pfet source, feed drain and the bypass
    set yf [expr {($yp + $yc) / 2.0 - 0.9}]
    set cfeed [mim cfeed 150.0 150.0 30 27.78 3 0]
    lassign $cfeed fx1 fy1 fx2 fy2
    hwire metal4 [expr {[dict get $xmp cx] - 5.0}] [expr {$fx1 + 4.0}] $yf 1.0
    foreach p [concat $feed_low $feed_high] {
        lassign $p x y
        vwire metal4 $x [expr {min($y, $yf)}] [expr {max($y, $yf)}] 0.5
    }
    vwire metal4 [expr {$fx1 + 3.5}] $yf [expr {$fy1 + 2.0}] 1.0

    # feedback resistor to the invf pin
    lassign [res 0p69 xrf 104.5 160.0 41.4] rx top bottom
    stack24 $rx $bottom
    vwire metal4 $rx $yo $bottom 0.5
    dict set pins INVF [list metal2 [expr {$rx - 0.14}] $top [expr {$rx + 0.14}] [expr {$top + 0.5}]]

    # invg: from the input coupling to both gates
    lassign [dict get $net cin] cx1 cy1 cx2 cy2
    set yg 160.0
    hwire metal3 35.5 102.5 $yg 2.0
    rect metal3 101.0 [expr {$yn - $ryn - 1.5}] 102.5 $yg
    dict set pins INVG [list metal3 60.0 [expr {$yg - 0.25}] 61.0 [expr {$yg + 0.25}]]

    # supplies: sources up to the metal5 fingers, bypass bottom plate to vss
    dict set net vss_inv [bars_to_m5 $nrow even]
    dict set net vdd_inv [bars_to_m5 $crow even]
    set xb 142.0
    vwire metal3 $xb [expr {$yn - $ryn - 0.25}] [expr {$fy1 - 0.2}] 0.5
    stack23 $xb [expr {$yn - $ryn}]
    hwire metal1 [expr {$nright - 0.1}] [expr {$xb + 0.16}] [expr {$yn - $ryn}] 0.23
    rect metal1 [expr {$xb - 0.16}] [expr {$yn - $ryn - 0.13}] [expr {$xb + 0.16}] [expr {$yn - $ryn + 0.13}]
    via via1 $xb [expr {$yn - $ryn}]
    set yv [lindex [dict get $net vss_inv] 0 1]
    rect via3 [expr {$xb - 0.16}] [expr {$yv - 1.0}] [expr {$xb + 0.16}] [expr {$yv + 1.0}]
    rect metal4 [expr {$xb - 0.59}] [expr {$yv - 1.1}] [expr {$xb + 0.59}] [expr {$yv + 1.1}]
    m4_to_m5 $xb $yv
    dict set net cfeed_vss [list $xb [lindex [dict get $net vss_inv] 0 1]]
    dict set net invo [list metal4 90.0 [expr {$yo - 0.5}] 92.0 [expr {$yo + 0.5}]]
}

# the inverter's low-gain diode and its series switch in one lvt row below the pair, the diode
# in xmd's finger width so that their ratio holds, the switch under xmd so that invo's line
# grows by a few microns only; yline is the lower invo gate line
proc low_gain_diode {yline} {
    global pins
    set cy [expr {$yline - 1.0 - (2.6 / 2.0 + 0.785)}]
    set drow [row 112.5 $cy 0 [list {nfet_01v8_lvt xmdl 52 0.15 20 INVL} {nfet_01v8_lvt xmsdl 40 0.15 16 GLOI}]]
    lassign $drow xmdl xmsdl
    set ry [dict get $xmdl ry]
    set yup [expr {([lindex [dict get $xmdl odd] 1] + [lindex [dict get $xmdl odd] 3]) / 2.0}]
    set ylow [expr {([lindex [dict get $xmsdl even] 1] + [lindex [dict get $xmsdl even] 3]) / 2.0}]

    # diode: gate tab joined to its drain bar, sources to the ring and up to the vss finger
    set xt [lindex [dict get $xmdl tabx] 0]
    rect metal2 [expr {$xt - 0.13}] [lindex [dict get $xmdl odd] 3] [expr {$xt + 0.13}] [lindex [dict get $xmdl taby] 0]
    bars_to_ring [list $xmdl] even -1
    set vss [bars_to_m5 [list $xmdl] even]
    set x1 [expr {[lindex $vss 0 0] - 0.8}]
    set x2 [expr {[lindex $vss end 0] + 0.8}]
    rect metal5 $x1 [expr {[lindex $vss 0 1] - 0.8}] $x2 [expr {$yline + 2.0}]

    # diode drains to the switch's end strips, two cuts a level for the diode's current
    set xa [expr {[dict get $xmdl cx] + 1.5}]
    set xb [expr {[dict get $xmdl cx] - 2.76}]
    set xc [expr {[dict get $xmsdl cx] - [dict get $xmsdl rx] - 0.2}]
    set xd [expr {[dict get $xmsdl cx] - 1.6}]
    set xe [expr {[dict get $xmsdl cx] + 2.9}]
    foreach x [list $xa $xb] { stack23 $x $yup }
    foreach x [list $xd $xe] { stack23 $x $ylow }
    hwire metal3 [expr {$xb - 0.25}] [expr {$xc + 0.25}] $yup 0.5
    vwire metal3 $xc $ylow $yup 0.5
    hwire metal3 [expr {$xc - 0.25}] [expr {$xe + 0.25}] $ylow 0.5

    # switch's inner strips up to the invo line, which runs west from xmd's tab
    set yin [expr {([lindex [dict get $xmsdl odd] 1] + [lindex [dict get $xmsdl odd] 3]) / 2.0}]
    set xf [expr {[dict get $xmsdl cx] - 2.6}]
    set xg [expr {[dict get $xmsdl cx] + 2.4}]
    foreach x [list $xf $xg] {
        stack23 $x $yin
        vwire metal3 $x $yin $yline 0.5
    }
    hwire metal3 [expr {$xf - 0.25}] 121.5 $yline 0.5

    # gate east, over rg3's head line on metal4, and up the east side to its pin on the top edge
    set yg [expr {$cy - $ry - 1.0}]
    tabs_to_line $drow GLOI $yg -1
    hwire metal3 [expr {[lindex [dict get $xmsdl tabx] 0] - 0.25}] 128.25 $yg 0.5
    stack34 128.0 $yg
    vwire metal4 128.0 $yg [expr {$yline - 1.0}] 0.5
    stack34 128.0 [expr {$yline - 1.0}]
    vwire metal3 128.0 [expr {$yline - 1.0}] 192.0 0.5
    dict set pins GLOI [list metal3 127.75 191.0 128.25 192.0]
}

# local helpers, in um from the region's lower-left corner
proc cm_abs {x y} {
    global cm_origin
    return [list [expr {[lindex $cm_origin 0] + $x}] [expr {[lindex $cm_origin 1] + $y}]]
}

proc cm_rect {layer x1 y1 x2 y2} {
    rect $layer {*}[cm_abs $x1 $y1] {*}[cm_abs $x2 $y2]
}

proc cm_via {layer x y} { via $layer {*}[cm_abs $x $y] }
proc cm_via1v {x y} { via1v {*}[cm_abs $x $y] }
proc cm_stack24 {x y} { stack24 {*}[cm_abs $x $y] }
proc cm_stack34 {x y} { stack34 {*}[cm_abs $x $y] }

# metal1 to metal4 at one point
proc cm_stack14 {x y} {
    cm_via1v $x $y
    cm_stack24 $x $y
}

proc cm_mos {gen name cx cy w l nf {flip 0}} {
    mos $gen $name {*}[cm_abs $cx $cy] $w $l $nf $flip
}

proc cm_place {gen name x y args} {
    place $gen $name {*}[cm_abs $x $y] {*}$args
}

# metal4 from the net's channel track to x at height y
proc cm_line {net x y} {
    global cm_tracks cm_spans
    set tx [dict get $cm_tracks $net]
    cm_rect metal4 [expr {min($tx, $x) - 0.25}] [expr {$y - 0.25}] [expr {max($tx, $x) + 0.25}] [expr {$y + 0.25}]
    cm_stack34 $tx $y
    if {[dict exists $cm_spans $net]} {
        lassign [dict get $cm_spans $net] low high
        dict set cm_spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set cm_spans $net [list $y $y]
    }
}

# stacks on a device's metal2 and their line to the channel
proc cm_tap {net y args} {
    set far 0
    foreach x $args {
        cm_stack24 $x $y
        set far [expr {max($far, $x)}]
    }
    cm_line $net $far $y
}

# gate tab carried out of the ring on metal2 to a stack at height y
proc cm_gate {x tab y} {
    cm_rect metal2 [expr {$x - 0.14}] [expr {min($tab, $y) - 0.16}] [expr {$x + 0.14}] [expr {max($tab, $y) + 0.16}]
    cm_stack24 $x $y
}

# mim array. The kit brings both plates out on metal4 at the top and bottom edges, so the
# top plates go by fingers to a bar clear of those ends and the bottom plates by a metal3 sheet
# with via3 at height ybot below the array
proc cm_mim {name cx cy w l nx ny ybot ybar xbar} {
    cm_place cap_mim_m3_1 $name $cx $cy w $w l $l nx $nx ny $ny
    set pitch [expr {$w + 3.06}]
    set hx [expr {($nx * $pitch - 1.2) / 2.0}]
    set hy [expr {$ny * ($l + 1.6) / 2.0}]
    set left [expr {$cx - $hx}]
    set right [expr {$cx + $hx}]
    cm_rect metal3 $left [expr {$ybot - 0.3}] $right [expr {$cy + $hy - 0.6}]
    for {set x [expr {$left + 1.0}]} {$x < $right - 0.5} {set x [expr {$x + 4.0}]} {
        cm_via via3 $x $ybot
    }
    set last 0
    for {set k 0} {$k < $nx} {incr k} {
        set x [expr {$left + $w / 2.0 - 0.06 + $k * $pitch}]
        cm_rect metal4 $x [expr {$cy + $hy - 0.1}] [expr {$x + 0.52}] [expr {$ybar + 0.3}]
        set last [expr {$x + 0.52}]
    }
    if {$xbar ne ""} {
        cm_rect metal4 $xbar $ybar $last [expr {$ybar + 0.6}]
    }
    return [list $left [expr {$cy - $hy}] $right [expr {$cy + $hy}]]
}

proc cm_block {x0 y0} {
    global cm_origin cm_tracks cm_spans
    set cm_origin [list $x0 $y0]
    set cm_spans {}

    # channel tracks on metal3
    set cm_tracks {}
    set k 0
    foreach net {VSS VDD IREF TAIL VREP OUTN OUTP CMO DIODE CLAMP FC VTAIL MID ENA FCB} {
        dict set cm_tracks $net [expr {2.0 + $k}]
        incr k
    }

    # nfet row: clamp, preset switch, tail, then the input pair as A B B A between dummies
    set yn 13.5
    set ry 5.785
    cm_mos nfet_01v8_lvt cm_mclamp 22.05 $yn 20 0.15 2
    cm_mos nfet_01v8 cm_mfcn 25.13 $yn 40 0.15 4
    cm_mos nfet_01v8 cm_mtail 29.02 $yn 20 1 2 1
    # every neighbour keeps 0.5 um between ring centre lines, same gate or not, because
    # abutted rings bring the corner contacts of the two cells too close (mcon.2, met1.2)
    set dummies {32.345 50.815}
    set halfa {35.565 47.595}
    set halfb {39.575 43.585}
    foreach x $dummies side {left right} {
        cm_mos nfet_01v8_lvt cm_min_dummy_$side $x $yn 10 0.5 1
    }
    foreach x $halfa side {left right} {
        cm_mos nfet_01v8_lvt cm_min1_$side $x $yn 30 0.5 3
    }
    foreach x $halfb side {left right} {
        cm_mos nfet_01v8_lvt cm_min2_$side $x $yn 30 0.5 3
    }

    # ground rail on the top ring sides
    set rail [expr {$yn + $ry + 0.145}]
    cm_rect metal1 20.0 [expr {$yn + $ry - 0.115}] 52.1 [expr {$yn + $ry + 0.4}]
    cm_stack14 20.4 $rail
    cm_line VSS 20.4 $rail

    # dummies: gate, drain and source on the rail
    foreach x $dummies {
        cm_rect metal2 [expr {$x - 0.3}] [expr {$yn - 0.2}] [expr {$x + 0.3}] [expr {$yn + 0.2}]
        cm_rect metal2 [expr {$x - 0.13}] [expr {$yn - 5.4}] [expr {$x + 0.13}] [expr {$yn - 4.9}]
        cm_rect metal2 [expr {$x - 0.13}] [expr {$yn + 4.9}] [expr {$x + 0.13}] [expr {$rail + 0.16}]
        cm_via1v $x $rail
    }

    # tail source up to the rail
    cm_rect metal2 27.88 [expr {$yn + 4.9}] 28.16 [expr {$rail + 0.16}]
    cm_via1v 28.02 $rail

    # nfet drains and sources
    cm_tap OUTP [expr {$yn + 0.6}] 22.05
    cm_tap CMO [expr {$yn + 1.5}] 25.13 {*}$halfb
    cm_tap DIODE [expr {$yn + 2.4}] {*}$halfa
    cm_tap OUTN [expr {$yn - 0.6}] 22.05
    cm_tap VREP [expr {$yn - 1.5}] 25.13
    cm_tap TAIL [expr {$yn - 2.4}] 29.02 {*}$halfa {*}$halfb

    # nfet gates, the second half of the pair from below
    set tab [expr {$yn + 5.32}]
    foreach net {CLAMP FC VTAIL} x {22.05 25.13 29.02} y {20.5 21.4 22.3} {
        cm_gate $x $tab $y
        cm_line $net $x $y
    }
    foreach x $halfa { cm_gate $x $tab 23.2 }
    cm_line MID [lindex $halfa end] 23.2
    foreach x $halfb { cm_gate $x [expr {$yn - 5.32}] 6.5 }
    cm_line IREF [lindex $halfb end] 6.5

    # pfet row in one well: power-down switch, preset switch, replica, mirror pair
    set yp 30.5
    cm_mos pfet_01v8 cm_moff 21.79 $yp 2 0.15 1
    cm_mos pfet_01v8 cm_mfcp 24.61 $yp 40 0.15 4
    cm_mos pfet_01v8 cm_mrep 28.17 $yp 40 0.15 4
    cm_mos pfet_01v8 cm_mp1 30.99 $yp 4 0.15 1
    cm_mos pfet_01v8 cm_mp2 33.07 $yp 4 0.15 1
    cm_rect nwell 20.735 [expr {$yp - 6.095}] 34.125 [expr {$yp + 6.095}]

    # supply rail on the lower ring sides, small rings joined to it
    set bottom [expr {$yp - 5.83}]
    cm_rect metal1 20.0 [expr {$bottom - 0.4}] 34.1 [expr {$bottom + 0.115}]
    set vrail [expr {$bottom - 0.14}]
    cm_stack14 20.4 $vrail
    cm_line VDD 20.4 $vrail
    foreach x {21.79 30.99 33.07} half {1.83 2.83 2.83} {
        cm_rect metal1 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$yp - $half + 0.05}]
    }

    # replica and mirror diode: gate tab down to the drain bar, mirror gates joined
    cm_rect metal2 28.04 [expr {$yp + 4.9}] 28.30 [expr {$yp + 5.75}]
    cm_rect metal2 30.86 [expr {$yp + 1.9}] 31.12 [expr {$yp + 2.75}]
    cm_rect metal2 30.86 [expr {$yp + 2.205}] 33.2 [expr {$yp + 2.525}]

    # pfet drains, sources and gates
    cm_tap CMO [expr {$yp + 0.6}] 21.79 24.61 33.07
    cm_tap DIODE [expr {$yp + 1.5}] 30.99
    cm_tap VREP [expr {$yp + 2.4}] 28.17
    cm_tap VDD [expr {$yp - 0.6}] 21.79 28.17 30.99 33.07
    cm_tap VREP [expr {$yp - 1.5}] 24.61
    cm_gate 21.79 [expr {$yp + 1.365}] 37.1
    cm_line ENA 21.79 37.1
    cm_gate 24.61 [expr {$yp + 5.365}] 38.0
    cm_line FCB 24.61 38.0

    # sense resistors: dummy, rs2a, rs1, rs2b, dummy
    set yr 44.6
    cm_place res_high_po_5p73 cm_rsense 37.1 $yr l 5.77 nx 5 viagt 100 viagb 100
    set units {24.68 30.89 37.1 43.31 49.52}
    foreach x [list [lindex $units 0] [lindex $units 4]] {
        cm_rect metal1 [expr {$x - 1.0}] [expr {$yr + 4.8}] [expr {$x + 1.0}] [expr {$yr + 5.5}]
        cm_rect metal1 [expr {$x - 1.0}] [expr {$yr - 5.5}] [expr {$x + 1.0}] [expr {$yr - 4.8}]
    }
    foreach x [lrange $units 1 3] { cm_stack14 $x 48.0 }
    cm_line MID [lindex $units 3] 48.0
    cm_stack14 [lindex $units 0] 49.0
    cm_line VSS [lindex $units 0] 49.0
    cm_stack14 [lindex $units 2] 41.2
    cm_line OUTP [lindex $units 2] 41.2
    foreach x [list [lindex $units 1] [lindex $units 3]] { cm_stack14 $x 40.3 }
    cm_line OUTN [lindex $units 3] 40.3

    # reference resistor, bottom end on the ground line of the caps
    set xref 55.5
    cm_place res_high_po_0p69 cm_rref $xref 46.4 l 83.8 viagt 100 viagb 100
    cm_rect metal1 [expr {$xref - 0.29}] 1.8 [expr {$xref + 0.29}] 2.5
    cm_stack14 $xref 3.5
    cm_stack14 $xref 89.3
    cm_line IREF $xref 89.3

    # reference filter cap under the reference line
    cm_mim cm_cref 36.93 70.6 30 16.5 1 2 51.3 89.05 ""
    cm_line VSS 52.0 51.3

    # bypass and dominant-pole caps, away from the transistors
    set yc 58.5
    cm_mim cm_cmid 85.71 $yc 24.75 24.75 2 4 3.5 111.55 [dict get $cm_tracks MID]
    cm_mim cm_cc 170.44 $yc 25 25 4 4 4.65 112.65 [dict get $cm_tracks CMO]
    cm_line VSS 112.5 3.5
    cm_line VDD 225.5 4.65
    # the 20 pF cap holds CMG to VDD at rf; its VDD plate is a metal3 sheet fed by the 0.5 um
    # metal4 line, about 11 ohm at 0.047 ohm/sq west of the array. West of the caps the
    # line is widened between the VSS line and Cmid and strapped to the vdd trunk on metal5 (under
    # the arrays the caps' metal4 leaves no room for via4)
    cm_rect metal4 3.5 4.05 114.5 5.5
    for {set x 10.0} {$x < 114.0} {set x [expr {$x + 8.0}]} {
        cm_via via4 $x 4.775
    }
    cm_rect metal5 -12.0 3.65 114.5 5.65
    cm_line MID 99.0 111.85
    cm_line CMO 211.8 112.95

    # pin stubs on the left edge
    set pins {}
    set heights [list 12.9 11.1 12.0 15.0 6.5 $rail 20.5 21.4 22.3 23.2 $vrail 37.1 38.0 95.0]
    foreach net {OUTN TAIL VREP CMO IREF VSS CLAMP FC VTAIL MID VDD ENA FCB OUTP} y $heights {
        cm_rect metal3 0 [expr {$y - 0.25}] 1.0 [expr {$y + 0.25}]
        cm_stack34 0.5 $y
        cm_line $net 0.5 $y
        dict set pins $net [list metal3 {*}[cm_abs 0 [expr {$y - 0.25}]] {*}[cm_abs 1.0 [expr {$y + 0.25}]]]
    }

    # channel tracks over the span of their lines
    dict for {net span} $cm_spans {
        set x [dict get $cm_tracks $net]
        cm_rect metal3 [expr {$x - 0.25}] [expr {[lindex $span 0] - 0.25}] [expr {$x + 0.25}] [expr {[lindex $span 1] + 0.25}]
    }
    return $pins
}

# low-gain mode: source switches of the cs side below its load, output shunt and outp's cap
# below the common-mode region, gate pins on the bottom edge
proc gain_step {} {
    global dev net pins
    set ::wide_trim 0.14
    lassign [dict get $net buses] yin yon yop ysink

    # switched m2 cells: sources on a metal4 strip over the row, west and down past the load
    set points [dict get $net sb2]
    set xs {}
    foreach p $points { lappend xs [lindex $p 0] }
    set east [expr {[tcl::mathfunc::max {*}$xs] + 0.45}]
    # below the body ties at the west ends of the sink and cg rows
    rect metal4 59.0 56.5 $east 59.9
    rect metal4 59.0 20.0 63.0 59.9

    # m2 source switch, 800 um in 10 um fingers, drains up to the strip, sources to the vss trunk
    set sw [row 82.0 14.0 0 [list {nfet_01v8 msn 800 0.15 80 GLOB}]]
    tabs_to_line $sw GLOB 7.2 -1
    hwire metal3 [expr {[dict get [lindex $sw 0] cx] - [dict get [lindex $sw 0] rx]}] 105.25 7.2 0.5
    bars_to_ring $sw even -1
    foreach p [bars_to_m4 $sw odd stack24w] {
        lassign $p x y
        vwire metal4 $x $y 21.5 0.9
    }
    rect metal4 59.0 20.0 102.0 21.5
    set vss [bars_to_m5 $sw even]
    set x2 [expr {[lindex $vss end 0] + 0.8}]
    rect metal5 50.0 9.5 $x2 13.5
    dict set pins GLOB [list metal3 104.75 0 105.25 1.0]
    vwire metal3 105.0 0 7.45 0.5

    # m4 source switch, 900 um in 10 um fingers, drains up to the switched cells' strap
    set sw [row 96.0 31.0 0 [list {pfet_01v8 msp 900 0.15 90 GLO}]]
    tabs_to_line $sw GLO 24.2 -1
    hwire metal3 [expr {[dict get [lindex $sw 0] cx] - [dict get [lindex $sw 0] rx]}] 120.25 24.2 0.5
    bars_to_ring $sw even -1
    set strap [dict get $net sb4]
    set ys {}
    foreach p $strap { lappend ys [lindex $p 1] }
    set ystrap [tcl::mathfunc::min {*}$ys]
    foreach p [bars_to_m4 $sw odd stack24w] {
        lassign $p x y
        vwire metal4 $x $y [expr {$ystrap - 2.0}] 0.9
        m4_to_m5 $x [expr {$ystrap - 2.0}]
    }
    set vdd [bars_to_m5 $sw even]
    set x1 [expr {[lindex $vdd 0 0] - 0.8}]
    set x2 [expr {[lindex $vdd end 0] + 0.8}]
    rect metal5 $x1 21.5 $x2 [expr {[lindex $vdd 0 1] + 0.8}]
    rect metal5 $x2 21.5 167.0 24.5
    dict set pins GLO [list metal3 119.75 0 120.25 1.0]
    vwire metal3 120.0 0 24.45 0.5

    # gate line east to the shunt and outp's cap, over the bottom buses on metal4, past the
    # common-mode columns on metal3
    stack34 120.0 4.5
    hwire metal4 120.0 187.25 4.5 0.5
    stack34 187.0 4.5
    hwire metal3 186.75 300.25 4.5 0.5

    # vss along the bottom bus, east under the common-mode region
    hwire metal4 181.0 300.0 3.0 1.0

    # outp down a metal3 column beside the vdd trunk, outn down its join column, both wide
    # because they are in series with the 127 ohm shunt
    stack34 174.0 $yop
    vwire metal3 174.0 14.0 $yop 1.5
    stack34 174.0 14.0
    rect metal4 173.75 13.4 240.0 16.4
    vwire metal4 179.25 37.5 $yon 1.0
    rect metal4 179.0 36.6 240.0 39.0

    # shunt: seven sense units a side, outp to shp below, shn to outn above
    foreach k {0 1 2 3 4 5 6} {
        set x [expr {192.0 + 7.6 * $k}]
        lassign [res 5p73 rdp$k $x 20.0 5.77] rx top bottom
        stack24 $rx $bottom
        stack23 $rx $top
        lassign [res 5p73 rdn$k $x 33.0 5.77] rx top bottom
        stack23 $rx $bottom
        stack24 $rx $top
    }
    set shp_y [expr {20.0 + 5.77 / 2.0 + 1.0}]
    set shn_y [expr {33.0 - 5.77 / 2.0 - 1.0}]

    # shunt switch, native 3.3 V device for drive at the output common mode
    set sd [row 254.0 26.5 0 [list {nfet_03v3_nvt msd 200 0.5 20 GLO}]]
    set d [lindex $sd 0]
    tabs_to_line $sd GLO 19.5 -1
    bars_to_m4 $sd even stack23
    bars_to_m4 $sd odd stack23
    set east [expr {[dict get $d cx] + [dict get $d rx]}]
    hwire metal3 191.0 $east $shp_y 1.5
    hwire metal3 191.0 $east $shn_y 1.5
    set xg [expr {[dict get $d cx] - [dict get $d rx] - 1.0}]
    hwire metal3 [expr {$xg - 0.25}] $east 19.5 0.5
    vwire metal3 $xg 4.5 19.75 0.5

    # outp's low-gain cap, its bottom plate switched to vss
    set cx [mim cx 280.0 19.0 20 20 1 0]
    rect metal4 240.0 13.4 [expr {[lindex $cx 0] + 1.0}] 16.4
    set sx [row 297.0 14.0 0 [list {nfet_01v8 msx 40 0.15 16 GLO}]]
    tabs_to_line $sx GLO 10.97 -1
    vwire metal3 300.0 4.5 11.22 0.5
    hwire metal3 [expr {[dict get [lindex $sx 0] cx] - [dict get [lindex $sx 0] rx]}] 300.25 10.97 0.5
    bars_to_ring $sx even -1
    foreach p [bars_to_m4 $sx even] {
        lassign $p x y
        vwire metal4 $x 3.0 $y 0.5
    }
    foreach p [bars_to_m4 $sx odd stack23] {
        lassign $p x y
        hwire metal3 [lindex $cx 4] $x $y 0.5
    }
    unset ::wide_trim
}

# connections between the rf part and the common-mode region, bottom-edge pins
proc join_regions {x0 y0 cm} {
    global pins net
    lassign [dict get $net buses] yin yon yop ysink
    lassign [lrange [dict get $cm OUTN] 1 end] sx1 sy1 sx2 sy2
    set y [expr {($sy1 + $sy2) / 2.0}]
    hwire metal4 179.0 [expr {$x0 + 0.75}] $y 0.5
    vwire metal4 179.25 $yon $y 0.5
    lassign [lrange [dict get $cm OUTP] 1 end] sx1 sy1 sx2 sy2
    set y [expr {($sy1 + $sy2) / 2.0}]
    set xj [expr {$x0 - 11.5}]
    vwire metal4 $xj [expr {$yop - 0.3}] $y 0.6
    hwire metal4 [expr {$xj - 0.3}] [expr {$x0 + 0.75}] $y 0.5
    dict set pins OUTP [list metal4 170.0 [expr {$yop - 0.3}] 172.0 [expr {$yop + 0.3}]]
    dict set pins OUTN [list metal4 170.0 [expr {$yon - 0.3}] 172.0 [expr {$yon + 0.3}]]

    # one column a net down to the bottom edge, the highest stub leftmost
    set column [expr {$x0 - 10.5}]
    foreach name {FCB ENA VDD VTAIL FC CLAMP VSS CMO VREP IREF} {
        lassign [lrange [dict get $cm $name] 1 end] sx1 sy1 sx2 sy2
        set y [expr {($sy1 + $sy2) / 2.0}]
        hwire metal3 [expr {$column - 0.25}] $x0 $y 0.5
        vwire metal3 $column 0 [expr {$y + 0.25}] 0.5
        if {$name ni {VDD VSS}} { dict set pins $name [list metal3 [expr {$column - 0.25}] 0 [expr {$column + 0.25}] 1.0] }
        dict set pins column_$name $column
        set column [expr {$column + 1.0}]
    }

    # supply buses along the bottom
    set vss [dict get $pins column_VSS]
    set vdd [dict get $pins column_VDD]
    hwire metal4 52.4 [expr {$vss + 0.25}] 3.0 1.0
    stack34 $vss 3.0
    m4_to_m5 53.0 3.0
    hwire metal4 165.4 [expr {$vdd + 0.25}] 6.0 1.0
    stack34 $vdd 6.0
    m4_to_m5 170.0 6.0
    dict unset pins column_VSS
    foreach name {FCB ENA VDD VTAIL FC CLAMP CMO VREP IREF} { dict unset pins column_$name }
}

# metal5 trunks over the whole height, vss on the west and vdd on the east, with a finger over
# each row that carries supply current. The pins sit at the south ends, where the macro's straps
# arrive nearest the rf rows; the bias and the logic block tap the trunks further north.
proc supply_network {} {
    global net pins
    set vss {38.5 58.0}
    set vdd {166.3 174.0}
    rect metal5 [lindex $vss 0] -36.0 [lindex $vss 1] 194.0
    rect metal5 [lindex $vdd 0] -36.0 [lindex $vdd 1] 194.0
    # wider below the rf rows, where the cm columns are the only wires underneath
    rect metal5 [lindex $vdd 1] -36.0 185.5 44.0

    finger [dict get $net vdd_m4] [lindex $vdd 0] 6.0
    finger [dict get $net vdd_m3] [lindex $vdd 0]
    finger [dict get $net vdd_inv] [lindex $vdd 0]

    # cs stage and the degeneration units on one finger
    set strap [finger [concat [dict get $net vss_m2] [dict get $net vss_rdeg]] [lindex $vss 1] 6.0]

    # switched cs load cells on a strap of their own, down to the switch below
    set xs {}
    set ys {}
    foreach p [dict get $net sb4] { lappend xs [lindex $p 0]; lappend ys [lindex $p 1] }
    set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$y - 3.0}] [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$y + 3.0}]
    set top [lindex $strap 3]
    foreach r {m5 m1} {
        lassign [dict get $net tie_$r] x y
        rect metal5 [expr {$x - 0.8}] [expr {$top - 0.1}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    }

    # inverter finger, on to the bypass and the supply slice gate cap
    set strap [finger [concat [dict get $net vss_inv] [list [dict get $net cfeed_vss]]] [lindex $vss 1]]
    rect metal5 137.85 89.7 139.45 [expr {[lindex $strap 1] + 0.1}]

    dict set pins VSS [list metal5 [lindex $vss 0] -36.0 [lindex $vss 1] -34.0]
    dict set pins VDD [list metal5 [lindex $vdd 0] -36.0 [lindex $vdd 1] -34.0]
}

load core
snap internal
set dev {}
set net {}
set pins {}
rf_rows 114.0
rf_wires
gain_step
inverter
set x0 186.0
set y0 39.25
set cm [cm_block $x0 $y0]
join_regions $x0 $y0 $cm
supply_network

foreach name {SINK} { probe_label $name {*}[dict get $pins $name]; dict unset pins $name }
probe_label INVO {*}[dict get $net invo]
probe_label MID {*}[lrange [dict get $cm MID] 0 end]
probe_label TAIL {*}[lrange [dict get $cm TAIL] 0 end]
foreach name {VDD VSS RFIN OUTP OUTN CMO CMG INVF INVG VCG VB5 VB2 VPB VTAIL IREF VREP ENA FC FCB CLAMP GLO GLOB GLOI} {
    pin $name {*}[dict get $pins $name]
}

select top cell
writeall force
gds write core.gds

puts "core drawn: [box values]"
quit -noprompt
