# drawn limits at 125 c, half of the kit's figures for 11 years at 105 c
# (SG13G2 Process Specification, section 2.15), in mA per um of width or per cut
array set limit {
    metal1 0.5 metal2 1.0 metal3 1.0 metal4 1.0 metal5 1.0 metal6 7.5
    contact 0.15 via1 0.2 via2 0.2 via3 0.2 via4 0.2 via5 0.7 rppd 0.6
}

# base current of a unit is its collector current over this gain, well under the kit
# npn13G2's ideal is/ibei of about 250
set beta_least 100

# least width of a wire, um
array set min_width {metal1 0.3 metal2 0.4 metal3 0.4 metal4 0.4 metal5 0.4 metal6 1.64}

# magic fills a via box with cuts on a fixed grid; a box with both sides over
# 1.42 um takes the wider array pitch of the kit's 4 x 4 rule
set cut_size 0.19
set cut_pitch 0.41
set cut_pitch_large 0.48
set cut_margin 0.1

# kit npn13G2 cell, relative to its origin
set npn(bottom) -3.33
set npn(top) 3.78
set npn(half_width) 3.35
# centre of the emitter, and the height of the via2 pad that npn_row puts over it
set npn(emitter_y) -0.0075
set npn(pad_height) 1.55

# least space beside a metal2 to metal5 line wider than 0.39 um over a run of more than 1 um (Mn.e)
set wide_space 0.24

proc ceil_to {value step} {
    expr {ceil($value / $step - 1e-9) * $step}
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# width of a wire that carries current (mA) within the drawn limit
proc width_for {layer current {least 0}} {
    global limit min_width
    set width [ceil_to [expr {$current / $limit($layer)}] 0.1]
    foreach floor [list $min_width($layer) $least] {
        if {$width < $floor} { set width $floor }
    }
    return $width
}

# cuts that a via box of metal w x h is sure to hold, whatever the grid offset
proc cuts_in {w h} {
    global cut_size cut_pitch cut_pitch_large cut_margin
    set cw [expr {$w - 2 * $cut_margin}]
    set ch [expr {$h - 2 * $cut_margin}]
    set pitch [expr {($cw > 1.42 && $ch > 1.42) ? $cut_pitch_large : $cut_pitch}]
    set nx [expr {int(floor(($cw - $cut_size - 0.01) / $pitch + 1e-6))}]
    set ny [expr {int(floor(($ch - $cut_size - 0.01) / $pitch + 1e-6))}]
    expr {max($nx, 0) * max($ny, 0)}
}

proc cuts_for {current {layer via1}} {
    global limit
    expr {max(2, int(ceil($current / $limit($layer) - 1e-9)))}
}

# via array between metal n and n + 1 over the metal box w x h centred at x y, for a dc
# current in mA; the current has no default, and 0 marks a via that carries signal only
proc via {n x y w h current} {
    global cut_margin
    set m [expr {$n + 1}]
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    rect metal$n $x1 $y1 $x2 $y2
    rect metal$m $x1 $y1 $x2 $y2
    rect via$n [expr {$x1 + $cut_margin}] [expr {$y1 + $cut_margin}] [expr {$x2 - $cut_margin}] [expr {$y2 - $cut_margin}]
    set cuts [cuts_in $w $h]
    if {$current > 0 && $cuts < [cuts_for $current via$n]} {
        error "via$n at $x $y: $cuts cuts for $current mA"
    }
    return $cuts
}

# topvia1 cuts 0.42 um at 0.84 um pitch, 0.1 um inside the box, under topmetal1 0.42 um larger
proc topvia {x y w h current} {
    global limit
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set y1 [expr {$y - $h / 2.0}]
    set y2 [expr {$y + $h / 2.0}]
    rect metal5 $x1 $y1 $x2 $y2
    rect via5 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
    set cuts [expr {int(floor(($w - 0.4 - 0.43) / 0.84)) * int(floor(($h - 0.4 - 0.43) / 0.84))}]
    if {$current > 0 && $cuts * $limit(via5) < $current} {
        error "topvia at $x $y: $cuts cuts for $current mA"
    }
    return $cuts
}

proc stack {low high x y w h current} {
    for {set n $low} {$n < $high} {incr n} { via $n $x $y $w $h $current }
}

# p+ substrate tap bar with contacts under metal1, tied to gnd through the metal1
proc tap {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc ring {x1 y1 x2 y2 {bar 0.6}} {
    tap $x1 $y1 $x2 [expr {$y1 + $bar}]
    tap $x1 [expr {$y2 - $bar}] $x2 $y2
    tap $x1 $y1 [expr {$x1 + $bar}] $y2
    tap [expr {$x2 - $bar}] $y1 $x2 $y2
}

# a net label that is no port: magic's rc extraction joins every npn13G2 terminal of the net
# at its labelled point, so the label goes where the units' currents meet
proc node {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3um 0 0 0 c $layer
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# a generated or kit cell with its origin at x y
proc place {cell x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um $orient
    }
}

proc read_kit_cells {} {
    gds readonly true
    gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
}

# the default bar 1 puts contact bars on the heads, which CntB.h1 refuses
proc rppd_cell {w l {guard 1}} { magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard $guard }

# the generator puts the rsil guard ring 0.2 um from its EXTBlock where EXTB.c wants 0.31, so it is left off
proc rsil_cell {w l} { magic::gencell_makecell sg13g2::rsil w $w l $l bar 0 guard 0 }

proc cmim_cell {w l} { magic::gencell_makecell sg13g2::cap_cmim w $w l $l }

proc nmos_hv_cell {w l nf} { magic::gencell_makecell sg13g2::sg13_hv_nmos w $w l $l nf $nf viagate 0 botc 0 }

# generated resistor heads: metal2 pads and the guard ring's metal1, relative to the cell origin
proc head_y {l} { expr {$l / 2.0 + 0.24} }
proc ring_half_width {w} { expr {$w / 2.0 + 0.64} }
proc cell_half_height {l} { expr {$l / 2.0 + 1.17} }
proc cell_half_width {w} { expr {$w / 2.0 + 0.74} }

proc npn {x y} { getcell npn13G2 child 0 0 parent ${x}um ${y}um }

# base tied to the collector on metal1 beside the emitter
proc npn_diode {x y} {
    rect metal1 [expr {$x - 0.925}] [expr {$y - 1.26}] [expr {$x - 0.645}] [expr {$y + 1.26}]
}

# every terminal shorted, and the base strip down to the tap at tap_y
proc npn_dummy {x y tap_y} {
    npn $x $y
    npn_diode $x $y
    rect metal1 [expr {$x - 0.645}] [expr {$y - 0.2}] [expr {$x - 0.35}] [expr {$y + 0.2}]
    rect metal1 [expr {$x - 0.6}] [expr {$tap_y - 0.1}] [expr {$x + 0.6}] [expr {$y - 1.02}]
}

# distance from an npn row's centre to its first metal2 track on either side, which keeps the
# wide-line space from the emitter pads
proc npn_track_offset {} {
    global npn wide_space
    ceil_to [expr {$npn(pad_height) / 2.0 + abs($npn(emitter_y)) + $wide_space}] 0.05
}

# tracks stacked away from an edge at start, dir +1 upwards or -1 downwards; spec is a flat
# list of net and width, where the net - leaves a gap of that width; the result maps each net
# to {y width}, and endvar gets the far edge
proc stack_tracks {start dir spec endvar {gap 0.4}} {
    upvar $endvar end
    set tracks [dict create]
    set edge $start
    set end $start
    foreach {net width} $spec {
        if {$net eq "-"} {
            set edge [expr {$edge + $dir * $width}]
            continue
        }
        dict set tracks $net [list [expr {$edge + $dir * $width / 2.0}] $width]
        set end [expr {$edge + $dir * $width}]
        set edge [expr {$end + $dir * $gap}]
    }
    return $tracks
}

# npn13G2 row at y. units: {x collector base emitter current}, or {x dummy}, current being the
# unit's collector current (mA). collectors and bases map nets to metal2 tracks {y width};
# emitters map nets to {layer y width}: layer 2 or 4 is a track reached by a metal3 riser from the
# pad, layer 3 a riser that ends on the caller's own metal3, and a net left out is strapped by the caller
proc npn_row {y units collectors bases emitters tap_y} {
    foreach entry $units {
        lassign $entry x c b e current
        if {$c eq "dummy"} {
            npn_dummy $x $y $tap_y
            continue
        }
        npn $x $y

        set stub [width_for metal1 $current 1.6]
        lassign [dict get $collectors $c] ty tw
        rect metal1 [expr {$x - $stub / 2}] [expr {$y + 1.01}] [expr {$x + $stub / 2}] [expr {$ty + $tw / 2}]
        via 1 $x $ty $stub $tw $current
        if {$c eq $b} {
            npn_diode $x $y
        } else {
            lassign [dict get $bases $b] ty tw
            rect metal1 [expr {$x - 1.0}] [expr {$ty - $tw / 2}] [expr {$x + 1.0}] [expr {$y - 1.02}]
            via 1 $x $ty 2.0 $tw [expr {$current / $::beta_least}]
        }

        if {![dict exists $emitters $e]} { continue }
        set pad 1.85
        while {[cuts_in $pad $::npn(pad_height)] < [cuts_for $current via2]} { set pad [expr {$pad + 0.41}] }
        set yp [expr {$y + $::npn(emitter_y)}]
        via 2 $x $yp $pad $::npn(pad_height) $current
        lassign [dict get $emitters $e] layer ty tw
        set riser [width_for metal3 $current 1.2]
        if {$layer != 3} {
            while {[cuts_in $riser $tw] < [cuts_for $current via2]} { set riser [expr {$riser + 0.41}] }
        }
        if {$layer == 3} {
            vwire metal3 $x $yp $ty $riser
        } else {
            vwire metal3 $x $yp [expr {$ty + ($ty > $y ? 1 : -1) * $tw / 2}] $riser
            if {$layer == 4} { via 3 $x $ty $riser $tw $current } else { via 2 $x $ty $riser $tw $current }
        }
    }
}

# metal2 over a generated resistor head pad centred at yc, run out by length (negative: downwards)
proc head_pad {x yc w length} {
    set edge [expr {$w / 2.0 - 0.07}]
    set back [expr {$length > 0 ? -0.185 : 0.185}]
    rect metal2 [expr {$x - $edge}] [expr {$yc + $back}] [expr {$x + $edge}] [expr {$yc + $length}]
}

# the generators give each resistor head one row of contacts and vias; the head's poly is run out
# by length past its edge at y_edge (dir +1 up, -1 down) to carry more rows of both, and trim
# leaves that much of the head's end free for a sense tap. the run-out's via1 is checked for the
# head's whole current, without the generated row's share
proc poly_head {x y_edge w dir length current {trim 0}} {
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set far [expr {$y_edge + $dir * $length}]
    rect poly $x1 [expr {$y_edge - $dir * 0.15}] $x2 $far
    rect pc [expr {$x1 + 0.15}] [expr {$y_edge + $dir * 0.15}] [expr {$x2 - 0.15 - $trim}] [expr {$far - $dir * 0.15}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y_edge - $dir * 0.25}] [expr {$x2 - 0.02 - $trim}] $far
    set mid [expr {$y_edge + $dir * ($length + 0.1) / 2}]
    via 1 [expr {($x1 + $x2 - $trim) / 2}] $mid [expr {$w - 0.04 - $trim}] [expr {$length - 0.1}] $current
}

# force run-out of a sense resistor head: as poly_head, but the contacts and metal start gap past
# the head's edge, so that the generated head row keeps its own contacts and metal for the sense
proc kelvin_head {x y_edge w dir length gap current} {
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set far [expr {$y_edge + $dir * $length}]
    rect poly $x1 [expr {$y_edge - $dir * 0.15}] $x2 $far
    rect pc [expr {$x1 + 0.15}] [expr {$y_edge + $dir * ($gap + 0.05)}] [expr {$x2 - 0.15}] [expr {$far - $dir * 0.15}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y_edge + $dir * $gap}] [expr {$x2 - 0.02}] $far
    set near [expr {$y_edge + $dir * ($gap + 0.05)}]
    via 1 $x [expr {($near + $far) / 2}] [expr {$w - 0.04}] [expr {abs($far - $near)}] $current
}

# shorted dummy rppd drawn without a guard ring, its heads run out by run as the real ones: both
# heads on metal2 to a strap outside the row end on side s, and on metal1 to the ladder at s * edge
proc rppd_dummy_tied {cell x y w l run s edge} {
    place $cell $x $y
    set strap [expr {$x + $s * ($w / 2.0 + 1.0)}]
    foreach dir {1 -1} {
        poly_head $x [expr {$y + $dir * ($l / 2.0 + 0.43)}] $w $dir $run 0
        set yc [expr {$y + $dir * [head_y $l]}]
        head_pad $x $yc $w [expr {$dir * ($run + 0.2)}]
        hwire metal2 [expr {$yc + $dir * 0.6}] $x $strap 1.2
    }
    vwire metal2 $strap [expr {$y - [head_y $l] - 1.2}] [expr {$y + [head_y $l] + 1.2}] 1.0
    via 1 $strap $y 1.0 1.0 0
    hwire metal1 $y $strap [expr {$s * $edge}] 1.0
}

# shorted dummy resistor: both heads onto its own guard ring
proc rppd_dummy {cell x y w l} {
    place $cell $x $y
    set ring [expr {$x + $w / 2.0 + 0.56}]
    foreach yc [list [expr {$y + [head_y $l]}] [expr {$y - [head_y $l]}]] {
        hwire metal2 $yc $x [expr {$ring + 0.25}] 0.37
        via 1 $ring $yc 0.5 0.5 0
    }
}

# metal1 links between the guard rings of a resistor row, and from its ends to the ladder at ±edge
proc tie_rings {xs w y edge} {
    set half [ring_half_width $w]
    set xs [lsort -real $xs]
    hwire metal1 $y -$edge [expr {[lindex $xs 0] - $half + 0.1}] 0.6
    hwire metal1 $y [expr {[lindex $xs end] + $half - 0.1}] $edge 0.6
    for {set k 1} {$k < [llength $xs]} {incr k} {
        hwire metal1 $y [expr {[lindex $xs [expr {$k - 1}]] + $half - 0.1}] [expr {[lindex $xs $k] - $half + 0.1}] 0.6
    }
}

# cap_cmim at cx cy; each plate leaves by a tab on the edge towards dir (+1 east, -1 west) at
# ytop or ybottom and drops at a landing beyond the bottom plate to metal lowtop or lowbottom;
# the landings carry no dc and are wide because the rf current of the capacitor crosses them
set cap_land 3.2
proc cmim {cell w cx cy dir ytop ybottom lowtop lowbottom} {
    global cap_land
    place $cell $cx $cy
    set plate [expr {$w / 2.0}]
    set edge [expr {$plate + 0.6}]
    set land [expr {$cx + $dir * ($edge + 0.8 + $cap_land / 2)}]
    if {$ytop ne ""} {
        set x1 [expr {$cx + $dir * ($plate - 1.2)}]
        hwire metal6 $ytop $x1 $land [expr {$cap_land + 0.64}]
        topvia $land $ytop $cap_land $cap_land 0
        stack $lowtop 5 $land $ytop $cap_land $cap_land 0
    }
    if {$ybottom ne ""} {
        hwire metal5 $ybottom [expr {$cx + $dir * ($edge - 1.0)}] $land $cap_land
        stack $lowbottom 5 $land $ybottom $cap_land $cap_land 0
    }
    return $land
}
