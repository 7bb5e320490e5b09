# CB pair layout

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
    set items [list \
        [list thru prech${k}_b] \
        [list fet MTB${k}p pfet [dict get $transfer wp_um] [dict get $transfer l_um] tm$k xfer_b out$k] \
        [list fet MTB${k}n nfet [dict get $transfer wn_um] [dict get $transfer l_um] tm$k xfer out$k] \
        [list fet MTM${k}p pfet [dict get $transfer_mid wp_um] [dict get $transfer_mid l_um] tm$k xfer vb] \
        [list fet MTM${k}n nfet [dict get $transfer_mid wn_um] [dict get $transfer_mid l_um] tm$k xfer_b vb] \
        [list fet MPA${k} pfet [dict get $precharge w_um] [dict get $precharge l_um] pm$k prech${k}_b vdd] \
        [list fet MPM${k}p pfet [dict get $precharge_mid wp_um] [dict get $precharge_mid l_um] pm$k prech$k vb] \
        [list fet MPM${k}n nfet [dict get $precharge_mid wn_um] [dict get $precharge_mid l_um] pm$k prech${k}_b vb] \
        [list fet MBV${k} pfet [dict get $base_vdd w_um] [dict get $base_vdd l_um] b$k base_vdd${k}_b vdd] \
        [list fet MBB${k}p pfet [dict get $base_vb wp_um] [dict get $base_vb l_um] b$k base_vb${k}_b vb] \
        [list fet MBB${k}n nfet [dict get $base_vb wn_um] [dict get $base_vb l_um] b$k base_vb$k vb] \
        [list fet MBG${k} nfet [dict get $base_gnd w_um] [dict get $base_gnd l_um] b$k base_gnd$k vss] \
        [list fet MPB${k} pfet [dict get $precharge w_um] [dict get $precharge l_um] e$k prech${k}_b pm$k] \
        [list fet MTA${k}p pfet [dict get $transfer wp_um] [dict get $transfer l_um] e$k xfer_b tm$k] \
        [list fet MTA${k}n nfet [dict get $transfer wn_um] [dict get $transfer l_um] e$k xfer tm$k]]
    if {$k == 2} {
        set items [lmap item $items {
            if {[lindex $item 0] ne "fet"} { set item }
            lreplace $item 5 7 [lindex $item 7] [lindex $item 6] [lindex $item 5]
        }]
    }
    return $items
}

dd::run cb_pair {
    set cx 0.0

    # Draw the switches: side 1, the bottom-plate switch, side 2 mirrored
    set bottom [dict get $switch bottom]
    set items [concat [list {taps}] [side_items 1] \
                   [list {thru xfer} {thru xfer_b} [list fet MBOT nfet [dict get $bottom w_um] [dict get $bottom l_um] bot bot_gnd vss] \
                        {thru xfer_b} {thru xfer}] \
                   [lreverse [side_items 2]] [list {taps}]]
    set partners [dict create]
    foreach net {b% e% pm% tm% out% prech% prech%_b base_vdd%_b base_vb% base_vb%_b base_gnd%} {
        dict set partners [string map {% 1} $net] [string map {% 2} $net]
    }

    # Land the side nets on their switch tracks
    # Each base lands 2.4 um from bot, because a landing that shortens a track
    # can change how the tracks are shared. Each emitter lands between its two innermost pins,
    # which leaves its track as the pins set it and keeps the emitter risers
    # apart. Landings and verticals then run in the same order from the middle
    # out (base, emitter, supplies), so the jogs nest without crossing. A vss
    # riser between each base and bot screens the base from the bottom plate.
    set pins [dict get [dd::switch_slots $items $cx] sd]
    set landing [dict create b1 [expr {$cx - 2.4}] bot $cx b2 [expr {$cx + 2.4}]]
    foreach net {e1 e2} sign {1 -1} {
        set xs [lsort -real [lmap pin $pins { if {[lindex $pin 0] ne $net} continue; expr {$sign * [lindex $pin 1]} }]]
        if {[llength $xs] < 2} { dd::fail "$net has fewer than two pins in the switch block" }
        dict set landing $net [dd::grid [expr {$sign * ([lindex $xs end] + [lindex $xs end-1]) / 2.0}]]
    }
    if {[dict get $landing e1] >= [dict get $landing b1] || [dict get $landing e2] <= [dict get $landing b2]} {
        dd::fail "an emitter lands inside its base"
    }
    set landings [lmap net {b1 e1 bot e2 b2} { list $net [dict get $landing $net] }]
    set sb [dd::switch_block $items $landings $cx 0.0 $partners]

    # Leave a channel for the jogs under the PNP array, the outermost nets lowest
    set jog [dict create]
    foreach net {vss vdd e b} level {0.6 1.4 2.2 3.0} {
        dict set jog $net [expr {[dict get $sb ytop] + $level}]
    }

    # Draw the PNP array with its dummies and guard ring
    # Side 1 leaves the active row upwards and side 2 downwards.
    set ring_width 0.6
    set ring_gap 0.8
    set py0 [dd::grid [expr {[dict get $jog e] + 0.8 + $ring_width + $ring_gap}]]
    set pa [dd::pnp_pair $bjt_array {A e1 b1} {B e2 b2} $cx $py0 Q]
    set ring [dd::guard_ring {*}[dict get $pa bbox] $ring_gap $ring_width]

    # Draw the sampling capacitors, fed from the e1 and e2 verticals
    set feeds [dict create e1 [lindex [dict get $pa e1] 0] e2 [lindex [dict get $pa e2] 0]]
    set ca [dd::pair_cap_array [dict get $capacitor rows] [dict create A e1 B e2] [dict get $capacitor unit_w_um] \
                [dict get $capacitor unit_l_um] $cx [expr {[lindex [dict get $ring outer] 3] + 1.0}] $feeds CS]

    # Run the side nets up to the PNP lines and the emitters on to the capacitors
    set ty [dict get $sb y sd]
    foreach net {b1 e1 e2 b2} {
        lassign [dict get $pa $net] xv yv
        set top [expr {$net in {e1 e2} ? [dict get $ca feed_y] : $yv + 0.2}]
        dd::riser [dict get $landing $net] [dict get $ty $net] $xv [dict get $jog [string index $net 0]] $top
    }

    # Feed the dummies, join the guard ring at both ends and screen the bases from bot
    # A supply lands as near its vertical as its track allows. Where the array
    # is wider than the switches, vss lands at the track's end and vdd 1.2 um
    # inside it, keeping the two jogs nested.
    lassign [dict get $ring centre] rx1 - rx2
    set ends [dict create vdd [dict get $pa feeds] vss [list [list $rx1 {}] [list $rx2 {}]]]
    foreach net {vdd vss} inset {1.5 0.3} {
        lassign [lrange [dict get $sb tracks sd $net] 1 2] x1 x2
        foreach end [dict get $ends $net] {
            lassign $end xv yv
            if {$net eq "vss"} { set yv [dd::ring_joint $ring $xv] }
            set xl [expr {max($x1 + $inset, min($x2 - $inset, $xv))}]
            dd::via2 $xl [dict get $ty $net] h
            dd::riser $xl [dict get $ty $net] $xv [dict get $jog $net] [expr {$yv + 0.2}]
        }
    }
    dd::vertical [dict get $landing bot] [dict get $ty bot] [expr {[lindex [dict get $ca m3] 1] + 0.5}] 0.6
    foreach k {-1 1} {
        set xs [expr {$cx + $k * 1.2}]
        dd::via2 $xs [dict get $ty vss] h
        dd::vertical $xs [dict get $ty vss] [expr {[dict get $jog b] + 0.2}]
    }

    # Label the ports
    foreach net {vdd vss vb out1 out2} { dd::label_track $sb sd $net }
    foreach net {prech1 prech1_b base_vdd1_b base_vb1_b prech2 prech2_b base_vdd2_b base_vb2_b xfer xfer_b} {
        dd::label_track $sb pg $net
    }
    foreach net {base_gnd1 base_vb1 base_gnd2 base_vb2 bot_gnd} { dd::label_track $sb ng $net }
}
