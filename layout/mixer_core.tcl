set out [lindex $argv end]

proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc h {layer y x1 x2 {w 0.4}} { r $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc v {layer x y1 y2 {w 0.4}} { r $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }

proc via {n x y {size 0.3} {pad 0.5}} {
    set m [expr {$n + 1}]
    set p [expr {$pad / 2}]
    set s [expr {$size / 2}]
    r metal$n [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    r metal$m [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    r via$n [expr {$x - $s}] [expr {$y - $s}] [expr {$x + $s}] [expr {$y + $s}]
}

proc stack {low high x y {size 0.3} {pad 0.5}} {
    for {set n $low} {$n < $high} {incr n} { via $n $x $y $size $pad }
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# mirror helpers, sign -1 is the p side on the left
proc mx {s x} { expr {$s * $x} }

# device cells
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set rb_cell [magic::gencell_makecell sg13g2::rppd w 2 l 4.6 bar 0]
set re_tail_cell [magic::gencell_makecell sg13g2::rppd w 12 l 1.7 bar 0]
set re_sink_cell [magic::gencell_makecell sg13g2::rppd w 13.3 l 1.9 bar 0]
set rl_cell [magic::gencell_makecell sg13g2::rppd w 2 l 3 bar 0]
# the generator's rsil guard ring sits 0.2 um from its EXTBlock (EXTB.c wants 0.31), so the ring is left off
set rs_cell [magic::gencell_makecell sg13g2::rsil w 10 l 5 bar 0 guard 0]
set c36_cell [magic::gencell_makecell sg13g2::cap_cmim w 36 l 36]
set c30_cell [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30]
set c20_cell [magic::gencell_makecell sg13g2::cap_cmim w 20 l 20]
set c18_cell [magic::gencell_makecell sg13g2::cap_cmim w 18 l 18]
set mos_cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w 5 l 1 nf 8 viagate 0 botc 0]

load mixer_core

# npn13G2 rows
# every unit is the kit's single-emitter cell: collector metal1 strip on top,
# base metal1 strip below, emitter metal2 over the centre
proc unit {x y flip} {
    if {$flip} {
        getcell npn13G2 child 0 0 parent ${x}um ${y}um v
    } else {
        getcell npn13G2 child 0 0 parent ${x}um ${y}um
    }
}

# nets is a list of {collector base emitter}; tracks map a net to its track y
proc row {y flip xs nets ctracks btracks etracks {bshift 0}} {
    set d [expr {$flip ? -1 : 1}]
    set yc [expr {$y + $d * 1.13}]
    set yb [expr {$y - $d * 1.14}]
    foreach x $xs n $nets {
        lassign $n c b e
        unit $x $y $flip
        set ty [dict get $ctracks $c]
        v metal1 $x $yc $ty
        via 1 $x $ty
        if {$c eq $b} {
            # diode: base strip tied to the collector strip beside the emitter
            r metal1 [expr {$x - 0.925}] [expr {$y - 1.26}] [expr {$x - 0.645}] [expr {$y + 1.26}]
        } else {
            set xb [expr {$x + $bshift}]
            set ty [dict get $btracks $b]
            v metal1 $xb $yb $ty
            via 1 $xb $ty
        }
        if {[dict exists $etracks $e]} {
            lassign [dict get $etracks $e] layer ty
            via 2 $x $y
            v metal3 $x $y $ty
            if {$layer == 4} { via 3 $x $ty } else { via 2 $x $ty }
        }
    }
}

proc tracks {layer dict x1 x2} {
    dict for {net ty} $dict {
        if {[llength $ty] == 2} { set ty [lindex $ty 1] }
        h metal$layer $ty $x1 $x2
    }
}

set x8 {-25.2 -18 -10.8 -3.6 3.6 10.8 18 25.2}
set A {cp rfp ep}
set B {cn rfn en}

# tail sink, Y = -22
row -22 0 $x8 [lrepeat 8 {tail vb_ptat te}] {tail -17.0} {vb_ptat -26.6} {}
tracks 2 {tail -17.0 vb_ptat -26.6} -27.5 27.5
h metal2 -22 -25.2 25.2 0.6

# gm pair ABBA ABBA, Y = -6
row -6 0 $x8 [list $A $B $B $A $A $B $B $A] {cp -1.4 cn -0.6} {rfp -10.0 rfn -10.8} {ep {4 -12.0} en {4 -12.8}}
h metal2 -10.0 -75.0 27.0
h metal2 -10.8 -27.0 75.0
h metal4 -12.0 -75.9 27.0
h metal4 -12.8 -27.0 75.9
h metal2 -1.4 -31.7 27.0
h metal2 -0.6 -27.0 31.7

# collector level shift diodes, emitters down onto the gm collector tracks, Y = 6
set DA {dp dp cp}
set DB {dn dn cn}
row 6 0 $x8 [list $DA $DB $DB $DA $DA $DB $DB $DA] {dp 10.6 dn 11.4} {} {cp {2 -1.4} cn {2 -0.6}}
tracks 2 {dp 10.6 dn 11.4} -27.5 27.5

# quad, 2 x 2 common centroid per pair, bottom row mirrored so both rows face the base tracks
set x4 {-10.8 -3.6 3.6 10.8}
set QA1 {op bp e1}
set QA2 {on bn e1}
set QB1 {op bn e2}
set QB2 {on bp e2}
row 20 1 $x4 [list $QA2 $QA1 $QB1 $QB2] {op 15.4 on 14.6} {bp 25.6 bn 26.4} {} 0.55
row 32 0 $x4 [list $QA1 $QA2 $QB2 $QB1] {op 36.6 on 37.4} {bp 25.6 bn 26.4} {} -0.55
h metal2 15.4 -16.3 12.0
h metal2 14.6 -12.0 16.3
h metal2 36.6 -16.3 12.0
h metal2 37.4 -12.0 16.3
h metal2 25.6 -75.9 12.0
h metal2 26.4 -12.0 75.9
foreach s {-1 1} {
    foreach y {20 32} { h metal2 $y [mx $s 10.8] [mx $s 3.6] 0.6 }
    v metal3 [mx $s 7.2] 20 32
    via 2 [mx $s 7.2] 20
    via 2 [mx $s 7.2] 32
}

# quad tail sinks, Y = 44
set SA {s1 vb_ztc r1}
set SB {s2 vb_ztc r2}
row 44 0 $x8 [list $SA $SB $SB $SA $SA $SB $SB $SA] {s1 48.6 s2 49.4} {vb_ztc 39.4} {r1 {4 50.4} r2 {4 51.2}}
h metal2 39.4 -27.5 27.5
h metal2 48.6 -74.9 27.0
h metal2 49.4 -27.0 74.9
h metal4 50.4 -25.5 25.5
h metal4 51.2 -25.5 25.5

# followers, common centroid with the collector diodes at the ends, Y = 66
set x6 {-18 -10.8 -3.6 3.6 10.8 18}
set F1 {cf1 op ifp}
set F2 {cf2 on ifn}
row 66 0 $x6 [list {vcc vcc cf1} $F1 $F2 $F2 $F1 {vcc vcc cf2}] {cf1 70.6 cf2 71.4 vcc 72.2} {op 61.6 on 60.8} {ifp {4 59.8} ifn {4 59.0} cf1 {2 70.6} cf2 {2 71.4}}
tracks 2 {cf1 70.6 cf2 71.4} -20.0 20.0
h metal2 72.2 -31.7 31.7
h metal2 61.6 -32.7 11.2
h metal2 60.8 -11.2 32.7
h metal4 59.8 -22.1 11.2
h metal4 59.0 -11.2 22.1

# rppd rows with shorted dummies at both ends
# pads: top end (R1) at y + l/2 + 0.24, bottom end (R2) mirrored; ring metal1 at w/2 + 0.48 .. 0.64
proc res {cell x y w l} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}
proc dummy {cell x y w l} {
    res $cell $x $y $w $l
    set xr [expr {$x + $w/2.0 + 0.56}]
    set yp [expr {$l/2.0 + 0.24}]
    foreach yy [list [expr {$y + $yp}] [expr {$y - $yp}]] {
        h metal2 $yy $x [expr {$xr + 0.25}] 0.37
        via 1 $xr $yy
    }
}

# tail emitter resistors, Y = -44
foreach s {-1 1} {
    dummy $re_tail_cell [mx $s 22.5] -44 12 1.7
    res $re_tail_cell [mx $s 7.5] -44 12 1.7
    # te from the emitter strap
    v metal3 [mx $s 7.2] -42.91 -22 0.6
    via 2 [mx $s 7.2] -22
    via 2 [mx $s 7.2] -42.91
}
h metal2 -45.09 -13.43 13.43 0.37

# tail monitor sense resistor, Y = -54
res $rs_cell 0 -54 10 5
v metal3 0 -51.3 -45.09 0.6
via 2 0 -45.09
via 2 0 -51.3

# gnd star at the bottom edge
r metal2 -3 -61.5 3 -59.5
# kelvin return: the sense resistor's ground end has its own wire to the gnd pin, shared with
# neither the tail emitter resistors nor the sinks, so no other return current drops in the reading
v metal2 0 -60 -56.7 1.0
foreach s {-1 1} {
    via 1 [mx $s 22.5] -45.84
    v metal2 [mx $s 22.5] -60.5 -45.84 1.0
    h metal2 -60.5 [mx $s 29.2] [mx $s 3] 1.0
}

# gnd spines up both sides, to the quad sink resistors and the output sinks
foreach s {-1 1} {
    v metal3 [mx $s 29.2] -60.5 88.2 0.8
    via 2 [mx $s 29.2] -60.5
    via 2 [mx $s 29.2] 57.19
    via 2 [mx $s 29.2] 88.2
    h metal2 88.2 [mx $s 29.2] [mx $s 14.6]
}

# base resistors of the gm pair and the quad, Y = -34
foreach s {-1 1} {
    dummy $rb_cell [mx $s 17.5] -34 2 4.6
    res $rb_cell [mx $s 10.5] -34 2 4.6
    res $rb_cell [mx $s 3.5] -34 2 4.6
}
# vb_gm joins the gm base resistors, vb_quad the quad's
h metal2 -36.54 -3.5 3.5 0.37
foreach s {-1 1} { stack 2 4 [mx $s 10.5] -36.54 }
h metal4 -36.54 -10.5 10.5
foreach s {-1 1} ytrack {-10.0 -10.8} {
    # gm base resistor up to its base track
    stack 2 3 [mx $s 3.5] -31.46
    v metal3 [mx $s 3.5] -31.46 -28.5
    via 3 [mx $s 3.5] -28.5
    h metal4 -28.5 [mx $s 3.5] [mx $s 14.4]
    via 3 [mx $s 14.4] -28.5
    v metal3 [mx $s 14.4] -28.5 $ytrack
    via 2 [mx $s 14.4] $ytrack
}
foreach s {-1 1} ytrack {25.6 26.4} {
    # quad base resistor up to its base track
    stack 2 4 [mx $s 10.5] -31.46
    h metal4 -31.46 [mx $s 10.5] [mx $s 21.6]
    via 3 [mx $s 21.6] -31.46
    v metal3 [mx $s 21.6] -31.46 $ytrack
    via 2 [mx $s 21.6] $ytrack
}

# quad sink emitter resistors, top ends to gnd, Y = 56
foreach s {-1 1} ytrack {50.4 51.2} {
    dummy $re_sink_cell [mx $s 24] 56 13.3 1.9
    res $re_sink_cell [mx $s 8] 56 13.3 1.9
    via 3 [mx $s 7.2] $ytrack
    v metal3 [mx $s 7.2] $ytrack 54.81
    via 2 [mx $s 7.2] 54.81
}
h metal2 57.19 -31.5 31.5 0.37

# if load resistors, Y = 80
foreach s {-1 1} {
    dummy $rl_cell [mx $s 10.5] 80 2 3
    res $rl_cell [mx $s 3.5] 80 2 3
}
h metal2 81.74 -3.5 3.5 0.37
v metal3 0 72.2 81.74
via 2 0 72.2
via 2 0 81.74

# quad collectors, follower bases and load resistors
foreach s {-1 1} ys {{15.4 36.6 61.6} {14.6 37.4 60.8}} {
    v metal3 [mx $s 16] [lindex $ys 0] 78.26
    foreach y $ys { via 2 [mx $s 16] $y }
    via 3 [mx $s 16] 78.26
    h metal4 78.26 [mx $s 16] [mx $s 3.5]
    stack 2 4 [mx $s 3.5] 78.26
}

# output sinks, Y = 92
foreach s {-1 1} yf {59.8 59.0} {
    set x [mx $s 9]
    getcell $mos_cell child 0 0 parent ${x}um 92um
    h metal1 94.625 [expr {$x - 5.31}] [expr {$x + 5.31}] 0.16
    for {set k 0} {$k <= 8} {incr k} {
        set xf [expr {$x - 5.52 + 1.38 * $k}]
        if {$k % 2 == 0} {
            v metal2 $xf 94.3 95.8 0.2
        } else {
            v metal2 $xf 88.0 89.5 0.2
        }
    }
    h metal2 95.6 [expr {$x - 5.62}] [expr {$x + 5.62}]
    h metal2 88.2 [expr {$x - 5.62}] [expr {$x + 5.62}]
    # sources to the load row's dummy ring
    v metal2 [mx $s 10.5] 82.49 88.2 0.5
    via 1 [mx $s 10.5] 82.49
    # follower emitter up to the sink drains
    h metal2 95.6 [mx $s 21.6] [mx $s 14.6]
    via 3 [mx $s 21.6] $yf
    v metal3 [mx $s 21.6] $yf 95.6
    via 2 [mx $s 21.6] 95.6
}
h metal1 94.625 -3.7 3.7 0.16

# capacitors: each plate leaves by a tab on the east or west edge and drops to a landing;
# top and bottom are {direction y lowest-metal}, or empty
proc cap {cell w cx cy top bottom} {
    getcell $cell child 0 0 parent ${cx}um ${cy}um
    set a [expr {$w / 2.0}]
    set b [expr {$a + 0.6}]
    set t [expr {$a - 0.2}]
    if {$top ne ""} {
        lassign $top dir y low
        set d [expr {$dir eq "e" ? 1 : -1}]
        set x [expr {$cx + $d * ($b + 3.0)}]
        h metal6 $y [expr {$cx + $d * ($t - 1.0)}] [expr {$cx + $d * ($b + 4.4)}] 2.8
        r metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        r via5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
        stack $low 5 $x $y 1.0 1.4
    }
    if {$bottom ne ""} {
        lassign $bottom dir y low
        set d [expr {$dir eq "e" ? 1 : -1}]
        set x [expr {$cx + $d * ($b + 2.0)}]
        h metal5 $y [expr {$cx + $d * ($b - 1.0)}] [expr {$cx + $d * ($b + 3.0)}] 2.0
        stack $low 5 $x $y 1.0 1.4
    }
}

foreach s {-1 1} k {0 1} {
    set d [expr {$s < 0 ? "e" : "w"}]
    set o [expr {$s < 0 ? "w" : "e"}]
    # coupling into the quad: cp/cn on top, e1/e2 below
    cap $c36_cell 36 [mx $s 52.6] 6 [list $d [lindex {-1.4 -0.6} $k] 2] [list $d 20 2]
    h metal2 20 [mx $s 32] [mx $s 3.6] 0.6
    # if load capacitors: vcc on top, op/on below
    cap $c36_cell 36 [mx $s 52.6] 62 [list $d 72.2 2] [list $d [lindex {61.6 60.8} $k] 2]
    # gm base-emitter capacitors, base on top
    cap $c20_cell 20 [mx $s 87.8] -10 [list $d -8.5 2] [list $d [lindex {-12.0 -12.8} $k] 4]
    v metal2 [mx $s 74.2] -8.5 [lindex {-10.0 -10.8} $k] 1.0
    # lo coupling: lop/lon on the outer edge, quad bases inside
    cap $c18_cell 18 [mx $s 86.8] 24 [list $o 24 3] [list $d [lindex {25.6 26.4} $k] 2]
    # quad sink decoupling: s1/s2 on top, gnd below
    cap $c30_cell 30 [mx $s 92.8] 56 [list $d [lindex {48.6 49.4} $k] 2] [list $d 57.19 4]
    h metal4 57.19 [mx $s 75.2] [mx $s 31.0]
    stack 2 4 [mx $s 31.0] 57.19
}

# ports
pin gnd metal2 0 -60.5
pin mon metal2 0 -45.09
pin vb_gm metal2 0 -36.54
pin vb_quad metal4 -9 -36.54
pin vb_ptat metal2 -27 -26.6
pin tail metal2 -27 -17.0
pin rfp metal2 -40 -10.0
pin rfn metal2 40 -10.8
pin ep metal4 -40 -12.0
pin en metal4 40 -12.8
pin dp metal2 -27 10.6
pin dn metal2 27 11.4
pin e1 metal2 -25 20
pin e2 metal2 25 20
pin lop metal3 -99.4 24
pin lon metal3 99.4 24
pin vb_ztc metal2 0 39.4
pin s1 metal2 -40 48.6
pin s2 metal2 40 49.4
pin vcc metal2 0 72.2
pin ifp metal3 -21.6 80
pin ifn metal3 21.6 80
pin vg_sink metal1 0 94.625

save mixer_core
gds write $out
quit -noprompt
