# xo_core layout, drawn with the kit's Magic device generators; writes xo_core.gds in the working folder

# C1 takes the left column and C2 the two right columns of 63 um units, Mn sits between them at
# mid height with Rb below it, so the gate (xi) leaves Mn to the left and the drain (xo) to the right.
set pitch 64.8
set unit 64.2
set row1 33.3
set row2 [expr {$row1 + $pitch}]
set top [expr {$row2 + $unit}]
set c2_x [expr {$unit + 24.0}]
set mx [expr {$unit + 12.0}]
set my [expr {$row2 - 0.3}]

load xo_core -silent
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via stack from metal $from to metal $to over a square of half side $half; pads first, cuts
# last so that they stack. TopMetal1 needs 0.42 um around its cuts, which sit 0.1 um inside.
proc stack {from to x y half} {
    set names {1 m1 2 m2 3 m3 4 m4 5 m5 6 m6}
    for {set metal $from} {$metal <= $to} {incr metal} {
        set grow [expr {$metal == 6 ? 0.4 : 0.1}]
        rect [dict get $names $metal] [expr {$x - $half - $grow}] [expr {$y - $half - $grow}] \
            [expr {$x + $half + $grow}] [expr {$y + $half + $grow}]
    }
    for {set metal $from} {$metal < $to} {incr metal} {
        rect via$metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# One generated cell centred on x, y
proc place {device name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2}]um [expr {$y - ($y2 - $y1) / 2}]um
    select clear
}

# The generator clamps a cap_cmim side to 30 um unless told otherwise; MIM.g allows 5625 um2 (75 um square).
proc cap {name x y w l} {
    place cap_cmim $name $x $y w $w l $l wmax 75 lmax 75 nx 1 ny 1 doports 0
}

proc label_on {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# capacitor units, rows from the bottom
set half [expr {$unit / 2}]
cap C1_1 $half [expr {$row1 + $half}] 63 63
cap C1_0 $half [expr {$row2 + $half}] 63 63
cap C2_2 [expr {$c2_x + $half}] [expr {$row1 + $half}] 63 63
cap C2_3 [expr {$c2_x + $pitch + $half}] [expr {$row1 + $half}] 63 63
cap C2_0 [expr {$c2_x + $half}] [expr {$row2 + $half}] 63 63
cap C2_1 [expr {$c2_x + $pitch + $half}] [expr {$row2 + $half}] 63 63
cap C2_4 [expr {$c2_x + $half}] [expr {($row1 - 0.6) / 2}] 63 31.5

# Top plates joined across the gaps into one plate for each pin, bottom plates into one vss plane
rect m6 0.8 [expr {$row1 + 0.8}] [expr {$unit - 0.8}] [expr {$top - 0.8}]
rect m6 [expr {$c2_x + 0.8}] [expr {$row1 + 0.8}] [expr {$c2_x + $pitch + $unit - 0.8}] [expr {$top - 0.8}]
rect m6 [expr {$c2_x + 0.8}] 0.8 [expr {$c2_x + $unit - 0.8}] [expr {$row1 + 1.0}]
rect m5 0 $row1 $unit $top
rect m5 $c2_x $row1 [expr {$c2_x + $pitch + $unit}] $top
rect m5 $c2_x 0 [expr {$c2_x + $unit}] $row1

# Mn: ten 10 um fingers, outer strips on vss, each end with a dummy finger sharing the outer strip.
# The generator's strips end 4.93 um from the centre and its gate straps run from 5.14 to 5.30 um.
set finger 0.73
place sg13_lv_nmos Mn $mx $my w 10 l 0.35 nf 10 m 1 guard 0 topc 1 botc 1 full_metal 1 \
    conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0
foreach side {-1 1} name {MdL MdR} {
    place sg13_lv_nmos $name [expr {$mx + $side * 5.5 * $finger}] $my w 10 l 0.35 nf 1 m 1 guard 0 \
        topc 1 botc 1 full_metal 1 viasrc 0 viadrn 0 viagate 0 doports 0
    # dummy gate to its outer strip
    set outer [expr {$mx + $side * 6 * $finger}]
    set head [expr {$mx + $side * 5.5 * $finger}]
    foreach end {-1 1} {
        set y1 [expr {$my + $end * 4.8}]
        set y2 [expr {$my + $end * 5.3}]
        rect m1 [expr {$outer - 0.13}] [expr {min($y1, $y2)}] [expr {$outer + 0.13}] [expr {max($y1, $y2)}]
        set y1 [expr {$my + $end * 5.14}]
        rect m1 [expr {min($outer - 0.13, $head - 0.155)}] [expr {min($y1, $y2)}] \
            [expr {max($outer + 0.13, $head + 0.155)}] [expr {max($y1, $y2)}]
    }
}

# Drain strips up to the xo bar on Metal2 over the upper half, source strips and the dummies'
# outer strips to the vss bar over the lower half, gate straps widened for a row of vias each
for {set strip -1} {$strip <= 11} {incr strip} {
    set x [expr {$mx + ($strip - 5) * $finger}]
    set sign [expr {$strip % 2 && $strip > 0 && $strip < 10 ? 1 : -1}]
    for {set step 0} {$step < 8} {incr step} {
        set y [expr {$my + $sign * (0.8 + 0.5 * $step)}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
rect m2 [expr {$mx - 3.8}] [expr {$my + 0.5}] [expr {$mx + 8.2}] [expr {$my + 4.6}]
rect m2 [expr {$mx - 6.4}] [expr {$my - 4.6}] [expr {$mx + 6.4}] [expr {$my - 0.5}]
foreach end {-1 1} {
    set y1 [expr {$my + $end * 5.14}]
    set y2 [expr {$my + $end * 5.62}]
    rect m1 [expr {$mx - 3.65}] [expr {min($y1, $y2)}] [expr {$mx + 3.65}] [expr {max($y1, $y2)}]
    set y [expr {$my + $end * 5.38}]
    rect m2 [expr {$mx - 8.2}] [expr {$y - 0.25}] [expr {$mx + 3.65}] [expr {$y + 0.25}]
    for {set step -3} {$step <= 3} {incr step} {
        set x [expr {$mx + $step}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Ring of substrate ties around Mn, with the vss bar tied to its sides
set ring_x 5.4
set ring_y 6.3
foreach {x1 y1 x2 y2} [list \
        [expr {-$ring_x - 1.0}] [expr {-$ring_y - 1.0}] [expr {$ring_x + 1.0}] -$ring_y \
        [expr {-$ring_x - 1.0}] $ring_y [expr {$ring_x + 1.0}] [expr {$ring_y + 1.0}] \
        [expr {-$ring_x - 1.0}] -$ring_y -$ring_x $ring_y \
        $ring_x -$ring_y [expr {$ring_x + 1.0}] $ring_y] {
    rect psd [expr {$mx + $x1}] [expr {$my + $y1}] [expr {$mx + $x2}] [expr {$my + $y2}]
    rect m1 [expr {$mx + $x1}] [expr {$my + $y1}] [expr {$mx + $x2}] [expr {$my + $y2}]
    rect psc [expr {$mx + $x1 + 0.3}] [expr {$my + $y1 + 0.3}] [expr {$mx + $x2 - 0.3}] [expr {$my + $y2 - 0.3}]
}
foreach side {-1 1} {
    set x [expr {$mx + $side * ($ring_x + 0.5)}]
    rect via1 [expr {$x - 0.3}] [expr {$my - 4.4}] [expr {$x + 0.3}] [expr {$my - 0.7}]
}

# vss up to Metal5 from the bar and the ring's top side, which the plane above the ring covers
foreach x {-4.5 -1.5 1.5 4.5} {
    stack 2 5 [expr {$mx + $x}] [expr {$my - 2.55}] 0.8
    stack 1 5 [expr {$mx + $x}] [expr {$my + $ring_y + 0.5}] 0.3
}
rect m5 [expr {$mx - $ring_x - 1.0}] [expr {$my - 4.6}] [expr {$mx + $ring_x + 1.0}] $top
rect m5 $unit [expr {$my + $ring_y}] $c2_x $top

# Rb below Mn: two rhigh halves side by side, xi and xo at their tops and mid at their bottoms
set rb_top [expr {$my - 9.5}]
set rb_y [expr {$rb_top - 42.93}]
place rhigh Rb2 [expr {$mx - 0.75}] $rb_y w 0.5 l 85 bar 0 guard 0 doports 0
place rhigh Rb1 [expr {$mx + 0.75}] $rb_y w 0.5 l 85 bar 0 guard 0 doports 0
# head vias of the generated rhigh sit 42.74 um from its centre
set head_top [expr {$rb_y + 42.74}]
set head_bottom [expr {$rb_y - 42.74}]

# xi and xo: Metal2 lines down both sides of the ring to the resistor heads, stacks up to the
# TopMetal1 straps that reach the plates
foreach side {-1 1} {
    set x [expr {$mx + $side * 7.6}]
    set y1 [expr {$side < 0 ? $my + 5.63 : $my + 4.6}]
    rect m2 [expr {$x - 0.6}] [expr {$head_top - 0.25}] [expr {$x + 0.6}] $y1
    rect m2 [expr {min($x, $mx + $side * 0.75)}] [expr {$head_top - 0.25}] \
        [expr {max($x, $mx + $side * 0.75)}] [expr {$head_top + 0.25}]
    set sx [expr {$mx + $side * 9.8}]
    rect m2 [expr {min($x, $sx)}] [expr {$my - 0.6}] [expr {max($x, $sx)}] [expr {$my + 0.6}]
    stack 2 6 $sx $my 0.8
    set plate [expr {$side < 0 ? $unit - 1.8 : $c2_x + 1.8}]
    rect m6 [expr {min($plate, $sx)}] [expr {$my - 1.5}] [expr {max($plate, $sx)}] [expr {$my + 1.5}]
}

# Cmid beside the resistor feet, its top plate (mid) taken by a TopMetal1 tab to a stack on the
# strap that joins the feet, its bottom plate tied to the vss plane of C1
set cmid_x [expr {$mx - 4.8 - 10.6}]
cap Cmid $cmid_x 11.6 20 20
set sx [expr {$mx - 2.8}]
set sy [expr {$head_bottom}]
rect m2 [expr {$sx - 0.8}] [expr {$sy - 0.3}] [expr {$mx + 0.95}] [expr {$sy + 0.3}]
stack 2 6 $sx $sy 0.6
rect m6 [expr {$cmid_x + 9.0}] 1.8 [expr {$sx + 1.0}] [expr {$sy + 1.0}]
rect m5 [expr {$cmid_x - 10.6}] 1.0 $unit $row1

# ports
label_on xi m6 [expr {$unit - 1.0}] $my
label_on xo m6 [expr {$c2_x + 1.0}] $my
label_on mid m2 $mx $sy
label_on vss m5 $mx [expr {$top - 2.0}]

select top cell
expand
gds write xo_core
quit -noprompt
