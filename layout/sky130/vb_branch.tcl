# vb_branch: holding capacitor, precharge pfet, emitter transmission gate and the
# diode-connected PNP array of the auxiliary CB branch (see common.tcl for the scheme).
source [file join $env(LAYOUT_SRC) common.tcl]
source [file join $env(LAYOUT_OUT) sizing.tcl]

dd::run vb_branch {
    set pre [dict get $switch vb_precharge]
    set em [dict get $switch vb_emitter]
    set cx 0.0
    # met3 verticals over the PNP array, down to the switch block
    set vx [dict create vss [expr {$cx - 3.0}] ea [expr {$cx - 1.0}] vdd $cx vb [expr {$cx + 1.0}] bot [expr {$cx + 3.0}]]

    # switch block
    set items [list {taps} \
        [list fet MPRE pfet [dict get $pre w_um] [dict get $pre l_um] vb vb_prech_b vdd] \
        [list fet MEMp pfet [dict get $em wp_um] [dict get $em l_um] vb vb_dis_b ea] \
        [list fet MEMn nfet [dict get $em wn_um] [dict get $em l_um] vb vb_dis ea] \
        {taps}]
    set landings [list [list vss [dict get $vx vss]] [list ea [dict get $vx ea]] [list vdd [dict get $vx vdd]] \
                      [list vb [dict get $vx vb]] [list vss [dict get $vx bot]]]
    set sb [dd::switch_block $items $landings $cx 0.0]

    # PNP array with its guard ring
    set ncols [string length [lindex $vb_bjt_array 0]]
    set pw [expr {($ncols - 1) * 6.44 + 6.7}]
    set ring_w 0.6
    set ring_gap 0.5
    set py0 [dd::snap [expr {[dict get $sb ytop] + 1.5 + $ring_w + $ring_gap}]]
    set px0 [dd::snap [expr {$cx - $pw / 2.0}]]
    set pa [dd::pnp_array $vb_bjt_array [dict create A {ea vss} D {vdd vdd}] $px0 $py0 $vx QA]
    set ring [dd::guard_ring {*}[dict get $pa bbox] $ring_gap $ring_w]
    set rc [dict get $ring centre]
    set jy [dd::ring_joint [dict get $vx vss] [lindex $rc 1]]

    # capacitor array above
    set ca [dd::cap_array $vb_capacitor_rows [dict create A vb] [dict get $capacitor unit_w_um] \
                [dict get $capacitor unit_l_um] $cx [expr {[lindex [dict get $ring outer] 3] + 1.0}] {vb} CVB]

    # verticals
    set ty [dict get $sb ty_sd]
    set top [dict get $pa top]
    dd::vertical [dict get $vx ea] [dict get $ty ea] [expr {[dict get $top ea] + 0.2}]
    dd::vertical [dict get $vx vdd] [dict get $ty vdd] [expr {[dict get $top vdd] + 0.2}]
    set vtop [expr {[dict exists $top vss] ? [dict get $top vss] + 0.2 : $jy + 0.2}]
    dd::vertical [dict get $vx vss] [dict get $ty vss] $vtop
    set yb [dict get [dict get $ca bus] vb]
    dd::vertical [dict get $vx vb] [dict get $ty vb] $yb
    dd::via3 [dict get $vx vb] $yb
    # bottom plates (vss) straight down from the joined met3
    dd::vertical [dict get $vx bot] [dict get $ty vss] [expr {[lindex [dict get $ca m3] 1] + 0.5}] 1.0

    # port labels
    foreach net {vdd vss vb} { dd::label_track $sb sd $net }
    foreach net {vb_prech_b vb_dis_b} { dd::label_track $sb pg $net }
    dd::label_track $sb ng vb_dis
}
quit -noprompt
