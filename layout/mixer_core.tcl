set out [lindex $argv end]
source [file join [file dirname [info script]] draw.tcl]

# device counts and sizes, as in circuits/*.spice
set gm_units 8
set tail_units 8
set shift_units 4
set quad_units 8
set sink_units 4
set follower_units 4
set follower_diodes 2
set rb_size {2 4.6}
set re_tail_size {12 1.7}
set rs_size {20 11.28}
set re_sink_size {13.3 1.9}
set rl_size {8.5 13.4}
set cc_size 36
set cq_size 18
set cbe_size 20
set cs_size 30
set cl_size 36
set sink_mos {5 1 8}

# largest branch currents at 125 c over tt, ss and ff at 3.0 and 3.6 v (mA)
set i_tail 8.9
set i_side 4.45
set i_quad 3.2
set i_follower 2.5
set i_sink 1.6
set i_vcc [expr {2 * $i_quad + 2 * $i_follower}]
set i_return [expr {2 * $i_quad + 2 * $i_sink}]

# base routes of devices that can see 1.5 v vce, drawn for well under 30 ohm of wire; the quad
# and gm base tracks are narrower and spaced apart to keep capacitance off the lo and rf nodes
set base_width 2.0
set base_riser 3.0
set quad_base_width 1.0
set quad_base_gap 3.0
set quad_base_riser 2.0
set gm_base_width 1.4
set gm_base_gap 1.6

read_kit_cells
set rb_cell [rppd_cell {*}$rb_size]
set re_tail_cell [rppd_cell {*}$re_tail_size 0]
set re_sink_cell [rppd_cell {*}$re_sink_size 0]
set rl_cell [rppd_cell {*}$rl_size 0]
set rs_cell [rsil_cell {*}$rs_size]
set cc_cell [cmim_cell $cc_size $cc_size]
set cq_cell [cmim_cell $cq_size $cq_size]
set cbe_cell [cmim_cell $cbe_size $cbe_size]
set cs_cell [cmim_cell $cs_size $cs_size]
set cl_cell [cmim_cell $cl_size $cl_size]
set mos_cell [nmos_hv_cell {*}$sink_mos]

load mixer_core

# unit slots and the substrate ladder around every row
set pitch 7.2
proc slot {k} { expr {($k - 4.5) * $::pitch} }
set column_half [expr {[slot 9] + $npn(half_width)}]
set bar 1.0
set ring_inner [expr {$column_half + 0.65}]
set ring_outer [expr {$ring_inner + $bar}]
set bars {}

# abba abba over count units
proc interleave {a b count} {
    set units {}
    for {set k 0} {$k < $count} {incr k} {
        lappend units [expr {($k % 4 == 0 || $k % 4 == 3) ? $a : $b}]
    }
    return $units
}
proc in_slots {nets {first 1}} {
    set units {}
    set k $first
    foreach net $nets { lappend units [list [slot $k] {*}$net]; incr k }
    return $units
}
proc with_dummies {units} {
    concat [list [list [slot 0] dummy]] $units [list [list [slot 9] dummy]]
}

# metal3 risers outside the ladder, p nets on the left and n nets on the right
set riser_spec [list \
    ep en [width_for metal3 $i_side] \
    rfp rfn $base_riser \
    cp cn [width_for metal3 [expr {$i_side / 2}]] \
    op on [width_for metal3 $i_quad] \
    ifp ifn [width_for metal3 $i_follower] \
    vccp vccn [width_for metal3 $i_follower]]
set x_riser [expr {$ring_outer + 0.8}]
foreach {p n w} $riser_spec {
    set x [expr {$x_riser + $w / 2}]
    set riser($p) [list [expr {-$x}] $w]
    set riser($n) [list $x $w]
    set taps($p) {}
    set taps($n) {}
    set x_riser [expr {$x_riser + $w + 0.6}]
}
set x_span [expr {$x_riser - 0.6}]

proc riser_x {net} { lindex $::riser($net) 0 }

proc tap_riser {net y layer width current} { lappend ::taps($net) [list $y $layer $width $current] }

# a track runs out to its net's riser and across the ladder, or only just past its last unit
# where a reach is set: in the gm pair every um of ep, en, cp and cn costs gm
proc track_ends {net} {
    global riser ring_outer reach
    lassign [list -$ring_outer $ring_outer] x1 x2
    if {[info exists reach($net)]} { lassign $reach($net) x1 x2 }
    if {![info exists riser($net)]} { return [list $x1 $x2] }
    lassign $riser($net) x w
    if {$x < 0} { return [list [expr {$x - $w / 2}] $x2] }
    return [list $x1 [expr {$x + $w / 2}]]
}

# extent of each net over lists of units, for track_ends
proc set_reach {args} {
    global reach
    array unset reach
    foreach units $args {
        foreach unit $units {
            lassign $unit x c b e
            foreach net [list $c $b $e] {
                set lo [expr {$x - 1.5}]
                set hi [expr {$x + 1.5}]
                if {[info exists reach($net)]} {
                    lassign $reach($net) l h
                    set lo [expr {min($lo, $l)}]
                    set hi [expr {max($hi, $h)}]
                }
                set reach($net) [list $lo $hi]
            }
        }
    }
}

# outer end of a net's track on side s, where a spur to a capacitor starts
proc track_out {net s} {
    lassign [track_ends $net] x1 x2
    expr {$s < 0 ? $x1 + 0.1 : $x2 - 0.1}
}

# currents maps each net that has a riser to the dc current of its tap (mA)
proc tracks {layer spec currents} {
    dict for {net track} $spec {
        lassign $track y width
        lassign [track_ends $net] x1 x2
        hwire metal$layer $y $x1 $x2 $width
        if {[info exists ::riser($net)]} { tap_riser $net $y $layer $width [dict get $currents $net] }
    }
}

# a band of one npn row between bars: base tracks under the row, collector tracks over it,
# and metal4 emitter tracks on either side; currents maps each net with a riser to the current
# of its tap; sets ::y to the next bar. the metal2 tracks start npn_track_offset either side of
# the row, clear of the emitter via pads by the wide-line space
proc npn_band {name currents below above {m4below {}} {m4above {}}} {
    global y bar npn band
    set off [npn_track_offset]
    lappend ::bars $y
    set floor [expr {$y + $bar}]
    set need_below [expr {-$npn(bottom) + 0.65}]
    foreach spec [list $below $m4below] {
        set height -0.4
        foreach {net width} $spec { set height [expr {$height + $width + 0.4}] }
        set need [expr {$height + $off + 0.3}]
        if {$need > $need_below} { set need_below $need }
    }
    set row [expr {$floor + $need_below}]
    set band($name,y) $row
    set band($name,bases) [stack_tracks [expr {$row - $off}] -1 $below edge]
    set band($name,m4below) [stack_tracks [expr {$row - 1.05}] -1 $m4below edge]
    set band($name,collectors) [stack_tracks [expr {$row + $off}] 1 $above top_c]
    set band($name,m4above) [stack_tracks [expr {$row + 1.0}] 1 $m4above top_e]
    set ceiling [expr {max($row + $npn(top) + 0.65, $top_c + 0.3, $top_e + 0.3)}]
    set band($name,tap) $floor
    set y $ceiling
    tracks 2 $band($name,bases) $currents
    tracks 2 $band($name,collectors) $currents
    tracks 4 $band($name,m4below) $currents
    tracks 4 $band($name,m4above) $currents
}

proc track_y {name kind net} { lindex [dict get $::band($name,$kind) $net] 0 }

set y 0.0
lappend bars [expr {$y - 1.6}]

# gnd star: the spine lands on a plate below, the sense resistor's lower head on a landing above,
# and a metal2 neck between them holds the gnd port, so that neither return crosses the other's metal
lassign $rs_size rs_w rs_l
set rs_edge [expr {$rs_w / 2.0 - 0.07}]
set rs_run_low 20.0
set rs_run_high 3.0
set star_top [expr {$y + 8.0}]
set neck 1.0
set landing [expr {$star_top + $neck}]
stack 2 5 0 [expr {$y + 4.1}] 40.0 7.8 $i_return
topvia 0 [expr {$y + 4.1}] 40.0 7.8 $i_return
set y_gnd_spine [expr {$y + 0.5}]
rect metal2 -7.0 [expr {$star_top - 0.1}] 7.0 [expr {$landing + 0.2}]
pin gnd metal2 0 [expr {$star_top + $neck / 2}]

# sense resistor: the lower head and a long run-out carry the tail current down onto the landing,
# whose contacts and cuts set the lower end's share of the monitor reading
set y_rs [expr {$landing + 0.1 + $rs_run_low + 0.35 + $rs_l / 2.0}]
place $rs_cell 0 $y_rs
set rs_low_edge [expr {$y_rs - $rs_l / 2.0 - 0.35}]
poly_head 0 $rs_low_edge $rs_w -1 $rs_run_low $i_tail
rect metal2 -$rs_edge [expr {$y_rs - $rs_l / 2.0 - 0.055}] $rs_edge [expr {$landing + 0.1}]
via 2 0 [expr {($rs_low_edge + $landing) / 2}] [expr {2 * $rs_edge}] [expr {$rs_low_edge - $landing - 0.2}] $i_tail

# upper head: the generated row is the kelvin sense, on its own contacts, via1 and metal2 pad;
# the force run-out starts past it and carries the tail current from the mon plate
set rs_up_edge [expr {$y_rs + $rs_l / 2.0 + 0.35}]
set force_gap 0.25
kelvin_head 0 $rs_up_edge $rs_w 1 $rs_run_high $force_gap $i_tail
set force_bottom [expr {$rs_up_edge + $force_gap + 0.05}]
set force_top [expr {$force_bottom + 5.0}]
rect metal2 -$rs_edge $force_bottom $rs_edge $force_top
via 2 0 [expr {$force_top - 1.5}] [expr {2 * $rs_edge}] 3.0 $i_tail
set sense_y [expr {$y_rs + $rs_l / 2.0 + 0.2}]
hwire metal2 $sense_y [expr {$rs_edge - 0.5}] [expr {$rs_edge + 4.0}] 0.29
pin mon metal2 [expr {$rs_edge + 3.6}] $sense_y

# mon plate from the force plate to the lower heads of the tail emitter resistors
lassign $re_tail_size re_w re_l
set y_re [expr {$force_top + 1.0 + [cell_half_height $re_l] + 2.2}]
set x_re [expr {[cell_half_width $re_w] + 0.26}]
set x_re_dummy [expr {3 * $x_re}]
set re_low [expr {$y_re - [head_y $re_l]}]
foreach s {-1 1} {
    head_pad [expr {$s * $x_re}] $re_low $re_w -3.2
    via 2 [expr {$s * $x_re}] [expr {$re_low - 2.1}] [expr {$re_w - 0.2}] 2.0 [expr {$i_tail / 2}]
}
via 3 0 [expr {($force_top - 3.0 + $re_low - 1.1) / 2}] [expr {2 * $x_re + $re_w}] [expr {$re_low - 1.1 - $force_top + 3.0}] $i_tail

# tail emitter resistors without guard rings, heads run out as the quad sink resistors', shorted
# dummies at the ends, a ladder bar below the row and the te plate over the upper heads
set re_run 2.0
lappend bars [expr {$force_top - 0.5}]
foreach s {-1 1} {
    set x [expr {$s * $x_re}]
    place $re_tail_cell $x $y_re
    foreach dir {1 -1} { poly_head $x [expr {$y_re + $dir * ($re_l / 2.0 + 0.43)}] $re_w $dir $re_run [expr {$i_tail / 2}] }
    rppd_dummy_tied $re_tail_cell [expr {$s * $x_re_dummy}] $y_re $re_w $re_l $re_run $s $ring_inner
}
set re_high [expr {$y_re + [head_y $re_l]}]
set te_bottom [expr {$re_high + 1.0}]
set te_top [expr {$te_bottom + 4.0}]
foreach s {-1 1} {
    head_pad [expr {$s * $x_re}] $re_high $re_w [expr {$te_top - $re_high}]
    via 2 [expr {$s * $x_re}] [expr {($te_bottom + $te_top) / 2}] [expr {$re_w - 0.2}] [expr {$te_top - $te_bottom}] [expr {$i_tail / 2}]
}
via 3 0 [expr {($te_bottom + $te_top) / 2}] [expr {2 * [slot 9]}] [expr {$te_top - $te_bottom}] $i_tail
node te metal3 0 [expr {($te_bottom + $te_top) / 2}]
set y [expr {$te_top + 0.8}]

# tail sink
set unit_tail [expr {$i_tail / $tail_units}]
npn_band tail {} [list vb_ptat 1.0] [list tail [width_for metal2 $i_tail]]
npn_row $band(tail,y) [in_slots [lrepeat $tail_units [list tail vb_ptat te $unit_tail]]] \
    $band(tail,collectors) $band(tail,bases) [dict create te [list 3 [expr {$te_top - 0.6}] 0]] $band(tail,tap)
pin tail metal2 0 [track_y tail collectors tail]
pin vb_ptat metal2 0 [track_y tail bases vb_ptat]

# gm pair in two rows, abba abba over baab baab
set unit_gm [expr {$i_side / $gm_units}]
set unit_shift [expr {$i_side / $shift_units}]
set row_gm [expr {$unit_gm * $gm_units / 2}]
set gm_a [list cp rfp ep $unit_gm]
set gm_b [list cn rfn en $unit_gm]

# the emitter tracks keep clear of the base tracks, and each differential pair is spaced
# apart, because capacitance on ep and en raises the degeneration at 5.8 ghz
set pair_gap 2.0
set shift_units_list [in_slots [interleave [list dp dp cp $unit_shift] [list dn dn cn $unit_shift] [expr {2 * $shift_units}]]]
# the base and emitter tracks swap order from row to row, so that rfp and rfn, ep and en see the same neighbours
set gm_base_height [expr {2 * $gm_base_width + $gm_base_gap}]
foreach name {gm1 gm2} first [list $gm_a $gm_b] second [list $gm_b $gm_a] near {p n} far {n p} {
    set units [with_dummies [in_slots [interleave $first $second $gm_units]]]
    if {$name eq "gm2"} { set_reach $units $shift_units_list } else { set_reach $units }
    set base_row [expr {$row_gm / $beta_least}]
    npn_band $name [dict create rfp $base_row rfn $base_row cp $row_gm cn $row_gm ep $row_gm en $row_gm] \
        [list rf$near $gm_base_width - [expr {$gm_base_gap - 0.4}] rf$far $gm_base_width] \
        [list cp [width_for metal2 $row_gm] - $pair_gap cn [width_for metal2 $row_gm]] \
        [list - [expr {$gm_base_height + 1.0}] e$near [width_for metal4 $row_gm] - $pair_gap e$far [width_for metal4 $row_gm]]
    set emitters [dict create]
    foreach net {ep en} { dict set emitters $net [list 4 {*}[dict get $band($name,m4below) $net]] }
    npn_row $band($name,y) $units $band($name,collectors) $band($name,bases) $emitters $band($name,tap)
}
array unset reach

# level-shift diodes, emitters down onto the upper gm row's collector tracks
npn_band shift {} {} [list dp [width_for metal2 $i_side] - $pair_gap dn [width_for metal2 $i_side]]
set emitters [dict create]
foreach net {cp cn} { dict set emitters $net [list 2 {*}[dict get $band(gm2,collectors) $net]] }
npn_row $band(shift,y) $shift_units_list $band(shift,collectors) {} $emitters $band(shift,tap)
pin dp metal2 0 [track_y shift collectors dp]
pin dn metal2 0 [track_y shift collectors dn]

# base resistors of the gm pair and the quad in one row: the quad's under their base risers, the
# gm pair's out by their risers, shorted dummies between and at the ends. no lo track runs in the
# row, so the row adds no coupling from the quad bases to the gm bases
lassign $rb_size rb_w rb_l
set rb_land 3.0
set rb_pitch [expr {2 * [cell_half_width $rb_w] + 1.0}]
set x_quad_base [expr {-[slot 2] + 0.6}]
set bar_rb $y
lappend bars $y
set rb_below [stack_tracks [expr {$y + $bar + 0.5}] 1 [list vb_gm $base_width vb_quad $base_width] edge]
set y_rb [expr {$edge + 2.4 + [cell_half_height $rb_l]}]
set y_rb_land [expr {$y_rb + [cell_half_height $rb_l] + 0.5}]
set y_rb_track [expr {$y_rb + [cell_half_height $rb_l] + 2.4 + $base_width / 2}]
tracks 2 $rb_below {}
set base_gm [expr {$i_side / $beta_least}]
set base_quad [expr {$i_quad / $beta_least}]
set rb_nets {dummy {bp vb_quad} dummy {rfp vb_gm} dummy}
set rb_xs {}
foreach s {-1 1} {
    for {set k -1} {$k < 4} {incr k} {
        set x [expr {$s * ($x_quad_base + $k * $rb_pitch)}]
        lappend rb_xs $x
        set nets [lindex $rb_nets [expr {$k + 1}]]
        if {$nets eq "dummy"} {
            rppd_dummy $rb_cell $x $y_rb $rb_w $rb_l
            continue
        }
        if {$s > 0} { set nets [string map {bp bn rfp rfn} $nets] }
        lassign $nets upper lower
        place $rb_cell $x $y_rb
        set base_current [expr {$upper in {rfp rfn} ? $base_gm : $base_quad}]

        set yc [expr {$y_rb - [head_y $rb_l]}]
        set yv [expr {$y_rb - [cell_half_height $rb_l] - 0.5}]
        lassign [dict get $rb_below $lower] ty tw
        head_pad $x $yc $rb_w [expr {$yv - $yc}]
        via 2 $x $yv $rb_land $rb_land $base_current
        vwire metal3 $x $yv $ty $rb_land
        via 2 $x $ty $rb_land $tw $base_current

        set yc [expr {$y_rb + [head_y $rb_l]}]
        head_pad $x $yc $rb_w [expr {$y_rb_land - $yc}]
        via 2 $x $y_rb_land $rb_land $rb_land $base_current
        if {$upper in {rfp rfn}} {
            set reach($upper) [list [expr {$x - 1.5}] [expr {$x + 1.5}]]
            vwire metal3 $x $y_rb_land $y_rb_track $rb_land
            via 2 $x $y_rb_track $rb_land $base_width $base_current
            tracks 2 [dict create $upper [list $y_rb_track $gm_base_width]] [dict create $upper $base_current]
        }
    }
}
array unset reach
tie_rings $rb_xs $rb_w $y_rb $ring_inner
pin vb_gm metal2 0 [lindex [dict get $rb_below vb_gm] 0]
pin vb_quad metal2 0 [lindex [dict get $rb_below vb_quad] 0]
set y [expr {$y_rb_track + $gm_base_width / 2 + 0.3}]

# quad, four rows; each pair is a 4 x 4 common centroid and pair 2 mirrors pair 1. the base
# tracks reach only their units, and bp and bn, op and on take turns nearest the emitter strap
set unit_quad [expr {$i_quad / (2 * $quad_units)}]
set qa1 [list op bp e1 $unit_quad]
set qa2 [list on bn e1 $unit_quad]
set qb1 [list op bn e2 $unit_quad]
set qb2 [list on bp e2 $unit_quad]
set quad_rows [expr {$quad_units / 2}]
set e_riser [expr {-([slot 3] + [slot 4]) / 2}]
set e_width [width_for metal3 $i_quad]
set row_quad [expr {$i_quad / $quad_rows}]
set quad_names {}
for {set r 0} {$r < $quad_rows} {incr r} {
    set name quad$r
    lappend quad_names $name
    set pattern [expr {$r % 2 == 0 ? {{qa1 qa2 qa2 qa1 qb1 qb2 qb2 qb1} bp bn op on} : {{qa2 qa1 qa1 qa2 qb2 qb1 qb1 qb2} bn bp on op}}]
    lassign $pattern slots near far out_near out_far
    set_reach [in_slots [lmap unit $slots { set $unit }]]
    npn_band $name [dict create op $row_quad on $row_quad] \
        [list - 1.0 $near $quad_base_width - [expr {$quad_base_gap - 0.4}] $far $quad_base_width] [list $out_near 1.2 $out_far 1.2]
    if {$r % 2 == 0} {
        set nets [list $qa1 $qa2 $qa2 $qa1 $qb1 $qb2 $qb2 $qb1]
    } else {
        set nets [list $qa2 $qa1 $qa1 $qa2 $qb2 $qb1 $qb1 $qb2]
    }
    set yq $band($name,y)
    npn_row $yq [with_dummies [in_slots $nets]] $band($name,collectors) $band($name,bases) {} $band($name,tap)
    foreach s {-1 1} {
        hwire metal2 [expr {$yq + $npn(emitter_y)}] [expr {$s * ([slot 5] - 0.925)}] [expr {$s * ([slot 8] + 0.925)}] 1.2
        via 2 [expr {$s * $e_riser}] [expr {$yq + $npn(emitter_y)}] $e_width 1.2 [expr {$i_quad / $quad_rows}]
    }
}
array unset reach
set y_quad_low $band(quad0,y)
set y_quad_high $band([lindex $quad_names end],y)
foreach s {-1 1} net {e1 e2} {
    vwire metal3 [expr {$s * $e_riser}] [expr {$y_quad_low - 0.6}] [expr {$y_quad_high + 0.6}] $e_width
}

# lo coupling capacitors over the quad, bp and bn on the top plates, which the bottom plates
# screen from the substrate; the base risers run up from the resistor heads through every quad row
lappend bars $y
set cq_edge [expr {$cq_size / 2.0 + 0.6}]
set y_cq [expr {$y + $bar + 0.5 + $cq_edge}]
foreach s {-1 1} base {bp bn} lo {lop lon} {
    set x [expr {$s * $x_quad_base}]
    set y_base_land [expr {$y_cq - 3.0}]
    set y_lo_land [expr {$y_cq + 3.0}]
    set cx [expr {$s * ($x_quad_base + $cq_edge + 0.8 + $cap_land / 2)}]
    cmim $cq_cell $cq_size $cx $y_cq [expr {-$s}] $y_base_land $y_lo_land 3 5
    pin $lo metal5 $x $y_lo_land
    vwire metal3 $x $y_rb_land $y_base_land $quad_base_riser
    foreach name $quad_names {
        via 2 $x [track_y $name bases $base] 2.0 2.0 [expr {$row_quad / $beta_least}]
    }
}
set y [expr {$y_cq + $cq_edge + 0.3}]

# quad sinks, emitters up to metal4 tracks that reach the sink emitter resistors
set unit_sink [expr {$i_quad / $sink_units}]
npn_band sink {} [list vb_ztc 1.0] \
    [list s1 [width_for metal2 $i_quad] s2 [width_for metal2 $i_quad]] {} \
    [list r1 3.6 r2 3.6]
set emitters [dict create]
foreach net {r1 r2} { dict set emitters $net [list 4 {*}[dict get $band(sink,m4above) $net]] }
npn_row $band(sink,y) [in_slots [interleave [list s1 vb_ztc r1 $unit_sink] [list s2 vb_ztc r2 $unit_sink] [expr {2 * $sink_units}]]] \
    $band(sink,collectors) $band(sink,bases) $emitters $band(sink,tap)
pin vb_ztc metal2 0 [track_y sink bases vb_ztc]
pin s1 metal2 -1.8 [track_y sink collectors s1]
pin s2 metal2 1.8 [track_y sink collectors s2]

# quad sink emitter resistors without guard rings, so that both heads run out with more contact
# and via1 rows; lower heads down to the r tracks between the sink units, upper heads to gnd
lassign $re_sink_size rq_w rq_l
set bar_sink $y
lappend bars $y
set rq_run 2.0
set y_rq [expr {$y + $bar + 2.0 + [cell_half_height $rq_l]}]
set x_rq [expr {[cell_half_width $rq_w] + 0.3}]
set x_rq_dummy [expr {3 * $x_rq + 0.3}]

# each r riser keeps clear of the other net's sink unit riser at slot 3 or 6
set r_riser_inner [expr {-[slot 4] - 0.6}]
set r_riser_outer [expr {-[slot 3] - 0.6 - 0.5}]
set r_riser [expr {$r_riser_outer - $r_riser_inner}]
foreach s {-1 1} net {r1 r2} {
    set x [expr {$s * $x_rq}]
    place $re_sink_cell $x $y_rq
    rppd_dummy_tied $re_sink_cell [expr {$s * $x_rq_dummy}] $y_rq $rq_w $rq_l $rq_run $s $ring_inner
    foreach dir {1 -1} { poly_head $x [expr {$y_rq + $dir * ($rq_l / 2.0 + 0.43)}] $rq_w $dir $rq_run $i_quad }

    set yc [expr {$y_rq - [head_y $rq_l]}]
    set xl [expr {$s * ($r_riser_inner + $r_riser_outer) / 2}]
    head_pad $x $yc $rq_w -3.6
    lassign [dict get $band(sink,m4above) $net] ty tw
    via 2 $x [expr {$yc - 2.0}] [expr {$rq_w - 0.2}] 3.2 $i_quad
    vwire metal3 $xl [expr {$yc - 2.0}] $ty $r_riser
    via 3 $xl $ty $r_riser $tw $i_quad

    set yc [expr {$y_rq + [head_y $rq_l]}]
    head_pad $x $yc $rq_w 5.9
    via 2 $x [expr {$yc + 3.4}] [expr {$rq_w - 0.2}] 5.0 $i_quad
}
set y_gnd_sink [expr {$y_rq + [head_y $rq_l] + 3.9}]
rect metal3 [expr {-$x_rq - $rq_w / 2.0}] [expr {$y_gnd_sink - 3.0}] [expr {$x_rq + $rq_w / 2.0}] [expr {$y_gnd_sink + 3.0}]
stack 3 5 0 $y_gnd_sink 28.0 6.0 [expr {2 * $i_quad}]
topvia 0 $y_gnd_sink 28.0 6.0 [expr {2 * $i_quad}]
set y [expr {$y_gnd_sink + 3.6}]

# followers abba abba in one row and their collector diodes abba in a row above, so that each
# side's units share one centroid; the diode emitters drop onto the cf tracks over the followers
set unit_follower [expr {$i_follower / $follower_units}]
set f1 [list cf1 op ifp $unit_follower]
set f2 [list cf2 on ifn $unit_follower]
set base_follower [expr {$i_follower / $beta_least}]
npn_band follower [dict create op $base_follower on $base_follower ifp $i_follower ifn $i_follower] \
    [list op $base_width on $base_width] \
    [list cf1 [width_for metal2 $i_follower] cf2 [width_for metal2 $i_follower]] \
    [list ifp [width_for metal4 $i_follower] ifn [width_for metal4 $i_follower]]
set emitters [dict create]
foreach net {ifp ifn} { dict set emitters $net [list 4 {*}[dict get $band(follower,m4below) $net]] }
npn_row $band(follower,y) [with_dummies [in_slots [interleave $f1 $f2 [expr {2 * $follower_units}]]]] \
    $band(follower,collectors) $band(follower,bases) $emitters $band(follower,tap)

set unit_diode [expr {$i_follower / $follower_diodes}]
set diode_first [expr {5 - $follower_diodes}]
npn_band diode {} {} [list vcc [width_for metal2 $i_follower]]
lassign $riser(vccp) x_vccp w_vccp
hwire metal2 [track_y diode collectors vcc] [expr {$x_vccp - $w_vccp / 2}] [expr {-$x_vccp + $w_vccp / 2}] [width_for metal2 $i_follower]
foreach net {vccp vccn} { tap_riser $net [track_y diode collectors vcc] 2 [width_for metal2 $i_follower] $i_follower }
set emitters [dict create]
foreach net {cf1 cf2} { dict set emitters $net [list 2 {*}[dict get $band(follower,collectors) $net]] }
set diode_units [in_slots [interleave [list vcc vcc cf1 $unit_diode] [list vcc vcc cf2 $unit_diode] [expr {2 * $follower_diodes}]] $diode_first]
set diode_units [concat [list [list [slot [expr {$diode_first - 1}]] dummy]] $diode_units \
    [list [list [slot [expr {$diode_first + 2 * $follower_diodes}]] dummy]]]
npn_row $band(diode,y) $diode_units $band(diode,collectors) {} $emitters $band(diode,tap)

# if loads without guard rings, so that each head can be run out with more contact rows; the
# ladder ties their substrate, and the dummies' heads are tied to it on metal1
lassign $rl_size rl_w rl_l
lappend bars $y
set load_track [stack_tracks [expr {$y + $bar + 0.5}] 1 [list op [width_for metal2 $i_quad]] edge]
lassign [dict get $load_track op] y_load_track load_width
set rl_half [expr {$rl_l / 2.0 + 1.81}]
set rl_run 1.2
set y_rl [expr {$edge + 0.6 + $rl_half}]
set x_rl [expr {$rl_w / 2.0 + 0.2 + 0.6}]
set x_rl_dummy [expr {3 * $x_rl}]
foreach s {-1 1} net {op on} {
    set x [expr {$s * $x_rl}]
    set xd [expr {$s * $x_rl_dummy}]
    foreach xr [list $x $xd] {
        place $rl_cell $xr $y_rl
        set current [expr {$xr == $x ? $i_quad : 0}]
        foreach dir {1 -1} { poly_head $xr [expr {$y_rl + $dir * ($rl_l / 2.0 + 0.43)}] $rl_w $dir $rl_run $current }
    }
    set yc [expr {$y_rl - [head_y $rl_l]}]
    head_pad $x $yc $rl_w [expr {$y_load_track - $yc}]
    lassign [track_ends $net] x1 x2
    if {$s < 0} { set x2 -0.3 } else { set x1 0.3 }
    hwire metal2 $y_load_track $x1 $x2 $load_width
    tap_riser $net $y_load_track 2 $load_width $i_quad

    # shorted dummy: both heads on metal2 to a strap outside its end of the row, and on to the ladder
    set xs [expr {$xd + $s * ($rl_w / 2.0 + 1.0)}]
    foreach dir {1 -1} {
        set yc [expr {$y_rl + $dir * [head_y $rl_l]}]
        head_pad $xd $yc $rl_w [expr {$dir * ($rl_run + 0.2)}]
        hwire metal2 [expr {$yc + $dir * 0.6}] $xd $xs 1.2
    }
    vwire metal2 $xs [expr {$y_rl - [head_y $rl_l] - 1.2}] [expr {$y_rl + [head_y $rl_l] + 1.2}] 1.0
    via 1 $xs $y_rl 1.0 1.0 0
    hwire metal1 $y_rl $xs [expr {$s * $ring_inner}] 1.0
}
set vcc_width [width_for metal2 [expr {$i_vcc / 2}]]
set y_vcc [expr {$y_rl + $rl_half + 0.6 + $vcc_width / 2}]
foreach s {-1 1} {
    set yc [expr {$y_rl + [head_y $rl_l]}]
    head_pad [expr {$s * $x_rl}] $yc $rl_w [expr {$y_vcc - $yc}]
}
lassign $riser(vccp) x_vccp w_vccp
hwire metal2 $y_vcc [expr {$x_vccp - $w_vccp / 2}] [expr {-$x_vccp + $w_vccp / 2}] $vcc_width
foreach net {vccp vccn} { tap_riser $net $y_vcc 2 $vcc_width $i_follower }
pin vcc metal2 0 $y_vcc
set y [expr {$y_vcc + $vcc_width / 2 + 0.4}]

# output sinks: drains up to the if tracks, sources down to the gnd track, gates joined on metal1
lassign $sink_mos mos_w mos_l mos_nf
lappend bars $y
set gnd_width [width_for metal2 $i_sink 3.0]
set y_source [expr {$y + $bar + 0.5 + $gnd_width / 2}]
set y_mos [expr {$y_source + $gnd_width / 2 + 3.2}]
set if_width [width_for metal2 $i_follower]
set y_drain [expr {$y_mos + 3.6 + $if_width / 2}]
set x_mos 9.0
set mos_pitch 1.38
hwire metal2 $y_source [expr {-$x_mos - 6.0}] [expr {$x_mos + 6.0}] $gnd_width
foreach s {-1 1} net {ifp ifn} {
    set x [expr {$s * $x_mos}]
    place $mos_cell $x $y_mos
    hwire metal1 [expr {$y_mos + 2.625}] [expr {$x - 5.31}] [expr {$x + 5.31}] 0.16
    for {set k 0} {$k <= $mos_nf} {incr k} {
        set xf [expr {$x + ($k - $mos_nf / 2.0) * $mos_pitch}]
        if {$k % 2 == 0} {
            vwire metal2 $xf [expr {$y_mos - 2.5}] $y_drain 0.8
        } else {
            vwire metal2 $xf $y_source [expr {$y_mos + 2.3}] 0.8
        }
    }
    lassign [track_ends $net] x1 x2
    if {$s < 0} { set x2 -2.0 } else { set x1 2.0 }
    hwire metal2 $y_drain $x1 $x2 $if_width
    tap_riser $net $y_drain 2 $if_width $i_sink
}
hwire metal1 [expr {$y_mos + 2.625}] [expr {-$x_mos + 5.3}] [expr {$x_mos - 5.3}] 0.16
pin vg_sink metal1 0 [expr {$y_mos + 2.625}]
stack 2 5 0 $y_source 28.0 $gnd_width [expr {2 * $i_sink}]
topvia 0 $y_source 28.0 [expr {$gnd_width + 1.0}] [expr {2 * $i_sink}]
set y [expr {$y_drain + $if_width / 2 + 0.5}]
lappend bars $y

# gnd returns on topmetal1 down the axis to the star under the sense resistor; the output sinks
# have no degeneration, so the drop along the spine sets their current, and the width with it
set spine_width 30.0
vwire metal6 0 $y_gnd_spine [expr {$y_source + 1.0}] $spine_width

# substrate ladder, tied to the gnd star through the lowest bar
ring -$ring_outer [lindex $bars 0] $ring_outer [expr {[lindex $bars end] + $bar}] $bar
foreach yb [lrange $bars 1 end-1] { tap -$ring_inner $yb $ring_inner [expr {$yb + $bar}] }
foreach s {-1 1} {
    stack 1 3 [expr {$s * 7.0}] [expr {[lindex $bars 0] + $bar / 2}] 1.2 1.2 0
    vwire metal3 [expr {$s * 7.0}] [lindex $bars 0] 0.5 1.0
}

# risers; a tap grows along its riser until it holds the cuts for its current, and a gm base
# tap is widened on its narrow track to hold the cuts of its share of the base route
foreach net [array names riser] {
    if {[llength $taps($net)] == 0} { continue }
    set ys {}
    foreach t $taps($net) { lappend ys [lindex $t 0] }
    set ys [lsort -real $ys]
    lassign $riser($net) x w
    vwire metal3 $x [expr {[lindex $ys 0] - 1.5}] [expr {[lindex $ys end] + 1.5}] $w
    foreach t $taps($net) {
        lassign $t ty layer tw current
        set n [expr {$layer == 4 ? 3 : 2}]
        set h [expr {$net in {rfp rfn} ? max($tw, $base_width) : $tw}]
        while {[cuts_in $w $h] < [cuts_for $current via$n]} { set h [expr {$h + 0.41}] }
        via $n $x $ty $w $h $current
    }
}
foreach net {ep en rfp rfn ifp ifn} {
    lassign $riser($net) x w
    set ys {}
    foreach t $taps($net) { lappend ys [lindex $t 0] }
    pin $net metal3 $x [lindex [lsort -real $ys] 0]
}

# capacitors in one column on each side, p side on the left; each tab is placed on its net's
# track, or on a spur of its own, and the plates are mirrored about the axis
set e_spur [expr {$bar_rb + $bar / 2}]
foreach s {-1 1} net {e1 e2} {
    set x [expr {$s * $e_riser}]
    vwire metal3 $x [expr {$e_spur - 1.5}] [expr {$y_quad_low - 0.6}] $e_width
    via 3 $x $e_spur $e_width 3.0 0
    pin $net metal3 $x $e_spur
}
set gnd_spur [expr {$band(sink,tap) - $bar / 2}]
set caps [list \
    cbe [list rfp rfn] [list gm1 bases] 2 [list ep en] [list gm1 m4below] 4 \
    cc [list cp cn] [list gm2 collectors] 2 [list e1 e2] spur 4 \
    cs [list s1 s2] [list sink collectors] 2 [list gnd gnd] bar 2 \
    cl [list vcc vcc] bus 2 [list op on] load 2]
set cap_gap 2.0
set cap_floor -1.6
set cap_column [expr {$x_span + 0.6 + 0.8 + $cap_land}]
foreach {name top_nets top_from top_low bottom_nets bottom_from bottom_low} $caps {
    set w [set ${name}_size]
    set edge [expr {$w / 2.0 + 0.6}]
    foreach s {-1 1} side {0 1} {
        set ends {}
        foreach nets [list $top_nets $bottom_nets] from [list $top_from $bottom_from] {
            set net [lindex $nets $side]
            switch -- [lindex $from 0] {
                spur { set ty $e_spur }
                bar { set ty $gnd_spur }
                bus { set ty $y_vcc }
                load { set ty $y_load_track }
                pin { set ty "" }
                default { set ty [track_y {*}$from $net] }
            }
            lappend ends $ty
        }
        lassign $ends ytop ybottom
        if {$ytop eq ""} { set ytop [expr {$ybottom + $w / 2.0}] }
        set cy [expr {max(($ytop + $ybottom) / 2.0, $cap_floor + $edge)}]
        if {abs($ytop - $cy) > $w / 2.0 - 2.2 || abs($ybottom - $cy) > $edge - 1.8 || abs($ytop - $ybottom) < $cap_land + 0.6} {
            error "cap $name: tabs at $ytop and $ybottom do not fit a plate at $cy"
        }
        set cx [expr {$s * ($cap_column + $edge)}]
        set land [cmim [set ${name}_cell] $w $cx $cy [expr {-$s}] $ytop $ybottom $top_low $bottom_low]
        set top_net [lindex $top_nets $side]
        set bottom_net [lindex $bottom_nets $side]
        if {[lindex $top_from 0] eq "pin"} {
            pin $top_net metal3 $land $ytop
        } else {
            hwire metal2 $ytop [track_out $top_net $s] $land 2.0
        }
        switch -- [lindex $bottom_from 0] {
            spur { hwire metal4 $ybottom [expr {$s * $e_riser}] $land 3.0 }
            bar {
                hwire metal2 $ybottom [expr {$s * $ring_inner}] $land $bar
                via 1 [expr {$s * ($ring_inner + $bar / 2)}] $ybottom $bar $bar 0
            }
            default {
                set layer [expr {[lindex $bottom_from 1] eq "m4below" ? 4 : 2}]
                hwire metal$layer $ybottom [track_out $bottom_net $s] $land 2.0
            }
        }
    }
    set cap_floor [expr {$cy + $edge + $cap_gap}]
}

# net labels where the npn13G2 currents of a net without a port meet
foreach p {cp cn} {
    node $p metal2 [riser_x $p] [track_y gm2 collectors $p]
}
foreach p {op on} { node $p metal2 [riser_x $p] [track_y [lindex $quad_names end] collectors $p] }
foreach s {-1 1} p {bp bn} { node $p metal3 [expr {$s * $x_quad_base}] [track_y quad0 bases $p] }
foreach s {-1 1} p {r1 r2} { node $p metal4 [expr {$s * ($r_riser_inner + $r_riser_outer) / 2}] [track_y sink m4above $p] }

save mixer_core
gds write $out
quit -noprompt
