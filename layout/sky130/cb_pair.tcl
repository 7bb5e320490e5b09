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

    # Give the met3 verticals over the PNP array mirrored x positions
    # The supplies have one on each side, so that e1 and e2 see the same.
    set vertical_pitch 1.2
    set vx [dict create]
    foreach {net k} {vdd -4 vss -3 b1 -2 e1 -1 bot 0 e2 1 b2 2 vss_right 3 vdd_right 4} {
        dict set vx $net [expr {$cx + $k * $vertical_pitch}]
    }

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
    set landings [lmap net {vdd vss b1 e1 bot e2 b2 vss_right vdd_right} {
        list [lindex [split $net _] 0] [dict get $vx $net]
    }]
    set sb [dd::switch_block $items $landings $cx 0.0 $partners]

    # Draw the PNP array with its dummies and guard ring
    set ring_width 0.6
    set ring_gap 0.8
    set py0 [dd::grid [expr {[dict get $sb ytop] + 1.5 + $ring_width + $ring_gap}]]
    set pa [dd::pnp_array $bjt_array [dict create A {e1 b1} B {e2 b2 right} D {vdd vdd}] $cx $py0 $vx Q {e1 b1 vdd b2 e2}]
    set ring [dd::guard_ring {*}[dict get $pa bbox] $ring_gap $ring_width]
    set joint [dd::ring_joint $ring [dict get $vx vss]]
    dd::ring_joint $ring [dict get $vx vss_right]

    # Draw the sampling capacitors, fed from the e1 and e2 verticals
    set feeds [dict create e1 [dict get $vx e1] e2 [dict get $vx e2]]
    set ca [dd::pair_cap_array [dict get $capacitor rows] [dict create A e1 B e2] [dict get $capacitor unit_w_um] \
                [dict get $capacitor unit_l_um] $cx [expr {[lindex [dict get $ring outer] 3] + 1.0}] $feeds CS]

    # Run the met3 verticals
    set ty [dict get $sb y sd]
    set highest [dict get $pa top]
    foreach net {b1 b2 vdd} {
        dd::vertical [dict get $vx $net] [dict get $ty $net] [expr {[dict get $highest $net] + 0.2}]
    }
    dd::vertical [dict get $vx vdd_right] [dict get $ty vdd] [expr {[dict get $highest vdd] + 0.2}]
    dd::via2 [dict get $vx vdd_right] [dict get $highest vdd] h
    foreach net {vss vss_right} {
        dd::vertical [dict get $vx $net] [dict get $ty vss] [expr {$joint + 0.2}]
    }
    foreach net {e1 e2} {
        dd::vertical [dict get $vx $net] [dict get $ty $net] [dict get $ca feed_y]
    }
    dd::vertical [dict get $vx bot] [dict get $ty bot] [expr {[lindex [dict get $ca m3] 1] + 0.5}] 0.6

    # Label the ports
    foreach net {vdd vss vb out1 out2} { dd::label_track $sb sd $net }
    foreach net {prech1 prech1_b base_vdd1_b base_vb1_b prech2 prech2_b base_vdd2_b base_vb2_b xfer xfer_b} {
        dd::label_track $sb pg $net
    }
    foreach net {base_gnd1 base_vb1 base_gnd2 base_vb2 bot_gnd} { dd::label_track $sb ng $net }
}
