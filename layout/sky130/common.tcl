# Front end layout procedures

namespace eval dd {
    variable top ""
    variable fets
    array set fets {}
    variable pnp {}
    variable track_pitch 0.7
    variable track_width 0.3
}

proc dd::fail {message} {
    error "layout: $message"
}

# Convert um to internal units (5 nm) and snap um to the grid
proc dd::i {v} { return [expr {int(round($v * 200.0))}] }
proc dd::grid {v} { return [expr {round($v * 200.0) / 200.0}] }
proc dd::u {v} { return [expr {$v / 200.0}] }

proc dd::setbox {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [dd::i $x1] [dd::i $y1] [dd::i $x2] [dd::i $y2]
}

proc dd::rect {layer x1 y1 x2 y2} {
    dd::setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc dd::crect {layer x y w h} {
    dd::rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Draw contacts as Magic contact areas
# The lower metal gets its one-sided enclosure along a vertical wire ("v") or a
# horizontal one ("h"), and the upper metal across it.
proc dd::via1 {x y {dir v}} {
    dd::crect via1 $x $y 0.26 0.26
    if {$dir eq "v"} {
        dd::crect m1 $x $y 0.26 0.36
        dd::crect m2 $x $y 0.36 0.26
    } else {
        dd::crect m1 $x $y 0.36 0.26
        dd::crect m2 $x $y 0.26 0.36
    }
}

proc dd::via2 {x y {dir h}} {
    dd::crect via2 $x $y 0.28 0.28
    if {$dir eq "h"} {
        dd::crect m2 $x $y 0.38 0.28
        dd::crect m3 $x $y 0.33 0.43
    } else {
        dd::crect m2 $x $y 0.28 0.38
        dd::crect m3 $x $y 0.43 0.33
    }
}

proc dd::via3 {x y} {
    dd::crect via3 $x $y 0.32 0.32
    dd::crect m3 $x $y 0.42 0.42
    dd::crect m4 $x $y 0.34 0.34
}

proc dd::via4 {x y} {
    dd::crect via4 $x $y 1.18 1.18
    dd::crect m5 $x $y 1.42 1.42
}

proc dd::text {name layer x1 y1 x2 y2} {
    dd::setbox $x1 $y1 $x2 $y2
    label $name c $layer
}

proc dd::vertical {x ya yb {w 0.4}} {
    dd::rect m3 [expr {$x - $w / 2.0}] $ya [expr {$x + $w / 2.0}] $yb
}

# Run a met3 wire up from (xa, ya) to yb at xb, jogging across at level
# A jog in met4 passes over met3 verticals in its way.
proc dd::riser {xa ya xb level yb {layer m3} {w 0.4}} {
    set h [expr {$w / 2.0}]
    if {abs($xa - $xb) < 0.001} {
        dd::vertical $xa $ya $yb $w
        return
    }
    dd::vertical $xa $ya [expr {$level + $h}] $w
    dd::rect $layer [expr {min($xa, $xb) - $h}] [expr {$level - $h}] [expr {max($xa, $xb) + $h}] [expr {$level + $h}]
    dd::vertical $xb [expr {$level - $h}] $yb $w
    if {$layer eq "m4"} {
        dd::via3 $xa $level
        dd::via3 $xb $level
    }
}

# Open the cell, draw it with body, write its GDS
# Any error ends Magic with status 1 and leaves no GDS behind.
proc dd::run {cell body} {
    variable top
    set gds [file join $::env(LAYOUT_OUT) $cell.gds]
    if {[catch {
        file delete -force $gds
        set top $cell
        load $cell
        units internal
        drc off
        uplevel #0 $body
        load $cell
        select top cell
        puts stdout "CELL $cell bbox_um [lmap v [box values] {dd::u $v}]"
        gds write $gds
    } message options]} {
        puts stderr "ERROR in $cell: $message"
        puts stderr [dict get $options -errorinfo]
        file delete -force $gds
        exit 1
    }
}

# Query the bounding box (um) of one layer of the edit cell's own paint in a box
proc dd::paint_bbox {layer x1 y1 x2 y2} {
    dd::setbox $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set b [select bbox]
    set layers [lindex [what -list] 0]
    select clear

    # Check the selected layers, because an empty selection has a bbox of 0 0 1 1
    if {$layers eq {} || [llength $b] != 4} { return {} }
    lassign $b a c d e
    if {$a == $d || $c == $e} { return {} }
    return [lmap v $b {dd::u $v}]
}

proc dd::cell_bbox {} {
    select top cell
    set b [box values]
    select clear
    return [lmap v $b {dd::u $v}]
}

# Place a cell with its origin at (x, y), mirrored left to right about it if flip is set
# getcell puts the lower-left corner of the cell's bounding box on the box.
# A mirrored instance does not land there, so it is moved into place.
proc dd::place {cell bbox x y name {flip 0}} {
    lassign $bbox bx1 by1 bx2
    set left [expr {$flip ? -$bx2 : $bx1}]
    dd::setbox [expr {$x + $left}] [expr {$y + $by1}] [expr {$x + $left}] [expr {$y + $by1}]
    if {$flip} {
        set inst [getcell $cell h]
        select clear
        select cell $inst
        lassign [box values] ix1 iy1
        set dx [expr {[dd::i [expr {$x + $left}]] - $ix1}]
        set dy [expr {[dd::i [expr {$y + $by1}]] - $iy1}]
        if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}] }
        if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}] }
    } else {
        set inst [getcell $cell]
    }
    if {$name ne ""} { identify $name }
    select clear
    return $inst
}

# ------------------------------------------------------------------
# MOSFETs
# ------------------------------------------------------------------

# Make (once) an nf=1 device of the kit's generator and read its terminals
# gate is "top" or "bottom", the side of the poly contact. The result holds the
# cell, its bbox, the two diffusion-contact columns and the poly contact, in um.
proc dd::fet {kind w l gate} {
    variable fets
    variable top
    set key "$kind/$w/$l/$gate"
    if {[info exists fets($key)]} { return $fets($key) }
    set model [dict get $::kit $kind]
    set topc [expr {$gate eq "top" ? 1 : 0}]
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 guard 0 \
                  topc $topc botc [expr {1 - $topc}] full_metal 1]
    load $cell
    units internal
    set bb [dd::cell_bbox]
    lassign $bb bx1 by1 bx2 by2
    set contact [expr {$kind eq "nfet" ? "ndiffc" : "pdiffc"}]
    set left [dd::paint_bbox $contact $bx1 $by1 0 $by2]
    set right [dd::paint_bbox $contact 0 $by1 $bx2 $by2]
    set poly [dd::paint_bbox polycont $bx1 $by1 $bx2 $by2]
    load $top
    units internal
    if {$left eq {} || $right eq {} || $poly eq {}} {
        dd::fail "could not read the terminals of $cell ($kind w=$w l=$l)"
    }
    set fets($key) [dict create cell $cell kind $kind bbox $bb sd [list $left $right] gate $poly]
    return $fets($key)
}

# ------------------------------------------------------------------
# Met2 channels
# ------------------------------------------------------------------

# Assign the nets of a channel to tracks
# pins is a list of {net x}. Nets in first take the lowest tracks and nets in
# last the highest, one track each. The others share tracks where their spans
# leave gap free, and a net takes the same track as its partner on the other
# side of the pair so that both sides stay mirror images.
# Returns a dict of net -> {track x1 x2}, plus "count".
proc dd::assign_tracks {pins {first {}} {last {}} {partners {}} {margin 0.3} {gap 0.5}} {
    set span [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    dict for {net ab} $span {
        lassign $ab a b
        dict set span $net [list [expr {$a - $margin}] [expr {$b + $margin}]]
    }
    set mate [dict create]
    dict for {a b} $partners {
        if {[dict exists $span $a] && [dict exists $span $b]} {
            dict set mate $a $b
            dict set mate $b $a
        }
    }

    set result [dict create]
    set used {}
    foreach net $first {
        if {![dict exists $span $net]} { continue }
        dict set result $net [list [llength $used] {*}[dict get $span $net]]
        lappend used [list [dict get $span $net]]
    }
    set shared_from [llength $used]

    set order [lsort -real -index 1 [lmap n [dict keys $span] {list $n [lindex [dict get $span $n] 0]}]]
    foreach item $order {
        set net [lindex $item 0]
        if {[dict exists $result $net] || $net in $first || $net in $last} { continue }
        set group [list $net]
        if {[dict exists $mate $net]} { lappend group [dict get $mate $net] }
        set placed -1
        for {set t $shared_from} {$t < [llength $used]} {incr t} {
            set free 1
            foreach member $group {
                lassign [dict get $span $member] a b
                foreach taken [lindex $used $t] {
                    lassign $taken c d
                    if {$a < $d + $gap && $c < $b + $gap} { set free 0 }
                }
            }
            if {$free} { set placed $t; break }
        }
        if {$placed < 0} {
            lappend used {}
            set placed [expr {[llength $used] - 1}]
        }
        foreach member $group {
            set taken [lindex $used $placed]
            lappend taken [dict get $span $member]
            lset used $placed $taken
            dict set result $member [list $placed {*}[dict get $span $member]]
        }
    }

    foreach net $last {
        if {![dict exists $span $net]} { continue }
        dict set result $net [list [llength $used] {*}[dict get $span $net]]
        lappend used [list [dict get $span $net]]
    }
    dict set result count [llength $used]
    return $result
}

# ------------------------------------------------------------------
# Switch block
# ------------------------------------------------------------------

# Lay out the x slots of a switch block centred on cx
# Returns x0, width, the placed items ({item info x}) and the pins ({net x}) of
# the source/drain channel (sd) and the two gate channels (pg, ng).
proc dd::switch_slots {items cx {vdd vdd} {vss vss}} {
    set slot_gap 0.5
    set width 0.0
    set slots {}
    foreach item $items {
        switch -- [lindex $item 0] {
            fet {
                lassign $item - name kind w l d g s
                set info [dd::fet $kind $w $l [expr {$kind eq "pfet" ? "top" : "bottom"}]]
                lassign [dict get $info bbox] bx1 by1 bx2 by2
                lappend slots [list $item $info [expr {$width - $bx1}]]
                set width [expr {$width + ($bx2 - $bx1) + $slot_gap}]
            }
            thru - taps {
                lappend slots [list $item {} [expr {$width + 0.15}]]
                set width [expr {$width + 0.3 + $slot_gap}]
            }
            default { dd::fail "unknown switch block item $item" }
        }
    }
    set width [expr {$width - $slot_gap}]
    set x0 [dd::grid [expr {$cx - $width / 2.0}]]

    set sd_pins {}
    set p_pins {}
    set n_pins {}
    set placed {}
    foreach slot $slots {
        lassign $slot item info offset
        set x [dd::grid [expr {$x0 + $offset}]]
        switch -- [lindex $item 0] {
            fet {
                lassign $item - name kind w l d g s
                lassign [dict get $info sd] left right
                lappend sd_pins [list $d [expr {$x + ([lindex $left 0] + [lindex $left 2]) / 2.0}]]
                lappend sd_pins [list $s [expr {$x + ([lindex $right 0] + [lindex $right 2]) / 2.0}]]
                set poly [dict get $info gate]
                set gate_pin [list $g [expr {$x + ([lindex $poly 0] + [lindex $poly 2]) / 2.0}]]
                if {$kind eq "pfet"} { lappend p_pins $gate_pin } else { lappend n_pins $gate_pin }
            }
            thru {
                lappend p_pins [list [lindex $item 1] $x]
                lappend n_pins [list [lindex $item 1] $x]
            }
            taps {
                lappend sd_pins [list $vdd $x] [list $vss $x]
            }
        }
        lappend placed [list $item $info $x]
    }
    return [dict create x0 $x0 width $width placed $placed sd $sd_pins pg $p_pins ng $n_pins]
}

# Draw a row of PMOS over a row of NMOS with three met2 channels
# From the top: PMOS gate channel, n-tap strip, PMOS row (poly contacts up),
# source/drain channel, NMOS row (poly contacts down), p-tap strip and NMOS gate
# channel. Each device has an x slot of its own, so met1 straps from the
# terminals never cross, and a via1 joins each strap to its net's track.
# items, in x order:
#   {fet NAME nfet|pfet W L D G S}  a transistor, body on the tap of its row
#   {thru NET}                      a met1 wire between the two gate channels
#   {taps}                          straps from the n-tap to vdd and the p-tap to vss
# landings are {net x} of met3 verticals that end on the source/drain channel.
proc dd::switch_block {items landings cx y0 {partners {}} {vdd vdd} {vss vss}} {
    variable track_pitch
    variable track_width
    set tp $track_pitch
    set tw $track_width

    # Place the slots and collect the pins of each channel
    set slots [dd::switch_slots $items $cx $vdd $vss]
    set x0 [dict get $slots x0]
    set width [dict get $slots width]
    set placed [dict get $slots placed]
    set sd_pins [concat $landings [dict get $slots sd]]
    set p_pins [dict get $slots pg]
    set n_pins [dict get $slots ng]

    # Assign tracks
    # vss takes the lowest and vdd the highest S/D track, because both tap
    # straps of a taps slot share its x.
    set sd_tracks [dd::assign_tracks $sd_pins [list $vss] [list $vdd] $partners]
    set p_tracks [dd::assign_tracks $p_pins {} {} $partners]
    set n_tracks [dd::assign_tracks $n_pins {} {} $partners]

    # Stack the rows
    set n_height 0.0
    set p_height 0.0
    foreach p $placed {
        set info [lindex $p 1]
        if {$info eq {}} { continue }
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        if {[dict get $info kind] eq "nfet"} {
            set n_height [expr {max($n_height, $by2 - $by1)}]
        } else {
            set p_height [expr {max($p_height, $by2 - $by1)}]
        }
    }
    set ng_y0 [dd::grid [expr {$y0 + 0.4}]]
    set ptap_y [dd::grid [expr {$ng_y0 + max([dict get $n_tracks count] - 1, 0) * $tp + 0.9}]]
    set nrow_y [dd::grid [expr {$ptap_y + 0.75}]]
    set sd_y0 [dd::grid [expr {$nrow_y + $n_height + 0.6}]]
    set prow_y [dd::grid [expr {$sd_y0 + max([dict get $sd_tracks count] - 1, 0) * $tp + 0.6}]]
    set ntap_y [dd::grid [expr {$prow_y + $p_height + 0.75}]]
    set pg_y0 [dd::grid [expr {$ntap_y + 0.9}]]
    set ytop [dd::grid [expr {$pg_y0 + max([dict get $p_tracks count] - 1, 0) * $tp + 0.4}]]

    set ty [dict create sd {} pg {} ng {}]
    foreach {channel tracks base} [list sd $sd_tracks $sd_y0 pg $p_tracks $pg_y0 ng $n_tracks $ng_y0] {
        dict for {net t} $tracks {
            if {$net eq "count"} { continue }
            set y [dd::grid [expr {$base + [lindex $t 0] * $tp}]]
            dict set ty $channel $net $y
            dd::rect m2 [lindex $t 1] [expr {$y - $tw / 2}] [lindex $t 2] [expr {$y + $tw / 2}]
        }
    }

    # Draw the tap strips and the n-well
    set tx1 [expr {$x0 - 0.1}]
    set tx2 [expr {$x0 + $width + 0.1}]
    foreach {diff contact y} [list psd psc $ptap_y nsd nsc $ntap_y] {
        dd::rect $diff $tx1 [expr {$y - 0.25}] $tx2 [expr {$y + 0.25}]
        dd::rect li $tx1 [expr {$y - 0.165}] $tx2 [expr {$y + 0.165}]
        dd::rect $contact [expr {$tx1 + 0.1}] [expr {$y - 0.085}] [expr {$tx2 - 0.1}] [expr {$y + 0.085}]
    }
    dd::rect nwell [expr {$tx1 - 0.4}] [expr {$prow_y - 0.1}] [expr {$tx2 + 0.4}] [expr {$ntap_y + 0.6}]

    # Place the devices and strap them to their tracks
    set sd_y [dict get $ty sd]
    foreach p $placed {
        lassign $p item info x
        switch -- [lindex $item 0] {
            fet {
                lassign $item - name kind w l d g s
                lassign [dict get $info bbox] bx1 by1 bx2 by2
                set y [expr {($kind eq "nfet" ? $nrow_y : $prow_y) - $by1}]
                dd::place [dict get $info cell] [dict get $info bbox] $x $y $name
                foreach column [dict get $info sd] net [list $d $s] {
                    lassign $column c1 cy1 c2 cy2
                    set yt [dict get $sd_y $net]
                    dd::rect m1 [expr {$x + $c1 - 0.03}] [expr {$y + ($cy1 + $cy2) / 2.0}] [expr {$x + $c2 + 0.03}] $yt
                    dd::via1 [expr {$x + ($c1 + $c2) / 2.0}] $yt v
                }
                lassign [dict get $info gate] g1 gy1 g2 gy2
                set yt [dict get $ty [expr {$kind eq "nfet" ? "ng" : "pg"}] $g]
                dd::rect m1 [expr {$x + $g1 - 0.03}] [expr {$y + ($gy1 + $gy2) / 2.0}] [expr {$x + $g2 + 0.03}] $yt
                dd::via1 [expr {$x + ($g1 + $g2) / 2.0}] $yt v
            }
            thru {
                set net [lindex $item 1]
                set ya [dict get $ty ng $net]
                set yb [dict get $ty pg $net]
                dd::rect m1 [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb
                dd::via1 $x $ya v
                dd::via1 $x $yb v
            }
            taps {
                set yv [dict get $sd_y $vdd]
                set ys [dict get $sd_y $vss]
                dd::rect m1 [expr {$x - 0.15}] $yv [expr {$x + 0.15}] [expr {$ntap_y + 0.2}]
                dd::crect mcon $x $ntap_y 0.17 0.17
                dd::via1 $x $yv v
                dd::rect m1 [expr {$x - 0.15}] [expr {$ptap_y - 0.2}] [expr {$x + 0.15}] $ys
                dd::crect mcon $x $ptap_y 0.17 0.17
                dd::via1 $x $ys v
            }
        }
    }

    # Land the met3 verticals
    foreach landing $landings {
        lassign $landing net x
        dd::via2 $x [dict get $sd_y $net] h
    }
    return [dict create x0 $x0 x1 [expr {$x0 + $width}] y0 $y0 ytop $ytop \
                tracks [dict create sd $sd_tracks pg $p_tracks ng $n_tracks] y $ty]
}

# Label a net at the left end of its track in a channel (sd, pg or ng)
proc dd::label_track {block channel net} {
    variable track_width
    set tracks [dict get $block tracks $channel]
    if {![dict exists $tracks $net]} { dd::fail "no track for $net in the $channel channel" }
    set a [lindex [dict get $tracks $net] 1]
    set y [dict get $block y $channel $net]
    dd::text $net m2 $a [expr {$y - $track_width / 2}] [expr {$a + 0.3}] [expr {$y + $track_width / 2}]
}

# ------------------------------------------------------------------
# PNP array
# ------------------------------------------------------------------

# Read the emitter (met1) and the base's n+ ring of the kit's PNP cell
# base is the ring's left side, base_bottom and base_top its lower and upper
# sides, each as a strap box in cell um.
proc dd::pnp_geometry {cell} {
    variable top
    load $cell
    units internal
    lassign [dd::cell_bbox] x1 y1 x2 y2
    set emitter [dd::paint_bbox metal1 $x1 $y1 $x2 $y2]
    set ring [dd::paint_bbox nsubdiff $x1 $y1 $x2 $y2]
    set sides {}
    if {$emitter ne {} && $ring ne {}} {
        lassign $emitter ex1 ey1 ex2 ey2
        lassign $ring rx1 ry1 rx2 ry2
        set xm [expr {($ex1 + $ex2) / 2.0}]
        set ym [expr {($ey1 + $ey2) / 2.0}]
        set sides [list \
            [dd::paint_bbox nsubdiff $rx1 [expr {$ym - 1.0}] $ex1 [expr {$ym + 1.0}]] \
            [dd::paint_bbox nsubdiff [expr {$xm - 1.0}] $ry1 [expr {$xm + 1.0}] $ey1] \
            [dd::paint_bbox nsubdiff [expr {$xm - 1.0}] $ey2 [expr {$xm + 1.0}] $ry2]]
    }
    load $top
    units internal
    if {[llength $sides] != 3 || {} in $sides} { dd::fail "could not find the emitter and base of $cell" }
    lassign $sides left bottom upper
    if {[lindex $left 2] - [lindex $left 0] < 0.33 || [lindex $bottom 3] - [lindex $bottom 1] < 0.33
        || [lindex $upper 3] - [lindex $upper 1] < 0.33} {
        dd::fail "the base ring of $cell is too narrow to strap"
    }
    set base [list [lindex $left 0] [expr {$ey1 - 0.3}] [lindex $left 2] [expr {$ey2 + 0.3}]]
    set base_bottom [list [expr {$ex1 - 0.3}] [lindex $bottom 1] [expr {$ex2 + 0.3}] [lindex $bottom 3]]
    set base_top [list [expr {$ex1 - 0.3}] [lindex $upper 1] [expr {$ex2 + 0.3}] [lindex $upper 3]]
    return [dict create size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] emitter $emitter \
                base $base base_bottom $base_bottom base_top $base_top]
}

# Read (once) the kit's PNP cell from a probe instance
proc dd::pnp_kit {} {
    variable pnp
    if {$pnp eq {}} {
        set model [dict get $::kit bjt]
        dd::setbox 0 0 0 0
        magic::gencell sky130::$model dd_probe nx 1 ny 1
        units internal
        if {[instance list celldef dd_probe] eq ""} { dd::fail "the kit generator placed no PNP" }
        set pnp [dd::pnp_geometry [instance list celldef dd_probe]]
        select cell dd_probe
        delete
        select clear
        set defaults [sky130::${model}_defaults]
        dict set pnp xstep [dict get $defaults xstep]
        dict set pnp ystep [dict get $defaults ystep]
    }
    return $pnp
}

# Place one kit PNP with its lower-left corner at (x, y)
proc dd::pnp_place {x y name} {
    set model [dict get $::kit bjt]
    dd::setbox $x $y $x $y
    magic::gencell sky130::$model $name nx 1 ny 1
    units internal
    if {[instance list celldef $name] eq ""} { dd::fail "the kit generator placed no PNP $name" }
}

# Strap a side of the base ring (box in cell um) up to met1 in the cell at (x, y)
proc dd::pnp_strap {box x y} {
    lassign $box bx1 by1 bx2 by2
    if {$bx2 - $bx1 < $by2 - $by1} {
        set xb [expr {$x + ($bx1 + $bx2) / 2.0}]
        dd::rect mcon [expr {$xb - 0.085}] [expr {$y + $by1 + 0.1}] [expr {$xb + 0.085}] [expr {$y + $by2 - 0.1}]
        dd::rect m1 [expr {$xb - 0.145}] [expr {$y + $by1}] [expr {$xb + 0.145}] [expr {$y + $by2}]
    } else {
        set yb [expr {$y + ($by1 + $by2) / 2.0}]
        dd::rect mcon [expr {$x + $bx1 + 0.1}] [expr {$yb - 0.085}] [expr {$x + $bx2 - 0.1}] [expr {$yb + 0.085}]
        dd::rect m1 [expr {$x + $bx1}] [expr {$yb - 0.145}] [expr {$x + $bx2}] [expr {$yb + 0.145}]
    }
}

# Draw the PNP array
# rows are strings of letters, top row first, and nets maps a letter to its
# {emitter base}. The cells abut at the kit's step, so their collector rings
# merge, and the array is centred on cx. Every net of a row has a met2 line across the emitters, with via1 to
# the emitters and base straps on it and via2 to the net's met3 vertical at the
# x given in verticals. Returns the array's bbox and each net's highest line.
proc dd::pnp_array {rows nets cx y0 verticals {prefix Q}} {
    set pnp [dd::pnp_kit]
    set xstep [dict get $pnp xstep]
    set ystep [dict get $pnp ystep]
    set row_count [llength $rows]
    set column_count [string length [lindex $rows 0]]

    # Centre the array on cx
    lassign [dict get $pnp size] width height
    set x0 [dd::grid [expr {$cx - (($column_count - 1) * $xstep + $width) / 2.0}]]

    # Give every net a line height, the same in every row
    set order {}
    foreach letter [lsort [dict keys $nets]] {
        foreach net [dict get $nets $letter] {
            if {$net ni $order} { lappend order $net }
        }
    }

    set count [dict create]
    set highest [dict create]
    set lines {}
    for {set r 0} {$r < $row_count} {incr r} {
        set row [lindex $rows $r]
        set y [dd::grid [expr {$y0 + ($row_count - 1 - $r) * $ystep}]]
        set spans [dict create]
        for {set c 0} {$c < $column_count} {incr c} {
            set letter [string index $row $c]
            if {![dict exists $nets $letter]} { dd::fail "no nets for PNP letter $letter" }
            lassign [dict get $nets $letter] emitter_net base_net
            set x [dd::grid [expr {$x0 + $c * $xstep}]]
            dict incr count $letter
            set name "${prefix}_${letter}[dict get $count $letter]"

            # Place the kit's device
            dd::pnp_place $x $y $name
            if {$lines eq {}} { set lines [dd::pnp_lines $order $pnp] }
            lassign [dict get $pnp emitter] ex1 ey1 ex2 ey2
            lassign [dict get $pnp base] bx1 by1 bx2 by2
            set xe [expr {$x + ($ex1 + $ex2) / 2.0}]
            set xb [expr {$x + ($bx1 + $bx2) / 2.0}]

            # Strap the base ring up to met1
            dd::pnp_strap [list $bx1 $by1 $bx2 $by2] $x $y

            # Drop vias from the row lines
            foreach net [list $emitter_net $base_net] xv [list $xe $xb] {
                set ly [expr {$y + [dict get $lines $net]}]
                dd::via1 $xv $ly v
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] a b
                    dict set spans $net [list [expr {min($a, $xv)}] [expr {max($b, $xv)}] $ly]
                } else {
                    dict set spans $net [list $xv $xv $ly]
                }
            }
        }

        # Draw the row lines and join them to the verticals
        dict for {net span} $spans {
            lassign $span a b ly
            if {![dict exists $verticals $net]} { dd::fail "no vertical for PNP net $net" }
            set xv [dict get $verticals $net]
            dd::rect m2 [expr {min($a, $xv) - 0.3}] [expr {$ly - 0.15}] [expr {max($b, $xv) + 0.3}] [expr {$ly + 0.15}]
            dd::via2 $xv $ly h
            if {![dict exists $highest $net] || [dict get $highest $net] < $ly} { dict set highest $net $ly }
        }
    }
    set x1 [expr {$x0 + ($column_count - 1) * $xstep + $width}]
    set y1 [expr {$y0 + ($row_count - 1) * $ystep + $height}]
    return [dict create bbox [list $x0 $y0 $x1 $y1] top $highest]
}

# Spread the row lines over the emitter's met1
proc dd::pnp_lines {order pnp} {
    set pitch 0.6
    lassign [dict get $pnp emitter] - ey1 - ey2
    if {([llength $order] - 1) * $pitch + 0.6 > $ey2 - $ey1} {
        dd::fail "[llength $order] PNP nets do not fit over the emitter"
    }
    set mid [expr {($ey1 + $ey2) / 2.0}]
    set lines [dict create]
    set k 0
    foreach net $order {
        dict set lines $net [dd::grid [expr {$mid + ($k - ([llength $order] - 1) / 2.0) * $pitch}]]
        incr k
    }
    return $lines
}

# Plan the columns of a pair's PNP array centred on cx
# Returns the array's x extent and the x of the met3 verticals: for the up
# side (left) and the down side (right) the emitter's outer and the base's
# inner one, and the two dummy feeds.
proc dd::pnp_pair_plan {rows cx} {
    set pnp [dd::pnp_kit]
    lassign [dict get $pnp size] width
    set n [string length [lindex $rows 0]]
    if {$width < 6.0} { dd::fail "the PNP cell is too narrow for the side verticals" }
    set x0 [dd::grid [expr {$cx - (($n - 1) * [dict get $pnp xstep] + $width) / 2.0}]]
    set x1 [expr {$x0 + ($n - 1) * [dict get $pnp xstep] + $width}]
    return [dict create x0 $x0 x1 $x1 \
                up [dict create e [expr {$x0 + 1.6}] b [expr {$x0 + $width - 1.1}]] \
                down [dict create e [expr {$x1 - 1.6}] b [expr {$x1 - $width + 1.1}]] \
                feeds [list [expr {$x0 + 0.4}] [expr {$x1 - 0.4}]]]
}

# Draw the PNP array of a pair: one active row inside a ring of dummies
# rows are the three rows of the array, top first. up and down are
# {letter emitter base} of the two sides: the up side is wired out through the
# top dummy row to verticals over the left dummy column, the down side through
# the bottom dummy row to verticals over the right one, so no wire of one side
# passes a device or a wire of the other. In its dummy row each side has a met2
# base line next to the active row and a met4 emitter plate over the whole row.
# A device's base strap sits on the edge that faces its lines, and its emitter
# carries via arrays up to a met4 pad with a wide stub to the plate, because
# the discharge current flows this way. Met1 on the collector ring screens
# every device of the active row from its neighbours and from the lines. The
# dummies are tied together in met1 and take the dummy net from two feeds on
# the bottom row's line.
# Returns the bbox and, for each side net and the feeds, {x y}: the x of its
# met3 vertical and the y where the vertical meets its line. An emitter has a
# third value, the y from which its vertical may be wider than 1 um.
proc dd::pnp_pair {rows up down cx y0 {prefix Q}} {
    set pnp [dd::pnp_kit]
    set xstep [dict get $pnp xstep]
    set ystep [dict get $pnp ystep]
    lassign [dict get $pnp size] width height
    lassign [dict get $pnp emitter] ex1 ey1 ex2 ey2
    set xm [expr {($ex1 + $ex2) / 2.0}]
    set ym [expr {($ey1 + $ey2) / 2.0}]

    # Check the pattern
    if {[llength $rows] != 3} {
        dd::fail "the pair's PNP array needs exactly one active row, not [expr {[llength $rows] - 2}]"
    }
    lassign $rows upper middle lower
    set n [string length $middle]
    set letters [list [lindex $up 0] [lindex $down 0]]
    foreach row [list $upper $lower] {
        if {[string length $row] != $n || [string map {D ""} $row] ne ""} {
            dd::fail "the pair's PNP rows $rows need a dummy row above and below the active one"
        }
    }
    if {[string index $middle 0] ne "D" || [string index $middle end] ne "D"} {
        dd::fail "the pair's active PNP row $middle needs a dummy at each end"
    }
    foreach letter [split [string range $middle 1 end-1] ""] {
        if {$letter ni $letters} { dd::fail "no nets for PNP letter $letter" }
    }

    # Place the lines of each side in its dummy row
    set plan [dd::pnp_pair_plan $rows $cx]
    set x0 [dict get $plan x0]
    set x1 [dict get $plan x1]
    set ya [expr {$y0 + $ystep}]
    set ytop [expr {$y0 + 2 * $ystep}]
    set lines [dict create \
        up [dict create b [expr {$ytop + 1.2}] e [expr {$ytop + $height - 1.2}]] \
        down [dict create b [expr {$y0 + $height - 1.2}] e [expr {$y0 + 1.2}]]]

    # Place the devices, strap the bases and run the stubs
    set count [dict create]
    set spans [dict create up/b {} up/e {} down/b {} down/e {}]
    for {set r 0} {$r < 3} {incr r} {
        set row [lindex $rows $r]
        set y [dd::grid [expr {$y0 + (2 - $r) * $ystep}]]
        for {set c 0} {$c < $n} {incr c} {
            set letter [string index $row $c]
            set x [dd::grid [expr {$x0 + $c * $xstep}]]
            set left [expr {2 * $c < $n}]
            dict incr count $letter
            dd::pnp_place $x $y "${prefix}_${letter}[dict get $count $letter]"

            # Tie a dummy's base to its emitter
            if {$letter eq "D"} {
                lassign [dict get $pnp base] bx1 by1 bx2 by2
                if {!$left} { lassign [list [expr {$width - $bx2}] [expr {$width - $bx1}]] bx1 bx2 }
                dd::pnp_strap [list $bx1 $by1 $bx2 $by2] $x $y
                set xs [expr {$x + ($bx1 + $bx2) / 2.0}]
                dd::rect m1 $xs [expr {$y + $ym - 0.15}] [expr {$x + $xm}] [expr {$y + $ym + 0.15}]
                continue
            }

            # Strap the base on the edge that faces the side's lines
            set side [expr {$letter eq [lindex $up 0] ? "up" : "down"}]
            set strap [dict get $pnp [expr {$side eq "up" ? "base_top" : "base_bottom"}]]
            dd::pnp_strap $strap $x $y
            set xb [expr {$x + ($left ? $ex1 : $ex2)}]
            set yb [expr {$y + ([lindex $strap 1] + [lindex $strap 3]) / 2.0}]
            set xe [expr {$x + $xm}]
            set ye [expr {$y + $ym}]
            dd::via1 $xb $yb h
            dd::rect m2 [expr {$xb - 0.15}] $yb [expr {$xb + 0.15}] [dict get $lines $side b]

            # Stack via arrays on the emitter and leave it by a wide met4 stub
            # The stack is a column 1.6 um wide, which keeps it away from the
            # bottom plate verticals beside the inner devices.
            set py1 [expr {$y + $ey1}]
            set py2 [expr {$y + $ey2}]
            foreach layer {m2 m3} { dd::rect $layer [expr {$xe - 0.8}] $py1 [expr {$xe + 0.8}] $py2 }
            dd::rect via1 [expr {$xe - 0.7}] [expr {$py1 + 0.1}] [expr {$xe + 0.7}] [expr {$py2 - 0.1}]
            dd::rect via2 [expr {$xe - 0.65}] [expr {$py1 + 0.15}] [expr {$xe + 0.65}] [expr {$py2 - 0.15}]
            # Met4 and via3 cover only the half of the emitter that faces the
            # stub, which keeps the stacks of the two sides further apart.
            set v1 [expr {$side eq "up" ? $ye - 0.3 : $py1 + 0.15}]
            set v2 [expr {$side eq "up" ? $py2 - 0.15 : $ye + 0.3}]
            dd::rect m4 [expr {$xe - 0.8}] [expr {$v1 - 0.15}] [expr {$xe + 0.8}] [expr {$v2 + 0.15}]
            dd::rect via3 [expr {$xe - 0.65}] $v1 [expr {$xe + 0.65}] $v2
            dd::rect m4 [expr {$xe - 1.0}] $ye [expr {$xe + 1.0}] [dict get $lines $side e]
            dict lappend spans $side/b $xb
            dict lappend spans $side/e $xe
        }
    }

    # Screen the active row with met1 on the collector ring
    # Neighbouring cells overlap, and the shared ring is centred in the overlap.
    set overlap [expr {($width - $xstep) / 2.0}]
    set sx1 [expr {$x0 + $xstep + $overlap}]
    set sx2 [expr {$x0 + ($n - 1) * $xstep + $overlap}]
    foreach sy [list [expr {$ya + $overlap}] [expr {$ya + $ystep + $overlap}]] {
        dd::rect li [expr {$sx1 - 0.22}] [expr {$sy - 0.22}] [expr {$sx2 + 0.22}] [expr {$sy + 0.22}]
        dd::rect mcon [expr {$sx1 + 0.5}] [expr {$sy - 0.085}] [expr {$sx2 - 0.5}] [expr {$sy + 0.085}]
        dd::rect m1 [expr {$sx1 - 0.2}] [expr {$sy - 0.2}] [expr {$sx2 + 0.2}] [expr {$sy + 0.2}]
    }
    for {set c 1} {$c < $n} {incr c} {
        set sx [expr {$x0 + $c * $xstep + $overlap}]
        dd::rect li [expr {$sx - 0.22}] [expr {$ya + 0.5}] [expr {$sx + 0.22}] [expr {$ya + $height - 0.5}]
        dd::rect mcon [expr {$sx - 0.085}] [expr {$ya + 1.0}] [expr {$sx + 0.085}] [expr {$ya + $height - 1.0}]
        dd::rect m1 [expr {$sx - 0.2}] [expr {$ya + $overlap}] [expr {$sx + 0.2}] [expr {$ya + $ystep + $overlap}]
    }

    # Screen each emitter stack from the other side's base line in met2 and met3
    # The screens lie on the collector ring above and below the active row,
    # open only where a base stub crosses, so that every device sees the same.
    foreach sy [list [expr {$ya + $overlap}] [expr {$ya + $ystep + $overlap}]] side {down up} {
        set stubs [lmap xb [dict get $spans $side/b] { list [expr {$xb - 0.6}] [expr {$xb + 0.6}] }]
        set middle [list [expr {$cx - 1.35}] [expr {$cx + 1.35}]]
        set lo [expr {$sx1 + 0.3}]
        set hi [expr {$sx2 - 0.3}]
        dd::cut_box m2 $lo [expr {$sy - 0.2}] $hi [expr {$sy + 0.2}] $stubs
        dd::cut_box m3 $lo [expr {$sy - 0.2}] $hi [expr {$sy + 0.2}] [list $middle]
        dd::cut_box via1 [expr {$lo + 0.1}] [expr {$sy - 0.13}] [expr {$hi - 0.1}] [expr {$sy + 0.13}] [concat $stubs [list $middle]]
        dd::cut_box via2 [expr {$lo + 0.1}] [expr {$sy - 0.14}] [expr {$hi - 0.1}] [expr {$sy + 0.14}] [concat $stubs [list $middle]]
    }

    # Tie the dummies together in met1 round the active row
    set tie_bottom [expr {$y0 + $ym}]
    set tie_top [expr {$ytop + $ym}]
    foreach yl [list $tie_bottom $tie_top] {
        dd::rect m1 [expr {$x0 + 0.2}] [expr {$yl - 0.15}] [expr {$x1 - 0.2}] [expr {$yl + 0.15}]
    }
    foreach xl [list [expr {$x0 + $xm}] [expr {$x1 - $width + $xm}]] {
        dd::rect m1 [expr {$xl - 0.15}] $tie_bottom [expr {$xl + 0.15}] $tie_top
    }

    # Draw each side's lines out to its verticals
    set result [dict create bbox [list $x0 $y0 $x1 [expr {$ytop + $height}]]]
    foreach side {up down} spec [list $up $down] {
        lassign $spec letter emitter base
        if {[dict get $spans $side/e] eq {}} { dd::fail "no PNP of letter $letter in $middle" }
        set lb [dict get $lines $side b]
        set le [dict get $lines $side e]
        set xbv [dict get $plan $side b]
        set xev [dict get $plan $side e]
        set points [concat [dict get $spans $side/b] $xbv]
        dd::rect m2 [expr {[tcl::mathfunc::min {*}$points] - 0.3}] [expr {$lb - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$points] + 0.3}] [expr {$lb + 0.15}]
        dd::via2 $xbv $lb h

        # Draw the emitter line
        set points [concat [dict get $spans $side/e] $xev]
        # The up side's line is wider, because its run to the capacitors is
        # longer. Both narrow to 0.4 um where the bottom plate verticals cross.
        set hw [expr {$side eq "up" ? 1.25 : 1.0}]
        set neck 2.5
        dd::cut_box m4 [expr {[tcl::mathfunc::min {*}$points] - 1.0}] [expr {$le - $hw}] \
            [expr {[tcl::mathfunc::max {*}$points] + 1.0}] [expr {$le + $hw}] [list [list [expr {$cx - $neck}] [expr {$cx + $neck}]]]
        dd::rect m4 [expr {$cx - $neck - 0.1}] [expr {$le - 0.2}] [expr {$cx + $neck + 0.1}] [expr {$le + 0.2}]
        set inward [expr {$xev < $cx ? 1 : -1}]
        lassign [lsort -real [list [expr {$xev - $inward * 0.5}] [expr {$xev + $inward * 1.5}]]] pad1 pad2
        dd::rect m3 $pad1 [expr {$le - $hw}] $pad2 [expr {$le + $hw}]
        dd::rect via3 [expr {$pad1 + 0.15}] [expr {$le - $hw + 0.15}] [expr {$pad2 - 0.15}] [expr {$le + $hw - 0.15}]
        set wide [expr {$side eq "up" ? $le - $hw : $y0 + $ym + 0.6}]
        dict set result $emitter [list $xev $le $wide]
        dict set result $base [list $xbv $lb]
    }

    # Feed the dummies at both ends of the bottom row's line
    set feeds {}
    foreach xf [dict get $plan feeds] {
        dd::via1 $xf $tie_bottom h
        dd::via2 $xf $tie_bottom h
        lappend feeds [list $xf $tie_bottom]
    }
    dict set result feeds $feeds
    return $result
}

# Draw a p+ substrate tap ring (psd, licon, li, mcon, met1) gap outside a box
# The upper and lower sides are w wide and the left and right ones side wide
# (w if not given). A side wider than 0.6 um has contacts over its whole width,
# so that the substrate current meets more licon cuts. Contacts stop short of
# the corners. Returns the outer box, the centre lines and the width of the
# met1 on the upper and lower sides and on the left and right ones.
proc dd::guard_ring {x1 y1 x2 y2 {gap 0.8} {w 0.6} {side {}}} {
    if {$side eq {}} { set side $w }
    set ax1 [expr {$x1 - $gap - $side}]
    set ay1 [expr {$y1 - $gap - $w}]
    set ax2 [expr {$x2 + $gap + $side}]
    set ay2 [expr {$y2 + $gap + $w}]
    set cx1 [expr {$ax1 + $side / 2.0}]
    set cy1 [expr {$ay1 + $w / 2.0}]
    set cx2 [expr {$ax2 - $side / 2.0}]
    set cy2 [expr {$ay2 - $w / 2.0}]

    # Draw the upper and lower sides, then the left and right ones
    set band [expr {max(0.17, $w - 0.43)}]
    set side_band [expr {max(0.17, $side - 0.43)}]
    foreach {layer h v} [list psd $w $side li [expr {$band + 0.16}] [expr {$side_band + 0.16}] \
                             m1 [expr {$band + 0.16}] [expr {$side_band + 0.16}]] {
        set hh [expr {$h / 2.0}]
        set hv [expr {$v / 2.0}]
        dd::rect $layer [expr {$cx1 - $hv}] [expr {$cy1 - $hh}] [expr {$cx2 + $hv}] [expr {$cy1 + $hh}]
        dd::rect $layer [expr {$cx1 - $hv}] [expr {$cy2 - $hh}] [expr {$cx2 + $hv}] [expr {$cy2 + $hh}]
        dd::rect $layer [expr {$cx1 - $hv}] [expr {$cy1 - $hh}] [expr {$cx1 + $hv}] [expr {$cy2 + $hh}]
        dd::rect $layer [expr {$cx2 - $hv}] [expr {$cy1 - $hh}] [expr {$cx2 + $hv}] [expr {$cy2 + $hh}]
    }
    set hb [expr {$band / 2.0}]
    set vb [expr {$side_band / 2.0}]
    set ex [expr {0.5 + ($side_band - 0.17) / 2.0}]
    set ey [expr {0.5 + ($band - 0.17) / 2.0}]
    foreach layer {psc mcon} {
        dd::rect $layer [expr {$cx1 + $ex}] [expr {$cy1 - $hb}] [expr {$cx2 - $ex}] [expr {$cy1 + $hb}]
        dd::rect $layer [expr {$cx1 + $ex}] [expr {$cy2 - $hb}] [expr {$cx2 - $ex}] [expr {$cy2 + $hb}]
        dd::rect $layer [expr {$cx1 - $vb}] [expr {$cy1 + $ey}] [expr {$cx1 + $vb}] [expr {$cy2 - $ey}]
        dd::rect $layer [expr {$cx2 - $vb}] [expr {$cy1 + $ey}] [expr {$cx2 + $vb}] [expr {$cy2 - $ey}]
    }
    return [dict create outer [list $ax1 $ay1 $ax2 $ay2] centre [list $cx1 $cy1 $cx2 $cy2] \
                strap [expr {$band + 0.16}] side_strap [expr {$side_band + 0.16}]]
}

# Join the ring's lower met1 side at x to a met3 vertical just below it
proc dd::ring_joint {ring x {drop 0.8}} {
    set y [lindex [dict get $ring centre] 1]
    dd::via1 $x $y h
    set yv [expr {$y - $drop}]
    dd::rect m2 [expr {$x - 0.15}] $yv [expr {$x + 0.15}] $y
    dd::via2 $x $yv v
    return $yv
}

# ------------------------------------------------------------------
# MIM capacitor array
# ------------------------------------------------------------------

# Make (once) a MIM unit of the kit's generator and read its bounding box and
# the extent of each layer in layers, all in um
proc dd::mim_unit {w l layers} {
    variable top
    set model [dict get $::kit capacitor]
    set cell [magic::gencell_makecell sky130::$model w $w l $l nx 1 ny 1]
    load $cell
    units internal
    set bbox [dd::cell_bbox]
    set unit [dict create cell $cell bbox $bbox]
    foreach layer $layers {
        dict set unit $layer [dd::paint_bbox $layer {*}$bbox]
    }
    load $top
    units internal
    foreach layer $layers {
        if {[dict get $unit $layer] eq {}} { dd::fail "could not read $layer of the MIM unit $cell" }
    }
    return $unit
}

# Draw the unit capacitors of rows (top row first; shorter rows are centred)
# tops maps a letter to its top-plate net. The bottom plates are joined in met3
# under the whole array. Each unit's top plate has a via4 to a met5 strip that
# runs down to its net's met4 bus below the array. The buses follow bus_order,
# the first nearest to the array, and strips of the first net sit left of the
# column centre in the left half (mirrored in the right half).
# Returns the joined met3 box, the bus y of each net and the array's x range.
proc dd::cap_array {rows tops w l cx ybottom bus_order {prefix C}} {
    set unit [dd::mim_unit $w $l {mimcap metal3}]
    set cell [dict get $unit cell]
    lassign [dict get $unit bbox] bx1 by1 bx2 by2
    set capm [dict get $unit mimcap]
    set m3 [dict get $unit metal3]
    lassign $capm mx1 my1 mx2 my2

    # Pitch the units as the kit's own arrays are
    set gap 1.2
    set px [dd::grid [expr {($bx2 - $bx1) + $gap}]]
    set py [dd::grid [expr {($by2 - $by1) + $gap}]]
    set row_count [llength $rows]
    set column_count 0
    foreach row $rows { set column_count [expr {max($column_count, [string length $row])}] }
    set array_width [expr {($column_count - 1) * $px + ($bx2 - $bx1)}]
    set bus_width 1.6
    set bus_gap 1.0
    set strip_offset 4.0
    set xa [dd::grid [expr {$cx - $array_width / 2.0}]]
    set ya [dd::grid [expr {$ybottom + [llength $bus_order] * ($bus_width + $bus_gap) + 1.6}]]
    set bus [dict create]
    set k 0
    foreach net $bus_order {
        dict set bus $net [dd::grid [expr {$ya - 1.6 - $bus_width / 2.0 - $k * ($bus_width + $bus_gap)}]]
        incr k
    }
    set single [expr {[llength [lsort -unique [dict values $tops]]] == 1}]

    # Place the units and their via4s
    set count [dict create]
    set strips [dict create]
    for {set r 0} {$r < $row_count} {incr r} {
        set row [lindex $rows $r]
        set length [string length $row]
        set shift [expr {($column_count - $length) * $px / 2.0}]
        for {set c 0} {$c < $length} {incr c} {
            set letter [string index $row $c]
            if {![dict exists $tops $letter]} { dd::fail "no net for capacitor letter $letter" }
            set net [dict get $tops $letter]
            dict incr count $letter
            set ox [expr {[dd::grid [expr {$xa + $shift + $c * $px}]] - $bx1}]
            set oy [expr {[dd::grid [expr {$ya + ($row_count - 1 - $r) * $py}]] - $by1}]
            dd::place $cell [dict get $unit bbox] $ox $oy "${prefix}_${letter}[dict get $count $letter]"
            set ux [expr {$ox + ($mx1 + $mx2) / 2.0}]
            set uy [expr {$oy + ($my1 + $my2) / 2.0}]
            set side [expr {$single ? 0 : ([lsearch -exact $bus_order $net] == 0 ? -1 : 1)}]
            if {$c + 0.5 > $length / 2.0} { set side [expr {-$side}] }
            set sx [dd::grid [expr {$ux + $side * $strip_offset}]]
            if {![dict exists $strips $net/$sx] || [dict get $strips $net/$sx] < $uy} { dict set strips $net/$sx $uy }
            dd::via4 $sx $uy
        }
    }

    # Join the bottom plates
    set ax1 [expr {$xa + [lindex $m3 0] - $bx1}]
    set ax2 [expr {$xa + $array_width - ($bx2 - [lindex $m3 2])}]
    set ay1 [expr {$ya + [lindex $m3 1] - $by1}]
    set ay2 [expr {$ya + ($row_count - 1) * $py + [lindex $m3 3] - $by1}]
    dd::rect m3 $ax1 $ay1 $ax2 $ay2

    # Run the strips down to the buses
    set reach [dict create]
    dict for {key ytop} $strips {
        lassign [split $key /] net sx
        set yb [dict get $bus $net]
        dd::rect m5 [expr {$sx - 0.8}] [expr {$yb - 0.71}] [expr {$sx + 0.8}] [expr {$ytop + 0.71}]
        dd::via4 $sx $yb
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] a b
            dict set reach $net [list [expr {min($a, $sx)}] [expr {max($b, $sx)}]]
        } else {
            dict set reach $net [list $sx $sx]
        }
    }
    foreach net $bus_order {
        lassign [dict get $reach $net] a b
        set y [dict get $bus $net]
        dd::rect m4 [expr {min($a, $cx - $strip_offset) - 0.9}] [expr {$y - $bus_width / 2.0}] \
            [expr {max($b, $cx + $strip_offset) + 0.9}] [expr {$y + $bus_width / 2.0}]
    }
    return [dict create m3 [list $ax1 $ay1 $ax2 $ay2] bus $bus x1 [expr {min($ax1, $xa)}] x2 [expr {max($ax2, $xa + $array_width)}]]
}

# ------------------------------------------------------------------
# Bottom plate switch banks
# ------------------------------------------------------------------

# Make (once) a kit nfet of many fingers and read its diffusion columns
# The kit puts the gate contacts of neighbouring fingers at opposite ends.
proc dd::bank_cell {fingers w l} {
    variable fets
    variable top
    set key "bank/$fingers/$w/$l"
    if {[info exists fets($key)]} { return $fets($key) }
    set cell [magic::gencell_makecell sky130::[dict get $::kit nfet] w $w l $l nf $fingers m 1 guard 0 \
                  topc 1 botc 0 full_metal 1]
    load $cell
    units internal
    set bb [dd::cell_bbox]
    set contacts [dd::paint_bbox ndiffc {*}$bb]
    set metal [dd::paint_bbox metal1 {*}$bb]
    load $top
    units internal
    if {$contacts eq {} || $metal eq {}} { dd::fail "could not read the diffusion columns of $cell" }
    set first [expr {[lindex $contacts 0] + 0.085}]
    set last [expr {[lindex $contacts 2] - 0.085}]
    set fets($key) [dict create cell $cell bbox $bb first $first pitch [expr {($last - $first) / $fingers}] \
                        gate_y [list [lindex $metal 1] [lindex $metal 3]]]
    return $fets($key)
}

# Draw a bank of fingers centred on (xc, yc) that grounds a bottom plate
# Odd diffusion columns are drains and even ones, the two outer columns among
# them, sources. The upper half of the device has a met2 plate with via1 on the
# drains only and the lower half one with via1 on the sources only. Each plate
# has a via2 field to its own met3. The gate contacts are ringed in met1 and
# reach a met2 gate line under the device.
# Returns the met3 boxes of drain and source and the gate line's extent.
proc dd::bank {fingers w l xc yc name} {
    set info [dd::bank_cell $fingers $w $l]
    dd::place [dict get $info cell] [dict get $info bbox] $xc $yc $name
    set pitch [dict get $info pitch]
    set first [expr {$xc + [dict get $info first]}]
    set last [expr {$first + $fingers * $pitch}]
    lassign [dict get $info gate_y] gy1 gy2
    set gy1 [expr {$yc + $gy1}]
    set gy2 [expr {$yc + $gy2}]
    set hw [expr {$w / 2.0}]

    # Ring the gate contacts in met1
    set rx1 [expr {$first - 0.59}]
    set rx2 [expr {$last + 0.59}]
    set gate_y [expr {$gy1 - 0.35}]
    dd::rect m1 $rx1 $gy1 $rx2 [expr {$gy1 + 0.23}]
    dd::rect m1 $rx1 [expr {$gy2 - 0.23}] $rx2 $gy2
    foreach x [list $rx1 [expr {$rx2 - 0.3}]] {
        dd::rect m1 $x [expr {$gate_y - 0.18}] [expr {$x + 0.3}] $gy2
        dd::via1 [expr {$x + 0.15}] $gate_y v
    }
    dd::rect m2 [expr {$rx1 - 0.05}] [expr {$gate_y - 0.15}] [expr {$rx2 + 0.05}] [expr {$gate_y + 0.15}]

    # Tap the substrate under the gate line
    set tap_y [expr {$gate_y - 0.75}]
    dd::rect psd $rx1 [expr {$tap_y - 0.25}] $rx2 [expr {$tap_y + 0.25}]
    dd::rect li $rx1 [expr {$tap_y - 0.165}] $rx2 [expr {$tap_y + 0.165}]
    dd::rect psc [expr {$rx1 + 0.1}] [expr {$tap_y - 0.085}] [expr {$rx2 - 0.1}] [expr {$tap_y + 0.085}]
    dd::rect mcon [expr {$rx1 + 0.1}] [expr {$tap_y - 0.085}] [expr {$rx2 - 0.1}] [expr {$tap_y + 0.085}]
    dd::rect m1 $rx1 [expr {$tap_y - 0.165}] $rx2 [expr {$tap_y + 0.165}]
    dd::rect via1 $first [expr {$tap_y - 0.13}] $last [expr {$tap_y + 0.13}]
    dd::rect m2 [expr {$first - 0.1}] [expr {$tap_y - 0.2}] [expr {$last + 0.1}] [expr {$tap_y + 0.2}]
    dd::rect via2 $first [expr {$tap_y - 0.14}] $last [expr {$tap_y + 0.14}]

    # Strap the drains up and the sources down
    # The two met3 halves are wide metal, so they stay 0.5 um apart.
    set boxes {}
    foreach sign {1 -1} parity {1 0} {
        set ya [expr {$yc + $sign * 0.3}]
        set yb [expr {$yc + $sign * ($hw - 0.3)}]
        for {set k $parity} {$k <= $fingers} {incr k 2} {
            set x [expr {$first + $k * $pitch}]
            dd::rect m1 [expr {$x - 0.13}] [expr {$ya - $sign * 0.1}] [expr {$x + 0.13}] [expr {$yb + $sign * 0.1}]
            dd::rect via1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb
        }
        dd::rect m2 [expr {$first - 0.2}] [expr {$yc + $sign * 0.15}] [expr {$last + 0.2}] [expr {$yc + $sign * ($hw - 0.15)}]
        dd::rect via2 [expr {$first - 0.1}] [expr {$yc + $sign * 0.35}] [expr {$last + 0.1}] $yb
        set box [list [expr {$first - 0.25}] [expr {$yc + $sign * 0.25}] [expr {$last + 0.25}] [expr {$yc + $sign * ($hw - 0.1)}]]
        dd::rect m3 {*}$box
        lappend boxes [list [lindex $box 0] [expr {min([lindex $box 1], [lindex $box 3])}] \
                           [lindex $box 2] [expr {max([lindex $box 1], [lindex $box 3])}]]
    }
    return [dict create drain [lindex $boxes 0] source [lindex $boxes 1] gate [list $rx1 $rx2 $gate_y]]
}

# ------------------------------------------------------------------
# MIM capacitor pair
# ------------------------------------------------------------------

# Split the two identical rows of a pair into runs of one letter, {letter first count}
proc dd::cap_runs {rows} {
    if {[llength $rows] != 2 || [lindex $rows 0] ne [lindex $rows 1]} {
        dd::fail "the pair layout draws two identical capacitor rows (units a multiple of 4), not $rows"
    }
    set row [lindex $rows 0]
    set runs {}
    for {set c 0} {$c < [string length $row]} {incr c} {
        set letter [string index $row $c]
        if {[llength $runs] && [lindex $runs end 0] eq $letter} {
            lset runs end 2 [expr {[lindex $runs end 2] + 1}]
        } else {
            lappend runs [list $letter $c 1]
        }
    }
    if {[llength $runs] != 3 || [lindex $runs 0 0] ne [lindex $runs 2 0] || [lindex $runs 0 2] != [lindex $runs 2 2]} {
        dd::fail "capacitor row $row is not one side's block at each end round the other side's"
    }
    foreach run $runs {
        if {[lindex $run 2] % 2} { dd::fail "a block of capacitor row $row has an odd number of columns" }
    }
    return $runs
}

# Paint a box on layer, leaving out the x ranges in cuts; returns the pieces
proc dd::cut_box {layer x1 y1 x2 y2 cuts} {
    set pieces [list [list $x1 $x2]]
    foreach cut $cuts {
        lassign $cut p q
        set next {}
        foreach piece $pieces {
            lassign $piece s e
            if {$q <= $s || $p >= $e} { lappend next $piece; continue }
            if {$p - $s >= 0.5} { lappend next [list $s $p] }
            if {$e - $q >= 0.5} { lappend next [list $q $e] }
        }
        set pieces $next
    }
    foreach piece $pieces {
        dd::rect $layer [lindex $piece 0] $y1 [lindex $piece 1] $y2
    }
    return $pieces
}

# Stack a via3 field at y and a via4 at y + 0.9 on one met4 pad
# A nonzero reach stretches the pad that far left (negative) or right, for more cuts.
proc dd::via34 {x y {reach 0.0}} {
    set x1 [expr {$x - 0.65 + min($reach, 0.0)}]
    set x2 [expr {$x + 0.65 + max($reach, 0.0)}]
    dd::rect m3 $x1 [expr {$y - 0.65}] $x2 [expr {$y + 0.65}]
    dd::rect via3 [expr {$x1 + 0.06}] [expr {$y - 0.59}] [expr {$x2 - 0.06}] [expr {$y + 0.59}]
    dd::rect m4 $x1 [expr {$y - 0.65}] $x2 [expr {$y + 1.55}]
    dd::rect via4 [expr {$x1 + 0.06}] [expr {$y + 0.31}] [expr {$x2 - 0.06}] [expr {$y + 1.49}]
    dd::rect m5 [expr {$x1 - 0.06}] [expr {$y + 0.1}] [expr {$x2 + 0.06}] [expr {$y + 1.7}]
}

# Give the sign of the inward direction at x and the signed reach of a feed pad there
proc dd::pair_caps_inward {plan x} {
    set inward [expr {$x < [dict get $plan cx] ? 1 : -1}]
    return [list $inward [expr {$inward * [dict get $plan reach]}]]
}

# Check a pair's capacitor rows and plan its heights and columns
# Returns the letters and nets of the two sides, the unit, the heights of the
# rail, its tracks, the banks and the rows, and the x of every column.
proc dd::pair_caps_plan {rows sides w l bottom cx y0} {
    set runs [dd::cap_runs $rows]
    set outer [lindex $runs 0 0]
    set inner [lindex $runs 1 0]
    foreach letter [list $outer $inner] {
        if {![dict exists $sides $letter]} { dd::fail "no nets for capacitor letter $letter" }
    }
    lassign [dict get $sides $outer] top_out bot_out
    lassign [dict get $sides $inner] top_in bot_in
    set unit [dd::mim_unit $w $l {mimcapcontact}]
    lassign [dict get $unit bbox] bx1 by1 bx2 by2
    lassign [dict get $unit mimcapcontact] mx1 my1 mx2 my2
    set cw [expr {$bx2 - $bx1}]
    set ch [expr {$by2 - $by1}]
    set fingers [dict get $bottom fingers]
    set finger_w [expr {[dict get $bottom w_um] / $fingers}]

    # Set the heights of the rail, its met5 tracks, the banks and the rows
    # From the bottom the tracks are the inner side's dummy, a vss shield and
    # the outer side's feed.
    set unit_gap 1.2
    set block_gap 10.0
    set track 2.4
    set rail_height [expr {2 * $track + 1.6 + 4 * 1.6}]
    set y1 [expr {$y0 + $rail_height}]
    set track_y [dict create $top_in [expr {$y0 + 0.8 + $track / 2.0}] shield [expr {$y0 + $rail_height / 2.0}] \
                     $top_out [expr {$y1 - 0.8 - $track / 2.0}]]
    set feed_y [dict create $top_out [expr {[dict get $track_y $top_out] - 0.9}] \
                    $top_in [expr {[dict get $track_y $top_in] - 0.9}]]
    set yb [dd::grid [expr {$y1 + 4.3}]]
    set ya [dd::grid [expr {$yb + $finger_w / 2.0 + 4.0}]]
    set yt [expr {$ya + 2 * $ch + $unit_gap}]

    # Place the columns, centred on cx
    set xs {}
    set x 0.0
    foreach run $runs {
        if {[llength $xs]} { set x [expr {$x + $block_gap - $unit_gap}] }
        for {set k 0} {$k < [lindex $run 2]} {incr k} {
            lappend xs $x
            set x [expr {$x + $cw + $unit_gap}]
        }
    }
    set xa [dd::grid [expr {$cx - ($x - $unit_gap) / 2.0}]]
    set xs [lmap x $xs { dd::grid [expr {$xa + $x}] }]

    return [dict create row [lindex $rows 0] runs $runs outer $outer nets [list $top_out $bot_out $top_in $bot_in] \
                unit $unit size [list $cw $ch] unit_gap $unit_gap track $track \
                bank [list $fingers $finger_w [dict get $bottom l_um]] \
                heights [list $y0 $y1 $yb $ya $yt] track_y $track_y feed_y $feed_y \
                plate_y [expr {$ya - $by1 + $my1}] xs $xs]
}

# Place the units of a planned pair, each with a via4 field on its top plate
# Returns nothing.
proc dd::pair_caps_units {plan prefix} {
    set unit [dict get $plan unit]
    lassign [dict get $unit bbox] bx1 by1
    lassign [dict get $unit mimcapcontact] mx1 my1 mx2 my2
    lassign [dict get $plan size] cw ch
    lassign [dict get $plan heights] y0 y1 yb ya yt
    set count [dict create]
    foreach uy [list [expr {$ya + $ch + [dict get $plan unit_gap]}] $ya] {
        foreach ux [dict get $plan xs] letter [split [dict get $plan row] ""] {
            dict incr count $letter
            set ox [expr {$ux - $bx1}]
            set oy [expr {$uy - $by1}]
            dd::place [dict get $unit cell] [dict get $unit bbox] $ox $oy "${prefix}_${letter}[dict get $count $letter]"
            dd::rect via4 [expr {$ox + $mx1 + 1.5}] [expr {$oy + $my1 + 1.5}] [expr {$ox + $mx2 - 1.5}] [expr {$oy + $my2 - 1.5}]
        }
    }
}

# Join each block's plates and shield its lower edge
# The shield is met4 on the block's own bottom plate. It reaches down to just
# above the outer side's bottom plate run and leaves a slot for the inner feed.
# Returns the banks as {letter x}, one under every column pair, and the middle
# x of each side's blocks.
proc dd::pair_caps_blocks {plan verticals} {
    set unit [dict get $plan unit]
    lassign [dict get $unit bbox] bx1 by1
    lassign [dict get $unit mimcapcontact] mx1 my1 mx2 my2
    lassign [dict get $plan size] cw ch
    lassign [dict get $plan heights] y0 y1 yb ya yt
    set xs [dict get $plan xs]
    lassign [dict get $plan nets] top_out bot_out top_in
    set slot [dict get $verticals $top_in]
    set banks {}
    set middles [dict create]
    foreach run [dict get $plan runs] {
        lassign $run letter first n
        set bx [lindex $xs $first]
        set ex [expr {[lindex $xs [expr {$first + $n - 1}]] + $cw}]
        dd::rect m3 $bx [expr {$ya - 1.2}] $ex $yt
        lassign [dd::pair_caps_inward $plan $slot] inward reach
        dd::cut_box m4 $bx [expr {$yb + 1.9}] $ex [expr {$ya - 0.4}] \
            [list [lsort -real [list [expr {$slot - $inward * 1.1}] [expr {$slot + $inward * 1.1 + $reach}]]]]
        dd::rect via3 [expr {$bx + 0.3}] [expr {$ya - 0.9}] [expr {$ex - 0.3}] [expr {$ya - 0.5}]
        dd::rect m5 [expr {$bx - $bx1 + $mx1}] [expr {$ya - $by1 + $my1}] [expr {$ex - $cw - $bx1 + $mx2}] [expr {$yt - $ch - $by1 + $my2}]
        dict lappend middles $letter [expr {($bx + $ex) / 2.0}]
        for {set k 0} {$k < $n} {incr k 2} {
            lappend banks [list $letter [expr {[lindex $xs [expr {$first + $k + 1}]] - [dict get $plan unit_gap] / 2.0}]]
        }
    }
    return [dict create banks $banks middles $middles]
}

# Draw the bottom plate switch banks and their gate line
# The side's share of the fingers is split evenly over its banks. Returns the
# x extent of the sources, the x range of each outer side drain and the gate
# line as {x1 y x2}.
proc dd::pair_caps_banks {plan banks} {
    lassign [dict get $plan bank] fingers finger_w length
    lassign [dict get $plan heights] y0 y1 yb ya yt
    set per_side [dict create]
    foreach bank $banks { dict incr per_side [lindex $bank 0] }
    set gate {}
    set rail_x {}
    set outer_drains {}
    set k 0
    foreach bank $banks {
        lassign $bank letter xc
        set share [dict get $per_side $letter]
        if {$fingers % $share} { dd::fail "$fingers bottom switch fingers do not split over $share banks" }
        set b [dd::bank [expr {$fingers / $share}] $finger_w $length $xc $yb "MBOT_${letter}$k"]
        incr k
        lassign [dict get $b drain] dx1 dy1 dx2 dy2
        dd::rect m3 $dx1 $dy1 $dx2 [expr {$ya - 1.2}]
        if {$letter eq [dict get $plan outer]} { lappend outer_drains [list $dx1 $dx2] }
        lassign [dict get $b source] sx1 sy1 sx2 sy2
        dd::rect m3 $sx1 $y0 $sx2 $sy2
        lappend rail_x $sx1 $sx2
        lassign [dict get $b gate] gx1 gx2 gy
        lappend gate $gx1 $gx2
    }
    set gx1 [tcl::mathfunc::min {*}$gate]
    set gx2 [tcl::mathfunc::max {*}$gate]
    dd::rect m2 $gx1 [expr {$gy - 0.15}] $gx2 [expr {$gy + 0.15}]
    return [dict create span [list [tcl::mathfunc::min {*}$rail_x] [tcl::mathfunc::max {*}$rail_x]] \
                outer_drains $outer_drains gate [list $gx1 $gy $gx2]]
}

# Draw the rail from rx1 to rx2 under the banks
# The met3 is open where the verticals pass and the met4 round the two feeds.
# The openings for the top plate verticals and their feeds reach further
# inwards when the plan widens them.
# The inner feed's opening reaches the rail's lower edge. Returns the rail box.
proc dd::pair_caps_rail {plan rx1 rx2 verticals} {
    lassign [dict get $plan nets] top_out bot_out top_in bot_in
    lassign [dict get $plan heights] y0 y1
    set wide [expr {max([dict get $plan widen], [dict get $plan reach])}]
    set cuts [lmap net [list $top_out $bot_out $bot_in $top_in] extra [list $wide 0.0 0.0 $wide] {
        set x [dict get $verticals $net]
        lassign [dd::pair_caps_inward $plan $x] inward
        lsort -real [list [expr {$x - $inward * 1.1}] [expr {$x + $inward * (1.1 + $extra)}]]
    }]
    foreach piece [dd::cut_box m3 $rx1 $y0 $rx2 $y1 $cuts] {
        lassign $piece a b
        dd::rect via3 [expr {$a + 0.3}] [expr {$y0 + 0.3}] [expr {$b - 0.3}] [expr {$y1 - 0.3}]
    }
    set xo [dict get $verticals $top_out]
    set xi [dict get $verticals $top_in]
    set yo [dict get $plan feed_y $top_out]
    set yi [dict get $plan feed_y $top_in]
    set holes {}
    foreach x [list $xo $xi] ya_hole [list [expr {$yo - 1.1}] $y0] yb_hole [list [expr {$yo + 2.0}] [expr {$yi + 2.0}]] {
        lassign [dd::pair_caps_inward $plan $x] inward reach
        lassign [lsort -real [list [expr {$x - $inward * 1.1}] [expr {$x + $inward * 1.1 + $reach}]]] a b
        lappend holes [list $a $ya_hole $b $yb_hole]
    }
    set bands [list $y0 $y1]
    foreach hole $holes { lappend bands [lindex $hole 1] [lindex $hole 3] }
    set bands [lsort -real -unique $bands]
    foreach ya_band [lrange $bands 0 end-1] yb_band [lrange $bands 1 end] {
        set cuts {}
        foreach hole $holes {
            lassign $hole hx1 hy1 hx2 hy2
            if {$hy1 < $yb_band && $hy2 > $ya_band} { lappend cuts [list $hx1 $hx2] }
        }
        dd::cut_box m4 $rx1 $ya_band $rx2 $yb_band $cuts
    }
    return [list $rx1 $y0 $rx2 $y1]
}

# Run the met5 feed tracks and the vss shield over the rail
# The inner side's track is as long as the outer side's and only balances the
# outer side's load to ground. The outer side's track rises to its blocks.
# Returns the y at which the outer side's top plate vertical must end.
proc dd::pair_caps_tracks {plan middles verticals} {
    lassign [dict get $plan nets] top_out bot_out top_in bot_in
    set track [dict get $plan track]
    set track_y [dict get $plan track_y]
    set middle [dict get $middles [dict get $plan outer]]
    set tx1 [expr {[tcl::mathfunc::min {*}$middle] - 0.8}]
    set tx2 [expr {[tcl::mathfunc::max {*}$middle] + 0.8}]
    foreach net [list $top_out $top_in] {
        set x [dict get $verticals $net]
        dd::via34 $x [dict get $plan feed_y $net] [lindex [dd::pair_caps_inward $plan $x] 1]
        set ty [dict get $track_y $net]
        dd::rect m5 $tx1 [expr {$ty - $track / 2.0}] $tx2 [expr {$ty + $track / 2.0}]
    }
    set ys [dict get $track_y shield]
    dd::rect m5 $tx1 [expr {$ys - 0.8}] $tx2 [expr {$ys + 0.8}]
    for {set x [expr {$tx1 + 1.0}]} {$x < $tx2 - 0.9} {set x [expr {$x + 8.0}]} {
        dd::via4 [dd::grid $x] $ys
    }
    foreach xm $middle {
        dd::rect m5 [expr {$xm - 0.8}] [dict get $track_y $top_out] [expr {$xm + 0.8}] [expr {[dict get $plan plate_y] + 1.0}]
    }
    return [dict create $top_out [dict get $plan feed_y $top_out]]
}

# Join the outer side's bottom plates over the banks and feed the inner side up the middle
# The bottom plate run necks down to 0.4 um where it crosses over the inner
# feed. Returns the y at which the other three verticals must end and the span
# of the inner feed that must stay narrow.
proc dd::pair_caps_feeds {plan outer_drains verticals} {
    lassign [dict get $plan nets] top_out bot_out top_in bot_in
    lassign [dict get $plan heights] y0 y1 yb ya
    set xi [dict get $verticals $top_in]
    set lo [tcl::mathfunc::min {*}[concat {*}$outer_drains]]
    set hi [tcl::mathfunc::max {*}[concat {*}$outer_drains]]
    dd::cut_box m4 $lo [expr {$yb + 0.4}] $hi [expr {$yb + 1.4}] [list [list [expr {$xi - 1.5}] [expr {$xi + 1.5}]]]
    dd::rect m4 [expr {$xi - 1.6}] [expr {$yb + 0.7}] [expr {$xi + 1.6}] [expr {$yb + 1.1}]
    foreach drain $outer_drains {
        lassign $drain a b
        dd::rect via3 [expr {$a + 0.3}] [expr {$yb + 0.5}] [expr {$b - 0.3}] [expr {$yb + 1.3}]
    }
    dd::via3 [dict get $verticals $bot_out] [expr {$yb + 0.9}]

    # Feed the inner side up the middle
    dd::via34 $xi [expr {$yb + 3.6}] [lindex [dd::pair_caps_inward $plan $xi] 1]
    dd::rect m5 [expr {$xi - 0.8}] [expr {$yb + 3.6}] [expr {$xi + 0.8}] [expr {[dict get $plan plate_y] + 1.0}]
    set stops [dict create $bot_out [expr {$yb + 0.9}] $top_in [expr {$yb + 3.6}] $bot_in [expr {$ya - 0.8}]]
    set narrow [dict create $top_in [list [expr {$yb - 0.6}] [expr {$yb + 2.6}]]]
    return [dict create stops $stops narrow $narrow]
}

# Draw the ground rail, the bottom plate switch banks and the sampling capacitors of a pair
# sides maps a letter to its {top bottom} nets. Each block of units has its
# bottom plates joined in met3 and its top plates in met5. Every column pair
# has a bank under it whose drain joins the block's plate and whose source
# drops onto a met3 and met4 rail. The outer side's top plate reaches both of
# its blocks by a met5 track over the rail, and its bottom plate by a met4 run
# over the banks. The inner side is fed straight up the middle. verticals
# gives the x of the met3 verticals arriving from below for the four nets, and
# widen how far the two top plate verticals grow inwards across the rail. A
# nonzero widen also stretches their feed pads inwards for more via3 and via4
# cuts. Returns the y at which each vertical must end, the span of the inner
# feed that must stay narrow, the rail, the gate line and the feed pads' reach.
proc dd::pair_caps {rows sides w l bottom cx y0 verticals {prefix C} {widen 0.0}} {
    set plan [dd::pair_caps_plan $rows $sides $w $l $bottom $cx $y0]
    dict set plan cx $cx
    dict set plan widen $widen
    dict set plan reach [expr {$widen > 0 ? 1.6 : 0.0}]
    dd::pair_caps_units $plan $prefix
    set blocks [dd::pair_caps_blocks $plan $verticals]
    set banks [dd::pair_caps_banks $plan [dict get $blocks banks]]
    set rail [dd::pair_caps_rail $plan {*}[dict get $banks span] $verticals]
    set stops [dd::pair_caps_tracks $plan [dict get $blocks middles] $verticals]
    set feeds [dd::pair_caps_feeds $plan [dict get $banks outer_drains] $verticals]
    return [dict create stops [dict merge $stops [dict get $feeds stops]] narrow [dict get $feeds narrow] \
                rail $rail gate [dict get $banks gate] reach [dict get $plan reach]]
}
