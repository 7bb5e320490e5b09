# CB pair layout

# List the fingers of one switch device, each of W/fingers
proc fingers {name kind sw width d g s} {
    set count [dict get $sw fingers]
    set w [expr {[dict get $sw $width] / $count}]
    if {$count == 1} { return [list [list fet $name $kind $w [dict get $sw l_um] $d $g $s]] }
    set items {}
    for {set k 0} {$k < $count} {incr k} {
        lappend items [list fet ${name}_$k $kind $w [dict get $sw l_um] $d $g $s]
    }
    return $items
}

# List one side's switches from the outer end inwards
# Side 2 has source and drain swapped so that it mirrors side 1 exactly.
proc side_items {k} {
    set sw $::switch
    set base_vdd [dict get $sw base_vdd]
    set base_gnd [dict get $sw base_gnd]
    set base_vb [dict get $sw base_vb]
    set precharge [dict get $sw precharge]
    set precharge_mid [dict get $sw precharge_mid]
    set transfer [dict get $sw transfer]
    set transfer_mid [dict get $sw transfer_mid]
    set trim_ground [dict get $sw trim_ground]
    set trim_ground_mid [dict get $sw trim_ground_mid]
    set trim_precharge [dict get $sw trim_precharge]
    set items [concat \
        [list [list thru prech${k}_b]] \
        [fingers MTB${k}p pfet $transfer wp_um tm$k xfer_b out$k] \
        [fingers MTB${k}n nfet $transfer wn_um tm$k xfer out$k] \
        [fingers MTM${k}p pfet $transfer_mid wp_um tm$k xfer vb] \
        [fingers MTM${k}n nfet $transfer_mid wn_um tm$k xfer_b vb] \
        [fingers MPA${k} pfet $precharge w_um pm$k prech${k}_b vdd] \
        [fingers MPM${k}p pfet $precharge_mid wp_um pm$k prech$k vb] \
        [fingers MPM${k}n nfet $precharge_mid wn_um pm$k prech${k}_b vb] \
        [fingers MBV${k} pfet $base_vdd w_um b$k base_vdd${k}_b vdd] \
        [fingers MBB${k}p pfet $base_vb wp_um b$k base_vb${k}_b vb] \
        [fingers MBB${k}n nfet $base_vb wn_um b$k base_vb$k vb] \
        [fingers MBG${k} nfet $base_gnd w_um b$k base_gnd$k vss] \
        [list [list thru trim$k]] \
        [fingers MRGB${k} nfet $trim_ground w_um vss trim$k gt$k] \
        [fingers MRGM${k}n nfet $trim_ground_mid wn_um gt$k trim${k}_b vb] \
        [fingers MRGM${k}p pfet $trim_ground_mid wp_um vb trim$k gt$k] \
        [fingers MRGA${k} nfet $trim_ground w_um gt$k trim$k t$k] \
        [fingers MRP${k} pfet $trim_precharge w_um t$k prech${k}_b pm$k] \
        [fingers MPB${k} pfet $precharge w_um pm$k prech${k}_b e$k] \
        [fingers MTA${k}p pfet $transfer wp_um e$k xfer_b tm$k] \
        [fingers MTA${k}n nfet $transfer wn_um e$k xfer tm$k]]
    if {$k == 2} {
        set items [lmap item $items {
            if {[lindex $item 0] ne "fet"} { set item }
            lreplace $item 5 7 [lindex $item 7] [lindex $item 6] [lindex $item 5]
        }]
    }
    return $items
}

# Give the middle x of a named device, or the x of a thru wire, in the switch slots
proc slot_x {slots name} {
    foreach slot [dict get $slots placed] {
        lassign $slot item info x
        if {[lindex $item 1] ni [list $name ${name}_0]} continue
        if {[lindex $item 0] ne "fet"} { return $x }
        lassign [dict get $info sd] left right
        return [expr {$x + ([lindex $left 0] + [lindex $right 2]) / 2.0}]
    }
    dd::fail "no $name in the switch block"
}

dd::run cb_pair {
    set cx 0.0

    # Draw the switches: side 1, the join switch of the bottom plates, side 2 mirrored
    set join [dict get $switch bottom_join]
    set items [concat [list {taps}] [side_items 1] \
                   [list {thru xfer} {thru xfer_b}] [fingers MBJ nfet $join w_um bot1 xfer bot2] \
                   [list {thru xfer_b} {thru xfer}] \
                   [lreverse [side_items 2]] [list {taps}]]
    set partners [dict create]
    foreach net {b% e% pm% tm% out% t% gt% trim% trim%_b prech% prech%_b base_vdd%_b base_vb% base_vb%_b base_gnd% bot%} {
        dict set partners [string map {% 1} $net] [string map {% 2} $net]
    }

    # Land the side nets on their switch tracks
    # Each base lands 2.4 um from the middle, because a landing that shortens a
    # track can change how the tracks are shared. Each emitter lands between its
    # two innermost pins, which leaves its track as the pins set it and keeps the
    # emitter risers apart. Landings and verticals then run in the same order
    # from the middle out (bottom plate, base, emitter, supplies), so the jogs
    # nest without crossing. A vss riser between each base and the bottom plate
    # verticals screens the base.
    set slots [dd::switch_slots $items $cx]
    set pins [dict get $slots sd]
    set landing [dict create b1 [expr {$cx - 2.4}] bot1 [expr {$cx - 0.5}] bot2 [expr {$cx + 0.5}] b2 [expr {$cx + 2.4}]]
    foreach net {e1 e2} sign {1 -1} {
        set xs [lsort -real [lmap pin $pins { if {[lindex $pin 0] ne $net} continue; expr {$sign * [lindex $pin 1]} }]]
        if {[llength $xs] < 2} { dd::fail "$net has fewer than two pins in the switch block" }
        dict set landing $net [dd::grid [expr {$sign * ([lindex $xs end] + [lindex $xs end-1]) / 2.0}]]
    }
    if {[dict get $landing e1] >= [dict get $landing b1] || [dict get $landing e2] <= [dict get $landing b2]} {
        dd::fail "an emitter lands inside its base"
    }
    set landings [lmap net {b1 e1 bot1 bot2 e2 b2} { list $net [dict get $landing $net] }]

    # Drop the sampling node and the lower plate net of each side to its trim capacitor
    # The sampling node leaves from the middle of its precharge PMOS and the
    # lower plate from the middle of the PMOS beside it, where the NMOS row
    # below is empty. The sampling node wire adds to the node's capacitance, so
    # it is one straight met3 run, the same on both sides.
    set drops {}
    foreach k {1 2} {
        lappend drops [list e$k [dd::grid [slot_x $slots MPB$k]]] [list t$k [dd::grid [slot_x $slots MRP$k]]]
    }
    set sb [dd::switch_block $items [concat $landings $drops] $cx 0.0 $partners]

    # Draw a trim capacitor under each side of the switch block
    # The cell of side 1 is the mirrored one, so the met4 strip of each lower
    # plate lies on its outer edge. Each top plate contact ends 0.6 um inward
    # of its sampling node wire, which keeps the floating lower plates of the
    # two sides well apart. The top plate is reached from above by a via3 and a
    # met4 stub. The via3 stays 1.5 um above the lower plate, because other met3
    # must keep 1.34 um from a MIM capacitor (capm.11).
    set trim_unit [dd::mim_unit [dict get $trim_capacitor unit_w_um] [dict get $trim_capacitor unit_l_um] {mimcapcontact metal3}]
    lassign [dict get $trim_unit mimcapcontact] mx1 my1 mx2 my2
    lassign [dict get $trim_unit metal3] px1 py1 px2 py2
    set plate_top -1.5
    set oy [expr {$plate_top - $py2}]
    set yv [expr {$plate_top + 1.5}]
    foreach {e_drop t_drop} $drops k {1 2} sign {1 -1} {
        set xe [lindex $e_drop 1]
        set xt [lindex $t_drop 1]
        set ox [expr {$xe + $sign * (0.6 + $mx1)}]
        dd::place [dict get $trim_unit cell] [dict get $trim_unit bbox] $ox $oy CT$k [expr {$k == 1}]

        # Check that the lower plate's wire lands on it
        lassign [lsort -real [list [expr {$ox - $sign * $px1}] [expr {$ox - $sign * $px2}]]] lx1 lx2
        if {$xt < $lx1 + 0.3 || $xt > $lx2 - 0.3} {
            dd::fail "the t$k drop at x = $xt um misses the lower plate of its trim capacitor ($lx1 to $lx2 um)"
        }

        # Run both wires down
        dd::vertical $xe $yv [dict get $sb y sd e$k]
        dd::via3 $xe $yv
        dd::rect m4 [expr {$xe - 0.2}] [expr {$oy + $my2 - 0.5}] [expr {$xe + 0.2}] $yv
        dd::vertical $xt [expr {$plate_top - 0.1}] [dict get $sb y sd t$k]
    }

    # Leave a channel for the jogs under the PNP array, the outermost nets lowest
    set jog [dict create]
    foreach net {vdd e b} level {0.6 1.4 2.2} {
        dict set jog $net [expr {[dict get $sb ytop] + $level}]
    }

    # Draw the PNP array with its dummies and guard ring
    # Side 1 leaves the active row upwards and side 2 downwards.
    set ring_width 1.0
    set ring_side 5.0
    set ring_gap 0.8
    set emitter_width 2.4
    set py0 [dd::grid [expr {[dict get $jog e] + 0.8 + $ring_width + $ring_gap}]]
    set pa [dd::pnp_pair $bjt_array {A e1 b1} {B e2 b2} $cx $py0 Q]
    set ring [dd::guard_ring {*}[dict get $pa bbox] $ring_gap $ring_width $ring_side]

    # Draw the ground rail, the bottom plate switches and the sampling capacitors
    set verticals [dict create e1 [lindex [dict get $pa e1] 0] e2 [lindex [dict get $pa e2] 0] \
                       bot1 [dict get $landing bot1] bot2 [dict get $landing bot2]]
    set ca [dd::pair_caps [dict get $capacitor rows] [dict create A {e1 bot1} B {e2 bot2}] \
                [dict get $capacitor unit_w_um] [dict get $capacitor unit_l_um] [dict get $switch bottom] \
                $cx [expr {[lindex [dict get $ring outer] 3] + 1.2}] $verticals CS [expr {$emitter_width - 1.0}]]
    set stops [dict get $ca stops]

    # Run the side nets up to the PNP lines and the emitters on to their feeds
    set ty [dict get $sb y sd]
    foreach net {b1 e1 e2 b2} {
        lassign [dict get $pa $net] xv yv
        set top [expr {$net in {e1 e2} ? [dict get $stops $net] + 0.2 : $yv + 0.2}]
        dd::riser [dict get $landing $net] [dict get $ty $net] $xv [dict get $jog [string index $net 0]] $top
    }
    foreach net {bot1 bot2} {
        dd::vertical [dict get $landing $net] [dict get $ty $net] [expr {[dict get $stops $net] + 0.2}]
    }

    # Widen each emitter vertical above its PNP line, where the discharge current flows
    # The inner one stays narrow where it passes under the outer side's bottom
    # plate run. Up to the top of the rail each one also grows inwards, away
    # from the banks beside it.
    set rail_top [lindex [dict get $ca rail] 3]
    set widths [dict create]
    foreach net {e1 e2} {
        lassign [dict get $pa $net] xv yv wide
        set inward [expr {$xv < $cx ? 1 : -1}]
        dict set widths $net [lsort -real [list [expr {$xv - $inward * 0.5}] [expr {$xv + $inward * ($emitter_width - 0.5)}]]]
        set stop [dict get $stops $net]
        set runs [list [list $yv $stop]]
        if {[dict exists $ca narrow $net]} {
            lassign [dict get $ca narrow $net] n1 n2
            set runs [list [list $yv $n1] [list $n2 $stop]]
        }
        foreach run $runs {
            lassign $run a b
            dd::vertical $xv $a $b 1.0
            set top [expr {min($b, $rail_top)}]
            if {$top - max($a, $wide) > 1.0} {
                lassign [dict get $widths $net] w1 w2
                dd::rect m3 $w1 [expr {max($a, $wide)}] $w2 $top
            }
        }
    }

    # Widen both emitter verticals outwards along the array, short of the ring straps
    lassign [dict get $ring centre] rx1 - rx2 ry2
    set wall [expr {$ry2 - [dict get $ring strap] / 2.0 - 0.45}]
    foreach net {e1 e2} {
        set xv [lindex [dict get $pa $net] 0]
        set outward [expr {$xv < $cx ? -1 : 1}]
        set ring_x [expr {($outward < 0 ? $rx1 : $rx2) - $outward * ([dict get $ring side_strap] / 2.0 + 0.45)}]
        dd::rect m3 [expr {min($xv, $ring_x)}] [expr {$py0 + 4.25}] [expr {max($xv, $ring_x)}] $wall
    }

    # Screen the bottom plate verticals from the inner emitters on the collector ring
    # The met2 carries a met3 strip on each side, between the verticals and the
    # inner emitter stacks.
    set pnp [dd::pnp_kit]
    set overlap [expr {([lindex [dict get $pnp size] 0] - [dict get $pnp xstep]) / 2.0}]
    set sy1 [expr {$py0 + [dict get $pnp ystep] + $overlap}]
    set sy2 [expr {$sy1 + [dict get $pnp ystep]}]
    dd::rect m2 [expr {$cx - 1.9}] $sy1 [expr {$cx + 1.9}] $sy2
    dd::rect via1 [expr {$cx - 0.13}] [expr {$sy1 + 0.3}] [expr {$cx + 0.13}] [expr {$sy2 - 0.3}]
    foreach xs [list [expr {$cx - 1.6}] [expr {$cx + 1.6}]] {
        dd::rect m3 [expr {$xs - 0.25}] $sy1 [expr {$xs + 0.25}] $sy2
        dd::rect via2 [expr {$xs - 0.14}] [expr {$sy1 + 0.3}] [expr {$xs + 0.14}] [expr {$sy2 - 0.3}]
    }

    # Screen the emitter via stacks of the two sides from each other up to met4
    foreach xs [list [expr {$cx - [dict get $pnp xstep]}] [expr {$cx + [dict get $pnp xstep]}]] {
        foreach layer {m2 m3 m4} { dd::rect $layer [expr {$xs - 0.5}] $sy1 [expr {$xs + 0.5}] $sy2 }
        dd::rect via1 [expr {$xs - 0.13}] [expr {$sy1 + 0.3}] [expr {$xs + 0.13}] [expr {$sy2 - 0.3}]
        foreach layer {via2 via3} { dd::rect $layer [expr {$xs - 0.35}] [expr {$sy1 + 0.3}] [expr {$xs + 0.35}] [expr {$sy2 - 0.3}] }
    }

    # Feed the dummies and screen the bases from the bottom plates
    # A supply lands as near its vertical as its track allows.
    lassign [dict get $ring centre] rx1 - rx2 ry2
    lassign [lrange [dict get $sb tracks sd vdd] 1 2] x1 x2
    foreach end [dict get $pa feeds] {
        lassign $end xv yv
        set xl [expr {max($x1 + 1.5, min($x2 - 1.5, $xv))}]
        dd::via2 $xl [dict get $ty vdd] h
        dd::riser $xl [dict get $ty vdd] $xv [dict get $jog vdd] [expr {$yv + 0.2}]
    }
    foreach k {-1 1} {
        set xs [expr {$cx + $k * 1.2}]
        dd::via2 $xs [dict get $ty vss] h
        dd::vertical $xs [dict get $ty vss] [expr {[dict get $jog b] + 0.2}]
    }

    # Strap the base and vss tracks in met3 and run a vss spine up to the rail
    # The base current of each side flows through its base-to-ground switch
    # this way. Each base strap lies below its track's centre to clear the
    # emitter landing on the next track up. A landing on a lower track has its
    # riser pass up through a gap in the strap.
    set rail_y [lindex [dict get $ca rail] 1]
    lassign [dict get $ca rail] rail_x1 - rail_x2
    set yv [dict get $ty vss]
    lassign [dict get $ring outer] ring_x1 - ring_x2
    lassign [lrange [dict get $sb tracks sd vss] 1 2] vss_x1 vss_x2
    foreach k {1 2} sign {-1 1} {
        lassign [lrange [dict get $sb tracks sd b$k] 1 2] track_x1 track_x2
        set outer [expr {$sign < 0 ? $track_x1 : $track_x2}]
        set xb [dict get $landing b$k]
        set yb [dict get $ty b$k]

        # Cut the strap round the risers from lower tracks and the drops from higher ones
        set lo [expr {min($outer - $sign * 0.1, $xb)}]
        set hi [expr {max($outer - $sign * 0.1, $xb)}]
        set cuts {}
        dict for {net x} $landing {
            if {$net ne "b$k" && [dict get $ty $net] < $yb && $x > $lo - 0.6 && $x < $hi + 0.6} {
                lappend cuts [list [expr {$x - 0.6}] [expr {$x + 0.6}]]
            }
        }
        foreach drop $drops {
            lassign $drop net x
            if {[dict get $ty $net] > $yb && $x > $lo - 0.6 && $x < $hi + 0.6} {
                lappend cuts [list [expr {$x - 0.6}] [expr {$x + 0.6}]]
            }
        }

        # Draw the strap and its via2 piece by piece
        # The via hangs 0.03 um below the track, so the track is widened under
        # it. Otherwise its end cuts are enclosed in met2 only when its length
        # happens to leave them a wide margin.
        set via_lo [expr {min($outer - $sign * 0.2, $xb + $sign * 0.3)}]
        set via_hi [expr {max($outer - $sign * 0.2, $xb + $sign * 0.3)}]
        set vias 0
        foreach piece [dd::cut_box m3 $lo [expr {$yb - 0.52}] $hi [expr {$yb + 0.17}] $cuts] {
            lassign $piece a b
            set a [expr {max($a + 0.1, $via_lo)}]
            set b [expr {min($b - 0.1, $via_hi)}]
            if {$b - $a < 0.28} continue
            dd::rect via2 $a [expr {$yb - 0.18}] $b [expr {$yb + 0.1}]
            dd::rect m2 [expr {$a - 0.05}] [expr {$yb - 0.18}] [expr {$b + 0.05}] $yb
            incr vias
        }
        if {$vias == 0} { dd::fail "the base strap of side $k has no room for a via2" }

        # Find the innermost vss source inside the base track
        set sources [lmap pin $pins {
            if {[lindex $pin 0] ne "vss" || $sign * [lindex $pin 1] <= 0 || abs([lindex $pin 1]) > abs($outer)} continue
            expr {abs([lindex $pin 1])}
        }]
        if {$sources eq {}} { dd::fail "side $k has no vss source pin inside its base track" }
        set inner [expr {$sign * [tcl::mathfunc::min {*}$sources]}]

        # Place the spine outside the base strap and the PNP ring
        # The feeds, risers and jogs all run in met3 inside the ring. With a
        # narrow base-to-ground switch the base track ends inside the ring's
        # span, and a spine just past the strap would short vss to them.
        set ring_edge [expr {$sign < 0 ? $ring_x1 : $ring_x2}]
        set reach [expr {max($sign * $outer + 1.0, $sign * $ring_edge + 0.5)}]
        set spine [dd::grid [expr {$sign * ($reach + 1.0)}]]
        set vss_end [expr {$sign < 0 ? $vss_x1 : $vss_x2}]
        set rail_end [expr {$sign < 0 ? $rail_x1 : $rail_x2}]
        if {$sign * $spine + 1.0 > $sign * $vss_end || $sign * $spine + 1.0 > $sign * $rail_end} {
            dd::fail "the vss spine of side $k at x = $spine um does not fit under the vss track\
                      ([format %.2f $vss_x1] to [format %.2f $vss_x2] um) and the rail"
        }
        set found [dd::paint_bbox m3,via2,via3 [expr {$spine - 1.3}] [expr {$yv - 0.63}] [expr {$spine + 1.3}] [expr {$rail_y - 0.3}]]
        if {$found ne {}} {
            dd::fail "the vss spine of side $k at x = $spine um would touch met3 at [lmap v $found {format %.2f $v}]"
        }

        # Draw the vss strap and the spine
        dd::rect m3 [expr {$spine + $sign * 1.0}] [expr {$yv - 0.33}] [expr {$inner - $sign * 0.2}] [expr {$yv + 0.33}]
        dd::rect via2 $spine [expr {$yv - 0.14}] [expr {$inner - $sign * 0.05}] [expr {$yv + 0.14}]
        dd::vertical $spine [expr {$yv - 0.33}] [expr {$rail_y + 1.0}] 2.0
    }

    # Strap the ring's sides and upper side up to met4 and tie the upper side to the rail
    # The collector current of the PNPs returns to the bottom plate switches
    # this way. The met3 is open where the verticals cross the upper side.
    set half [expr {[dict get $ring strap] / 2.0}]
    set side_half [expr {[dict get $ring side_strap] / 2.0}]
    lassign [dict get $ring centre] rx1 ry1 rx2 ry2
    foreach xs [list $rx1 $rx2] {
        set x1 [expr {$xs - $side_half}]
        set x2 [expr {$xs + $side_half}]
        dd::rect via1 [expr {$x1 + 0.1}] [expr {$ry1 + 0.1}] [expr {$x2 - 0.1}] [expr {$ry2 - 0.1}]
        foreach layer {m2 m3 m4} { dd::rect $layer $x1 [expr {$ry1 - $half}] $x2 [expr {$ry2 + $half}] }
        foreach layer {via2 via3} { dd::rect $layer [expr {$x1 + 0.15}] [expr {$ry1 + 0.15}] [expr {$x2 - 0.15}] [expr {$ry2 - 0.15}] }
    }
    set ya [expr {$ry2 - $half}]
    set yb [expr {$ry2 + $half}]
    dd::rect via1 [expr {$rx1 + 0.1}] [expr {$ya + 0.1}] [expr {$rx2 - 0.1}] [expr {$yb - 0.1}]
    dd::rect m2 [expr {$rx1 - $half}] $ya [expr {$rx2 + $half}] $yb
    dd::rect m4 [expr {$rx1 - $half}] $ya [expr {$rx2 + $half}] $yb

    # Keep the met4 tie out of the rail's opening round the inner feed
    set reach [dict get $ca reach]
    set holes [lmap net [dict keys [dict get $ca narrow]] {
        set x [dict get $verticals $net]
        set inward [expr {$x < $cx ? 1 : -1}]
        lsort -real [list [expr {$x - $inward * 1.1}] [expr {$x + $inward * (1.1 + $reach)}]]
    }]
    dd::cut_box m4 [expr {$rx1 - $half}] $yb [expr {$rx2 + $half}] [expr {$rail_y + 0.5}] $holes
    set cuts [dict values [dict map {net x} $verticals {
        if {$net in {e1 e2}} {
            set inward [expr {$x < $cx ? 1 : -1}]
            set extent [expr {max($emitter_width - 0.5, 0.65 + $reach) + 0.6}]
            lsort -real [list [expr {$x - $inward * 1.1}] [expr {$x + $inward * $extent}]]
        } else {
            list [expr {$x - 1.0}] [expr {$x + 1.0}]
        }
    }]]
    foreach piece [dd::cut_box m3 [expr {$rx1 - $half}] $ya [expr {$rx2 + $half}] [expr {$rail_y + 0.5}] $cuts] {
        lassign $piece a b
        foreach layer {via2 via3} { dd::rect $layer [expr {$a + 0.15}] [expr {$ya + 0.15}] [expr {$b - 0.15}] [expr {$yb - 0.15}] }
    }

    # Trim the emitter capacitance of side 1 with met3 on vss under its line
    # The widths were set from the extracted totals of e1 and e2, which must
    # stay within 1 fF, because a difference moves the two chop states apart.
    set le [lindex [dict get $pa e1] 1]
    dd::rect m3 [expr {$cx - 15.4}] [expr {$le - 1.25}] [expr {$cx - 1.6}] [expr {$ya + 0.3}]
    dd::rect m3 [expr {$cx + 1.6}] [expr {$le - 1.25}] [expr {$cx + 9.0}] [expr {$ya + 0.3}]

    # Label the ports
    foreach net {vdd vss vb out1 out2} { dd::label_track $sb sd $net }
    foreach net {prech1 prech1_b base_vdd1_b base_vb1_b prech2 prech2_b base_vdd2_b base_vb2_b xfer xfer_b
                 trim1 trim2} {
        dd::label_track $sb pg $net
    }
    foreach net {base_gnd1 base_vb1 base_gnd2 base_vb2 trim1_b trim2_b} { dd::label_track $sb ng $net }
    lassign [dict get $ca gate] gx1 gy
    dd::text bot_gnd m2 $gx1 [expr {$gy - 0.15}] [expr {$gx1 + 0.3}] [expr {$gy + 0.15}]

    # Label the inner nets that the testbenches probe
    # These are plain labels, not ports, so the cell keeps its 24 ports. They
    # name the nets when a faulty layout no longer matches its schematic.
    foreach net {e1 e2 b1 b2 bot1 bot2 t1 t2 gt1 gt2} { dd::label_track $sb sd $net }
}
