# Shared procedures of the drawdown-sizer SKY130 layout generators (Magic, sky130A).
#
# Coordinates are in um and are snapped to the 5 nm grid; Magic works in internal
# units of 5 nm ("units internal" after the magicrc's "scalegrid 1 2").
# Devices come from the kit's device generators:
#   MOSFETs and MIM units: magic::gencell_makecell sky130::<model> ... (then placed)
#   PNPs: magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 (the kit's fixed device)
# Everything else (taps, guard ring, wires, vias, labels) is painted here.
#
# Routing scheme of the switch block (see dd::switch_block):
#   top:    PMOS gate channel (met2 tracks), n-tap strip (li) in the n-well
#           PMOS row (gate contacts up, source/drain straps down)
#   middle: source/drain channel (met2 tracks)
#           NMOS row (source/drain straps up, gate contacts down)
#   bottom: p-tap strip (li), NMOS gate channel (met2 tracks)
# Every device has its own x slot, so met1 verticals never collide; via1 where a
# vertical meets its net's track. Met3 verticals from the PNP array and the
# capacitors land on source/drain tracks with via2.

namespace eval dd {
    variable top ""
    variable fets
    array set fets {}
    # track pitch and width of the met2 channels
    variable tp 0.7
    variable tw 0.3
}

proc dd::fail {message} {
    error "layout: $message"
}

# um -> internal units (5 nm), and snapping in um
proc dd::i {v} { return [expr {int(round($v * 200.0))}] }
proc dd::snap {v} { return [expr {round($v * 200.0) / 200.0}] }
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

# a rectangle centred on (x, y)
proc dd::crect {layer x y w h} {
    dd::rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Contacts as Magic contact areas (Magic writes the cut arrays).
# dir: the direction in which the lower metal runs ("v" or "h"); the upper metal
# gets its extra enclosure across it.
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

# via2: met2 below runs horizontally, met3 above runs vertically (or the reverse)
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

proc dd::label {name layer x1 y1 x2 y2} {
    dd::setbox $x1 $y1 $x2 $y2
    label $name c $layer
}

# ------------------------------------------------------------------
# The cell being drawn
# ------------------------------------------------------------------

proc dd::start {cell} {
    variable top
    set top $cell
    set out $::env(LAYOUT_OUT)
    file delete -force [file join $out $cell.gds]
    load $cell
    units internal
    snap internal
    drc off
}

proc dd::finish {} {
    variable top
    load $top
    select top cell
    set bbox [box values]
    puts stdout "CELL $top bbox_um [lmap v $bbox {dd::u $v}]"
    gds write [file join $::env(LAYOUT_OUT) $top.gds]
}

# Query the bounding box (um) of one layer of a cell's own paint inside a box (um)
proc dd::paint_bbox {layer x1 y1 x2 y2} {
    dd::setbox $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set b [select bbox]
    select clear
    if {[llength $b] != 4} { return {} }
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

# ------------------------------------------------------------------
# MOSFETs: one nf=1 device of the kit's generator, gate contact at the top or bottom
# ------------------------------------------------------------------

# Returns a dict: cell, bbox, sd (left and right diffusion-contact boxes), gate
# (poly-contact box), all in the device cell's um coordinates.
proc dd::fet {kind w l gate} {
    variable fets
    variable top
    set key "$kind/$w/$l/$gate"
    if {[info exists fets($key)]} { return $fets($key) }
    set model [dict get $::kit $kind]
    set topc [expr {$gate eq "top" ? 1 : 0}]
    set botc [expr {1 - $topc}]
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf 1 m 1 guard 0 \
                  topc $topc botc $botc full_metal 1]
    units internal
    snap internal
    load $cell
    set bb [dd::cell_bbox]
    lassign $bb bx1 by1 bx2 by2
    set dc [expr {$kind eq "nfet" ? "ndiffc" : "pdiffc"}]
    set left [dd::paint_bbox $dc $bx1 $by1 0 $by2]
    set right [dd::paint_bbox $dc 0 $by1 $bx2 $by2]
    set pc [dd::paint_bbox polycont $bx1 $by1 $bx2 $by2]
    set m1 [dd::paint_bbox metal1 $bx1 $by1 $bx2 $by2]
    load $top
    units internal
    if {$left eq {} || $right eq {} || $pc eq {}} {
        dd::fail "could not read the terminals of $cell ($kind w=$w l=$l)"
    }
    set info [dict create cell $cell kind $kind w $w l $l bbox $bb sd [list $left $right] gate $pc m1 $m1]
    set fets($key) $info
    return $info
}

# place a cell so that its origin lands on (x, y); returns the instance
proc dd::place {cell bbox x y name} {
    lassign $bbox bx1 by1
    dd::setbox [expr {$x + $bx1}] [expr {$y + $by1}] [expr {$x + $bx1}] [expr {$y + $by1}]
    set inst [getcell $cell]
    if {$name ne ""} { identify $name }
    select clear
    return $inst
}

# ------------------------------------------------------------------
# Tracks: left-edge assignment of nets to met2 tracks of a channel
# pins: list of {net x}; fixed: dict net -> track index (pre-assigned nets,
# negative counts from the last track). Returns dict net -> {track x1 x2}
# and the number of tracks as "count".
# ------------------------------------------------------------------
proc dd::assign_tracks {pins {first {}} {last {}} {margin 0.3} {gap 0.5}} {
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
    set order [lsort -real -index 1 [lmap n [dict keys $span] {list $n [lindex [dict get $span $n] 0]}]]
    set tracks {}   ;# list of right ends per free track
    set result [dict create]
    set n 0
    if {$first ne {}} {
        foreach net $first {
            if {![dict exists $span $net]} { continue }
            lassign [dict get $span $net] a b
            dict set result $net [list $n [expr {$a - $margin}] [expr {$b + $margin}]]
            lappend tracks 1e9
            incr n
        }
    }
    foreach item $order {
        set net [lindex $item 0]
        if {[dict exists $result $net] || [lsearch -exact $last $net] >= 0} { continue }
        lassign [dict get $span $net] a b
        set a [expr {$a - $margin}]
        set b [expr {$b + $margin}]
        set placed -1
        for {set t 0} {$t < [llength $tracks]} {incr t} {
            if {[lindex $tracks $t] + $gap <= $a} { set placed $t; break }
        }
        if {$placed < 0} {
            lappend tracks $b
            set placed [expr {[llength $tracks] - 1}]
        } else {
            lset tracks $placed $b
        }
        dict set result $net [list $placed $a $b]
    }
    foreach net $last {
        if {![dict exists $span $net]} { continue }
        lassign [dict get $span $net] a b
        lappend tracks 1e9
        dict set result $net [list [expr {[llength $tracks] - 1}] [expr {$a - $margin}] [expr {$b + $margin}]]
    }
    dict set result count [llength $tracks]
    return $result
}

# ------------------------------------------------------------------
# Switch block
# items: x-ordered list of
#   {fet NAME nfet|pfet W L D G S}   a transistor (body: vss for nfet, vdd for pfet)
#   {thru NET}                       a met1 wire joining the two gate channels
#   {taps}                           the tap straps: n-tap to vdd, p-tap to vss
# landings: list of {net x}: met3 verticals that come down onto the S/D channel
# cx: centre x of the block; y0: bottom. Returns a dict with the geometry.
# ------------------------------------------------------------------
proc dd::switch_block {items landings cx y0 {vdd vdd} {vss vss}} {
    variable tp
    variable tw
    set slotgap 0.5
    # 1. x slots
    set width 0.0
    set slots {}
    foreach item $items {
        switch -- [lindex $item 0] {
            fet {
                lassign $item - name kind w l d g s
                set info [dd::fet $kind $w $l [expr {$kind eq "pfet" ? "top" : "bottom"}]]
                lassign [dict get $info bbox] bx1 by1 bx2 by2
                set left [expr {$width - $bx1}]
                lappend slots [list $item $info $left]
                set width [expr {$width + ($bx2 - $bx1) + $slotgap}]
            }
            thru - taps {
                lappend slots [list $item {} [expr {$width + 0.15}]]
                set width [expr {$width + 0.3 + $slotgap}]
            }
            default { dd::fail "unknown switch block item $item" }
        }
    }
    set width [expr {$width - $slotgap}]
    set x0 [dd::snap [expr {$cx - $width / 2.0}]]
    # 2. pins of the channels (x only)
    set sdpins {}
    set ppins {}
    set npins {}
    set placed {}
    foreach slot $slots {
        lassign $slot item info xo
        set x [dd::snap [expr {$x0 + $xo}]]
        switch -- [lindex $item 0] {
            fet {
                lassign $item - name kind w l d g s
                lassign [dict get $info sd] left right
                set xl [expr {$x + ([lindex $left 0] + [lindex $left 2]) / 2.0}]
                set xr [expr {$x + ([lindex $right 0] + [lindex $right 2]) / 2.0}]
                set pc [dict get $info gate]
                set xg [expr {$x + ([lindex $pc 0] + [lindex $pc 2]) / 2.0}]
                lappend sdpins [list $d $xl] [list $s $xr]
                if {$kind eq "pfet"} { lappend ppins [list $g $xg] } else { lappend npins [list $g $xg] }
                lappend placed [list fet $item $info $x $xl $xr $xg]
            }
            thru {
                set net [lindex $item 1]
                lappend ppins [list $net $x]
                lappend npins [list $net $x]
                lappend placed [list thru $item {} $x]
            }
            taps {
                lappend sdpins [list $vdd $x] [list $vss $x]
                lappend placed [list taps $item {} $x]
            }
        }
    }
    foreach landing $landings { lappend sdpins $landing }
    # 3. tracks (vdd on the top S/D track, vss on the bottom one: the tap straps share a slot)
    # vss is track 0 (bottom), vdd the last (top)
    set sdt [dd::assign_tracks $sdpins [list $vss] [list $vdd]]
    set pt [dd::assign_tracks $ppins]
    set nt [dd::assign_tracks $npins]
    # 4. rows in y
    set nn [dict get $nt count]
    set ng_y0 [expr {$y0 + 0.4}]                         ;# first NMOS gate track
    set ptap_y [expr {$ng_y0 + max($nn - 1, 0) * $tp + 0.9}]
    set nrow_y [expr {$ptap_y + 0.75}]                   ;# bottom of the NMOS bboxes
    set ntop 0.0
    foreach p $placed {
        if {[lindex $p 0] ne "fet"} { continue }
        set info [lindex $p 2]
        if {[dict get $info kind] ne "nfet"} { continue }
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        set ntop [expr {max($ntop, $by2 - $by1)}]
    }
    set sd_y0 [expr {$nrow_y + $ntop + 0.6}]             ;# first S/D track
    set nsd [dict get $sdt count]
    set prow_y [expr {$sd_y0 + max($nsd - 1, 0) * $tp + 0.6}]  ;# bottom of the PMOS bboxes
    set ptop 0.0
    foreach p $placed {
        if {[lindex $p 0] ne "fet"} { continue }
        set info [lindex $p 2]
        if {[dict get $info kind] ne "pfet"} { continue }
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        set ptop [expr {max($ptop, $by2 - $by1)}]
    }
    set ntap_y [expr {$prow_y + $ptop + 0.75}]
    set pg_y0 [expr {$ntap_y + 0.9}]
    set np [dict get $pt count]
    set ytop [expr {$pg_y0 + max($np - 1, 0) * $tp + 0.4}]
    foreach v {ng_y0 ptap_y nrow_y sd_y0 prow_y ntap_y pg_y0 ytop} { set $v [dd::snap [set $v]] }

    set ty_sd [dict create]
    dict for {net t} $sdt { if {$net ne "count"} { dict set ty_sd $net [dd::snap [expr {$sd_y0 + [lindex $t 0] * $tp}]] } }
    set ty_p [dict create]
    dict for {net t} $pt { if {$net ne "count"} { dict set ty_p $net [dd::snap [expr {$pg_y0 + [lindex $t 0] * $tp}]] } }
    set ty_n [dict create]
    dict for {net t} $nt { if {$net ne "count"} { dict set ty_n $net [dd::snap [expr {$ng_y0 + [lindex $t 0] * $tp}]] } }

    # 5. draw: tracks
    set xmin $x0
    set xmax [expr {$x0 + $width}]
    foreach {tracks ty} [list $sdt $ty_sd $pt $ty_p $nt $ty_n] {
        dict for {net t} $tracks {
            if {$net eq "count"} { continue }
            lassign $t - a b
            set y [dict get $ty $net]
            dd::rect m2 $a [expr {$y - $tw / 2}] $b [expr {$y + $tw / 2}]
            set xmin [expr {min($xmin, $a)}]
            set xmax [expr {max($xmax, $b)}]
        }
    }
    # tap strips over the whole block
    set tx1 [expr {$x0 - 0.1}]
    set tx2 [expr {$x0 + $width + 0.1}]
    dd::rect psd $tx1 [expr {$ptap_y - 0.25}] $tx2 [expr {$ptap_y + 0.25}]
    dd::rect li $tx1 [expr {$ptap_y - 0.165}] $tx2 [expr {$ptap_y + 0.165}]
    dd::rect psc [expr {$tx1 + 0.1}] [expr {$ptap_y - 0.085}] [expr {$tx2 - 0.1}] [expr {$ptap_y + 0.085}]
    dd::rect nsd $tx1 [expr {$ntap_y - 0.25}] $tx2 [expr {$ntap_y + 0.25}]
    dd::rect li $tx1 [expr {$ntap_y - 0.165}] $tx2 [expr {$ntap_y + 0.165}]
    dd::rect nsc [expr {$tx1 + 0.1}] [expr {$ntap_y - 0.085}] [expr {$tx2 - 0.1}] [expr {$ntap_y + 0.085}]
    # one n-well over the PMOS row and the n-tap
    dd::rect nwell [expr {$tx1 - 0.4}] [expr {$prow_y - 0.1}] [expr {$tx2 + 0.4}] [expr {$ntap_y + 0.6}]

    # devices and their straps
    foreach p $placed {
        set kind [lindex $p 0]
        set item [lindex $p 1]
        set x [lindex $p 3]
        switch -- $kind {
            fet {
                lassign $item - name fk w l d g s
                set info [lindex $p 2]
                lassign [lrange $p 4 6] xl xr xg
                lassign [dict get $info bbox] bx1 by1 bx2 by2
                if {$fk eq "nfet"} {
                    set y [expr {$nrow_y - $by1}]
                } else {
                    set y [expr {$prow_y - $by1}]
                }
                dd::place [dict get $info cell] [dict get $info bbox] $x $y $name
                # source/drain straps to the S/D channel
                foreach col [dict get $info sd] net [list $d $s] {
                    lassign $col c1 cy1 c2 cy2
                    set xc [expr {$x + ($c1 + $c2) / 2.0}]
                    set yc [expr {$y + ($cy1 + $cy2) / 2.0}]
                    set yt [dict get $ty_sd $net]
                    dd::rect m1 [expr {$x + $c1 - 0.03}] $yc [expr {$x + $c2 + 0.03}] $yt
                    dd::via1 $xc $yt v
                }
                # gate strap to its gate channel
                lassign [dict get $info gate] g1 gy1 g2 gy2
                set xc [expr {$x + ($g1 + $g2) / 2.0}]
                set yc [expr {$y + ($gy1 + $gy2) / 2.0}]
                set yt [dict get [expr {$fk eq "nfet" ? $ty_n : $ty_p}] $g]
                dd::rect m1 [expr {$x + $g1 - 0.03}] $yc [expr {$x + $g2 + 0.03}] $yt
                dd::via1 $xc $yt v
            }
            thru {
                set net [lindex $item 1]
                set ya [dict get $ty_n $net]
                set yb [dict get $ty_p $net]
                dd::rect m1 [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb
                dd::via1 $x $ya v
                dd::via1 $x $yb v
            }
            taps {
                set yv [dict get $ty_sd $vdd]
                set ys [dict get $ty_sd $vss]
                dd::rect m1 [expr {$x - 0.15}] $yv [expr {$x + 0.15}] [expr {$ntap_y + 0.2}]
                dd::crect mcon $x $ntap_y 0.17 0.17
                dd::via1 $x $yv v
                dd::rect m1 [expr {$x - 0.15}] [expr {$ptap_y - 0.2}] [expr {$x + 0.15}] $ys
                dd::crect mcon $x $ptap_y 0.17 0.17
                dd::via1 $x $ys v
            }
        }
    }
    # landings of met3 verticals
    foreach landing $landings {
        lassign $landing net x
        dd::via2 $x [dict get $ty_sd $net] h
    }
    return [dict create x0 $x0 x1 [expr {$x0 + $width}] xmin $xmin xmax $xmax y0 $y0 ytop $ytop \
                sd $sdt ty_sd $ty_sd pg $pt ty_p $ty_p ng $nt ty_n $ty_n \
                nwell_top [expr {$ntap_y + 0.6}]]
}

# label a net on its channel track, at the left end of the track
proc dd::label_track {block channel net {name ""}} {
    variable tw
    if {$name eq ""} { set name $net }
    set tracks [dict get $block $channel]
    set ty [dict get $block [dict get {sd ty_sd pg ty_p ng ty_n} $channel]]
    if {![dict exists $tracks $net]} { dd::fail "no track for $net in the $channel channel" }
    lassign [dict get $tracks $net] - a b
    set y [dict get $ty $net]
    dd::label $name metal2 $a [expr {$y - $tw / 2}] [expr {$a + 0.3}] [expr {$y + $tw / 2}]
}

# ------------------------------------------------------------------
# PNP array: rows (top row first) of letters; nets: letter -> {emitter base}
# Cells are abutted at the kit's step, so their collector rings merge.
# verticals: dict net -> x of the met3 vertical that joins the net's row lines.
# Returns geometry: bbox, rows' line y per net, top line y per net.
# ------------------------------------------------------------------
proc dd::pnp_array {rows nets x0 y0 verticals {prefix Q}} {
    set model [dict get $::kit bjt]
    set defaults [sky130::${model}_defaults]
    set step [dict get $defaults xstep]
    set ystep [dict get $defaults ystep]
    set nr [llength $rows]
    set nc [string length [lindex $rows 0]]
    # all nets that need lines, in a fixed order; at most 5 lines per row
    set order {}
    foreach letter [lsort [dict keys $nets]] {
        foreach net [dict get $nets $letter] {
            if {[lsearch -exact $order $net] < 0} { lappend order $net }
        }
    }
    set pitch 0.6
    set mid 3.35
    set lines [dict create]
    set k 0
    foreach net $order {
        dict set lines $net [expr {$mid + ($k - ([llength $order] - 1) / 2.0) * $pitch}]
        incr k
    }
    set count [dict create]
    set celltop [dict create]
    for {set r 0} {$r < $nr} {incr r} {
        set row [lindex $rows $r]
        set y [dd::snap [expr {$y0 + ($nr - 1 - $r) * $ystep}]]
        set rownets [dict create]
        for {set c 0} {$c < $nc} {incr c} {
            set letter [string index $row $c]
            set x [dd::snap [expr {$x0 + $c * $step}]]
            if {![dict exists $nets $letter]} { dd::fail "no nets for PNP letter $letter" }
            lassign [dict get $nets $letter] en bn
            dict incr count $letter
            set name "${prefix}_${letter}[dict get $count $letter]"
            dd::setbox $x $y $x $y
            magic::gencell sky130::$model $name nx 1 ny 1
            units internal
            snap internal
            # base contact strip on the left side of the base ring (li -> met1)
            dd::rect mcon [expr {$x + 1.04}] [expr {$y + 1.5}] [expr {$x + 1.21}] [expr {$y + 5.2}]
            dd::rect m1 [expr {$x + 0.98}] [expr {$y + 1.4}] [expr {$x + 1.27}] [expr {$y + 5.3}]
            # vias from the row lines
            set ye [expr {$y + [dict get $lines $en]}]
            set yb [expr {$y + [dict get $lines $bn]}]
            dd::via1 [expr {$x + 3.35}] $ye v
            dd::via1 [expr {$x + 1.125}] $yb v
            foreach {net xv} [list $en [expr {$x + 3.35}] $bn [expr {$x + 1.125}]] {
                set ly [expr {$y + [dict get $lines $net]}]
                if {[dict exists $rownets $net]} {
                    lassign [dict get $rownets $net] a b
                    dict set rownets $net [list [expr {min($a, $xv)}] [expr {max($b, $xv)}] $ly]
                } else {
                    dict set rownets $net [list $xv $xv $ly]
                }
            }
        }
        # row lines and their vias to the verticals
        dict for {net span} $rownets {
            lassign $span a b ly
            if {![dict exists $verticals $net]} { dd::fail "no vertical for PNP net $net" }
            set xv [dict get $verticals $net]
            set a [expr {min($a, $xv) - 0.3}]
            set b [expr {max($b, $xv) + 0.3}]
            dd::rect m2 $a [expr {$ly - 0.15}] $b [expr {$ly + 0.15}]
            dd::via2 $xv $ly h
            if {![dict exists $celltop $net] || [dict get $celltop $net] < $ly} { dict set celltop $net $ly }
        }
    }
    set x1 [expr {$x0 + ($nc - 1) * $step + 6.7}]
    set y1 [expr {$y0 + ($nr - 1) * $ystep + 6.7}]
    return [dict create bbox [list $x0 $y0 $x1 $y1] top $celltop]
}

# Guard ring: p+ substrate tap ring (psd, licon, li, mcon, met1) with inner edge
# `gap` outside the box. Returns the ring's outer box and its centre-line box.
proc dd::guard_ring {x1 y1 x2 y2 {gap 0.5} {w 0.6}} {
    set ax1 [expr {$x1 - $gap - $w}]
    set ay1 [expr {$y1 - $gap - $w}]
    set ax2 [expr {$x2 + $gap + $w}]
    set ay2 [expr {$y2 + $gap + $w}]
    set c [expr {$w / 2.0}]
    # centre line
    set cx1 [expr {$ax1 + $c}]
    set cy1 [expr {$ay1 + $c}]
    set cx2 [expr {$ax2 - $c}]
    set cy2 [expr {$ay2 - $c}]
    foreach {layer h} {psd 0.6 li 0.33 m1 0.33} {
        set hh [expr {$h / 2.0}]
        dd::rect $layer [expr {$cx1 - $hh}] [expr {$cy1 - $hh}] [expr {$cx2 + $hh}] [expr {$cy1 + $hh}]
        dd::rect $layer [expr {$cx1 - $hh}] [expr {$cy2 - $hh}] [expr {$cx2 + $hh}] [expr {$cy2 + $hh}]
        dd::rect $layer [expr {$cx1 - $hh}] [expr {$cy1 - $hh}] [expr {$cx1 + $hh}] [expr {$cy2 + $hh}]
        dd::rect $layer [expr {$cx2 - $hh}] [expr {$cy1 - $hh}] [expr {$cx2 + $hh}] [expr {$cy2 + $hh}]
    }
    set e 0.5
    foreach layer {psc mcon} {
        dd::rect $layer [expr {$cx1 + $e}] [expr {$cy1 - 0.085}] [expr {$cx2 - $e}] [expr {$cy1 + 0.085}]
        dd::rect $layer [expr {$cx1 + $e}] [expr {$cy2 - 0.085}] [expr {$cx2 - $e}] [expr {$cy2 + 0.085}]
        dd::rect $layer [expr {$cx1 - 0.085}] [expr {$cy1 + $e}] [expr {$cx1 + 0.085}] [expr {$cy2 - $e}]
        dd::rect $layer [expr {$cx2 - 0.085}] [expr {$cy1 + $e}] [expr {$cx2 + 0.085}] [expr {$cy2 - $e}]
    }
    return [dict create outer [list $ax1 $ay1 $ax2 $ay2] centre [list $cx1 $cy1 $cx2 $cy2]]
}

# ------------------------------------------------------------------
# MIM capacitor array: rows (top row first) of letters; tops: letter -> net.
# All bottom plates are joined in met3. Each top plate goes up with via4 to a
# met5 strip that runs down to its net's met4 bus under the array (buses in the
# order given by `busorder`, the first nearest to the array).
# Returns geometry: met3 box of the array, bus y per net, x range.
# ------------------------------------------------------------------
proc dd::cap_array {rows tops w l cx ybottom busorder {prefix C}} {
    variable top
    set model [dict get $::kit capacitor]
    set cell [magic::gencell_makecell sky130::$model w $w l $l nx 1 ny 1]
    units internal
    snap internal
    load $cell
    set bb [dd::cell_bbox]
    lassign $bb bx1 by1 bx2 by2
    set capm [dd::paint_bbox mimcap $bx1 $by1 $bx2 $by2]
    set m3 [dd::paint_bbox metal3 $bx1 $by1 $bx2 $by2]
    load $top
    units internal
    if {$capm eq {} || $m3 eq {}} { dd::fail "could not read the MIM unit $cell" }
    lassign $capm mx1 my1 mx2 my2
    set gap 1.2
    set px [dd::snap [expr {($bx2 - $bx1) + $gap}]]
    set py [dd::snap [expr {($by2 - $by1) + $gap}]]
    set nr [llength $rows]
    set nc 0
    foreach row $rows { set nc [expr {max($nc, [string length $row])}] }
    set arrw [expr {($nc - 1) * $px + ($bx2 - $bx1)}]
    # origin of unit (r, c): lower-left of bbox at (xa + c*px, ya + (nr-1-r)*py)
    set busw 1.6
    set busgap 1.0
    set nb [llength $busorder]
    set arr_y0 [expr {$ybottom + $nb * ($busw + $busgap) + 1.6}]
    set xa [dd::snap [expr {$cx - $arrw / 2.0}]]
    set ya [dd::snap $arr_y0]
    set bus [dict create]
    set k 0
    foreach net $busorder {
        dict set bus $net [dd::snap [expr {$ya - 1.6 - $busw / 2.0 - $k * ($busw + $busgap)}]]
        incr k
    }
    set count [dict create]
    set strips [dict create]  ;# key "net/x" -> top y
    for {set r 0} {$r < $nr} {incr r} {
        set row [lindex $rows $r]
        set nrow [string length $row]
        # centre short rows
        set off [expr {($nc - $nrow) * $px / 2.0}]
        for {set c 0} {$c < $nrow} {incr c} {
            set letter [string index $row $c]
            set net [dict get $tops $letter]
            dict incr count $letter
            set name "${prefix}_${letter}[dict get $count $letter]"
            set llx [dd::snap [expr {$xa + $off + $c * $px}]]
            set lly [dd::snap [expr {$ya + ($nr - 1 - $r) * $py}]]
            set ox [expr {$llx - $bx1}]
            set oy [expr {$lly - $by1}]
            dd::place $cell $bb $ox $oy $name
            # strip position: left or right of the column centre, mirrored in the right half
            set ccx [expr {$ox + ($mx1 + $mx2) / 2.0}]
            set ccy [expr {$oy + ($my1 + $my2) / 2.0}]
            set side [expr {[lsearch -exact $busorder $net] == 0 ? -1 : 1}]
            if {[llength [lsort -unique [dict values $tops]]] == 1} { set side 0 }
            if {$c + 0.5 > $nrow / 2.0} { set side [expr {-$side}] }
            set sx [dd::snap [expr {$ccx + $side * 4.0}]]
            set key "$net/$sx"
            if {![dict exists $strips $key] || [dict get $strips $key] < $ccy} { dict set strips $key $ccy }
            dd::via4 $sx $ccy
        }
    }
    # joined bottom plates
    set ax1 [expr {$xa + ([lindex $m3 0] - $bx1)}]
    set ax2 [expr {$xa + $arrw - ($bx2 - [lindex $m3 2])}]
    set ay1 [expr {$ya + ([lindex $m3 1] - $by1)}]
    set ay2 [expr {$ya + ($nr - 1) * $py + ([lindex $m3 3] - $by1)}]
    dd::rect m3 $ax1 $ay1 $ax2 $ay2
    # strips and buses
    set bx [dict create]
    dict for {key ytop} $strips {
        lassign [split $key /] net sx
        set yb [dict get $bus $net]
        dd::rect m5 [expr {$sx - 1.0}] [expr {$yb - 0.71}] [expr {$sx + 1.0}] [expr {$ytop + 0.71}]
        dd::via4 $sx $yb
        if {[dict exists $bx $net]} {
            lassign [dict get $bx $net] a b
            dict set bx $net [list [expr {min($a, $sx)}] [expr {max($b, $sx)}]]
        } else {
            dict set bx $net [list $sx $sx]
        }
    }
    foreach net $busorder {
        lassign [dict get $bx $net] a b
        set a [expr {min($a, $cx - 4.0) - 0.9}]
        set b [expr {max($b, $cx + 4.0) + 0.9}]
        set y [dict get $bus $net]
        dd::rect m4 $a [expr {$y - $busw / 2.0}] $b [expr {$y + $busw / 2.0}]
    }
    return [dict create m3 [list $ax1 $ay1 $ax2 $ay2] bus $bus top [expr {$ay2}] \
                x1 [expr {min($ax1, $xa)}] x2 [expr {max($ax2, $xa + $arrw)}]]
}

# ------------------------------------------------------------------
# Vertical met3 wires and the joints of the guard ring
# ------------------------------------------------------------------
proc dd::vertical {x ya yb {w 0.4}} {
    dd::rect m3 [expr {$x - $w / 2.0}] $ya [expr {$x + $w / 2.0}] $yb
}

# from the ring's horizontal met1 at (x, y) to a met3 vertical at x, `drop` below
proc dd::ring_joint {x y {drop 0.8}} {
    dd::via1 $x $y h
    set yv [expr {$y - $drop}]
    dd::rect m2 [expr {$x - 0.15}] $yv [expr {$x + 0.15}] $y
    dd::via2 $x $yv v
    return $yv
}

# run a generator body: any error ends Magic with a non-zero status and no GDS
proc dd::run {cell body} {
    if {[catch {
        dd::start $cell
        uplevel #0 $body
        dd::finish
    } message options]} {
        puts stderr "ERROR in $cell: $message"
        puts stderr [dict get $options -errorinfo]
        file delete -force [file join $::env(LAYOUT_OUT) $cell.gds]
        exit 1
    }
}
