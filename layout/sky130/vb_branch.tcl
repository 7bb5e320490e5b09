# VB branch layout

dd::run vb_branch {
    set cx 0.0

    # Give the met3 verticals their x positions; the capacitors' bottom plates take "plates"
    set vertical_pitch 1.2
    set vx [dict create]
    foreach {net k} {vss -3 ea -1 vdd 0 vb 1 plates 3} {
        dict set vx $net [expr {$cx + $k * $vertical_pitch}]
    }

    # Draw the precharge switch and the emitter switch
    set precharge [dict get $switch vb_precharge]
    set emitter [dict get $switch vb_emitter]
    set items [list {taps} \
        [list fet MPRE pfet [dict get $precharge w_um] [dict get $precharge l_um] vb vb_prech_b vdd] \
        [list fet MEMp pfet [dict get $emitter wp_um] [dict get $emitter l_um] vb vb_dis_b ea] \
        [list fet MEMn nfet [dict get $emitter wn_um] [dict get $emitter l_um] vb vb_dis ea] \
        {taps}]
    set landings [list [list vss [dict get $vx vss]] [list ea [dict get $vx ea]] [list vdd [dict get $vx vdd]] \
                      [list vb [dict get $vx vb]] [list vss [dict get $vx plates]]]
    set sb [dd::switch_block $items $landings $cx 0.0]

    # Draw the PNP array with its dummies and guard ring
    set ring_width 0.6
    set ring_gap 0.8
    set py0 [dd::grid [expr {[dict get $sb ytop] + 1.5 + $ring_width + $ring_gap}]]
    set pa [dd::pnp_array $vb_bjt_array [dict create A {ea vss} D {vdd vdd}] $cx $py0 $vx QA]
    set ring [dd::guard_ring {*}[dict get $pa bbox] $ring_gap $ring_width]
    set joint [dd::ring_joint $ring [dict get $vx vss]]

    # Draw the holding capacitor
    set ca [dd::cap_array $vb_capacitor_rows [dict create A vb] [dict get $capacitor unit_w_um] \
                [dict get $capacitor unit_l_um] $cx [expr {[lindex [dict get $ring outer] 3] + 1.0}] {vb} CVB]

    # Run the met3 verticals
    set ty [dict get $sb y sd]
    set highest [dict get $pa top]
    foreach net {ea vdd} {
        dd::vertical [dict get $vx $net] [dict get $ty $net] [expr {[dict get $highest $net] + 0.2}]
    }
    set vss_top [expr {[dict exists $highest vss] ? [dict get $highest vss] : $joint}]
    dd::vertical [dict get $vx vss] [dict get $ty vss] [expr {$vss_top + 0.2}]
    set yb [dict get $ca bus vb]
    dd::vertical [dict get $vx vb] [dict get $ty vb] $yb
    dd::via3 [dict get $vx vb] $yb
    dd::vertical [dict get $vx plates] [dict get $ty vss] [expr {[lindex [dict get $ca m3] 1] + 0.5}] 0.6

    # Label the ports
    foreach net {vdd vss vb} { dd::label_track $sb sd $net }
    foreach net {vb_prech_b vb_dis_b} { dd::label_track $sb pg $net }
    dd::label_track $sb ng vb_dis
}
