# xo_dac layout, drawn with the kit's Magic device generators; writes xo_dac.gds in the working folder

# Bit of each unit in the array, rows from the bottom, inner columns 1 to 4. The table is point
# symmetric, so every bit but bit 0 has its centroid at the centre; bit 0 and the spare slot D
# (a dummy) take the middle pair.
set assignment {
    {2 4 3 4}
    {4 3 4 4}
    {3 4 2 4}
    {4 0 1 3}
    {3 1 D 4}
    {4 2 4 3}
    {4 4 3 4}
    {4 3 4 2}
}

# Rows of L = 2 um devices at a pitch of 1.8 um (poly space sets 1.73), well ties between groups
set column 11.0
set row 1.8
set leg_y 2.0
set floor_y [expr {$leg_y + 10 * $row}]
set ref_y [expr {$floor_y + 2 * $row}]
set array_y [expr {$ref_y + $row + 2.0}]
set top_y [expr {$array_y + 10 * $row + 2.0}]

# Metal5 straps above the array, one for each net that leaves it
set strap_names {ibias nb0 nb1 nb2 nb3 nb4 nfloor nleg}
set strap_y {}
foreach name $strap_names {
    dict set strap_y $name [expr {$top_y + 1.0 + 0.8 * [lsearch $strap_names $name]}]
}

load xo_dac -silent
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Via stack from metal $from to metal $to, cuts painted last so that they stack. A pad
# between two cuts is 0.5 um tall to meet the least area of Metal2 and Metal3.
proc via {from to x y} {
    for {set metal $from} {$metal <= $to} {incr metal} {
        if {$metal == $from || $metal == $to} {
            pad m$metal $x $y
        } else {
            rect m$metal [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
    for {set metal $from} {$metal < $to} {incr metal} {
        rect via$metal [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc vline {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc hline {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# One generated device with its lower left corner (the PMOS well's) at x, y. The NMOS
# cell has no well, so it goes in 0.31 um right and 0.13 um up to keep the same strips.
proc device {kind x y w l nf} {
    if {$kind == "nmos"} {
        set x [expr {$x + 0.31}]
        set y [expr {$y + 0.13}]
    }
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_$kind [format "%s_%d_%d" $kind [expr {round($x * 100)}] [expr {round($y * 100)}]] \
        w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 full_metal 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0
}

# L = 2 um device, 1 um fingers, with its tracks on Metal3 over it: even strips (sources) on
# the vdd track, odd strips (drains) on their own track, gate taken up to Metal4 at x + 1.65.
proc long_device {x y nf {dummy 0}} {
    device pmos $x $y 1 2 $nf
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set sx [expr {$x + 0.46 + 2.38 * $strip}]
        if {$strip % 2 == 0 || $dummy} {
            via 1 3 $sx [expr {$y + 0.53}]
        } else {
            via 1 3 $sx [expr {$y + 1.09}]
        }
    }
    hline m3 [expr {$y + 0.53}] -1.0 [expr {$x + 0.61 + 2.38 * $nf}]
    if {$dummy} {
        # gate to the first source strip
        rect m1 [expr {$x + 0.31}] [expr {$y + 1.2}] [expr {$x + 0.75}] [expr {$y + 1.635}]
    } else {
        hline m3 [expr {$y + 1.09}] [expr {$x + 2.69}] [expr {$x + 0.61 + 2.38 * ($nf - 1)}]
        via 1 4 [expr {$x + 1.65}] [expr {$y + 1.53}]
    }
}

# L = 0.13 um device with its strips taken out on Metal2: even strips down to level a, odd
# strips up to level b, the gate up to level g. The caller draws the Metal3 at those levels.
proc short_device {kind x y w nf a b g} {
    device $kind $x $y $w 0.13 $nf
    set middle [expr {$y + ($w + 0.62) / 2}]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set sx [expr {$x + 0.46 + 0.51 * $strip}]
        via 1 2 $sx $middle
        set level [expr {$strip % 2 ? $b : $a}]
        rect m2 [expr {$sx - 0.1}] [expr {min($middle, $level)}] [expr {$sx + 0.1}] [expr {max($middle, $level)}]
        via 2 3 $sx $level
    }
    set gate [expr {$y + $w + 0.61}]
    via 1 2 [expr {$x + 0.46}] $gate
    rect m2 [expr {$x + 0.36}] $gate [expr {$x + 0.56}] $g
    via 2 3 [expr {$x + 0.46}] $g
    return [list [expr {$x + 0.46 + 0.51 * ($nf - $nf % 2)}] [expr {$x + 0.46 + 0.51 * ($nf - 1 + $nf % 2)}]]
}

proc ntap {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    rect nsc [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

proc label_on {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# leg, floor and reference below the array, drains on Metal4 lines in column 0
for {set index 0} {$index < 10} {incr index} {
    set y [expr {$leg_y + $row * $index}]
    long_device 0 $y 24
    via 3 4 9.3 [expr {$y + 1.09}]
}
foreach y [list $floor_y [expr {$floor_y + $row}]] {
    long_device 0 $y 26
    via 3 4 8.3 [expr {$y + 1.09}]
}
long_device 0 $ref_y 10
via 3 4 [expr {$column + 1.65}] [expr {$ref_y + 1.09}]

# unit array with its ring of dummies
for {set index 0} {$index < 10} {incr index} {
    set y [expr {$array_y + $row * $index}]
    for {set slot 0} {$slot < 6} {incr slot} {
        set x [expr {$column * $slot}]
        if {$index == 0 || $index == 9 || $slot == 0 || $slot == 5} {
            set bit D
        } else {
            set bit [lindex $assignment [expr {$index - 1}] [expr {$slot - 1}]]
        }
        if {$bit == "D"} {
            long_device $x $y 4 1
        } else {
            long_device $x $y 4
            via 3 4 [expr {$x + 3.3 + $bit}] [expr {$y + 1.09}]
        }
    }
}

# Metal4 lines up to their straps: ibias in every column, the five bit lines in the inner
# ones, nfloor and nleg in column 0
set lines {}
for {set slot 0} {$slot < 6} {incr slot} {
    set x [expr {$column * $slot}]
    lappend lines ibias [expr {$x + 1.65}] $leg_y
    if {$slot > 0 && $slot < 5} {
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend lines nb$bit [expr {$x + 3.3 + $bit}] $array_y
        }
    }
}
lappend lines nfloor 8.3 $floor_y nleg 9.3 $leg_y
set reach {}
foreach {name x bottom} $lines {
    set y [dict get $strap_y $name]
    vline m4 $x $bottom [expr {$y + 0.15}]
    via 4 5 $x $y
    dict lappend reach $name $x
}

# well, well ties and the vdd strap on the left
foreach y [list 1.0 [expr {$ref_y + $row + 1.0}] [expr {$top_y - 1.0}]] {
    ntap -0.5 66.5 $y
    rect m1 -1.65 [expr {$y - 0.25}] -0.5 [expr {$y + 0.25}]
    via 1 3 -1.5 $y
}

# switches and inverters above the straps, one slot each: rows s (switches), p and n (inverters)
set row_s [expr {$top_y + 8.2}]
set row_p [expr {$row_s + 6.13}]
set row_n [expr {$row_p + 7.37}]
set levels_s [list [expr {$row_s - 0.6}] [expr {$row_s + 3.2}] [expr {$row_s + 3.85}]]
set levels_p [list [expr {$row_p - 0.6}] [expr {$row_p + 3.2}] [expr {$row_p + 3.85}]]
set levels_n [list [expr {$row_n - 0.6}] [expr {$row_n + 2.2}] [expr {$row_n + 2.85}]]
set block_top [expr {$row_n + 3.5}]

# name, switch w and fingers, inverter w (PMOS, NMOS), strap, input port
set slots {
    floor 2 6 0 0 nfloor {}
    b0 0.5 1 1 0.5 nb0 d0
    b1 1 1 1 0.5 nb1 d1
    b2 2 1 1 0.5 nb2 d2
    b3 2 2 1 0.5 nb3 d3
    b4 2 4 1 0.5 nb4 d4
    leg 2 30 2 1 nleg leg_en
}

# A slot's source line comes down to its strap past the array's lines, so it keeps clear of them.
proc clear_of {x lines} {
    foreach {name line bottom} $lines {
        if {abs($x - $line) < 0.65} {
            return [clear_of [expr {$line + 0.7}] $lines]
        }
    }
    return $x
}

set sx [clear_of 1.0 $lines]
set first $sx
foreach {name w nf wp wn strap port} $slots {
    set x [expr {$sx + 2.2}]
    set even [lindex [short_device pmos $x $row_s $w $nf {*}$levels_s] 0]
    set source $sx
    set enable [expr {$sx + 0.8}]
    set input [expr {$sx + 1.6}]
    hline m3 [lindex $levels_s 0] [expr {$source - 0.15}] [expr {$even + 0.15}]
    hline m3 [lindex $levels_s 2] [expr {$enable - 0.15}] [expr {$x + 0.61}]
    via 3 4 $source [lindex $levels_s 0]
    vline m4 $source [expr {[dict get $strap_y $strap] - 0.15}] [lindex $levels_s 0]
    via 4 5 $source [dict get $strap_y $strap]
    dict lappend reach $strap $source
    via 3 4 $enable [lindex $levels_s 2]
    if {$port == ""} {
        # floor switch held on: gate to the vss track of row n
        vline m4 $enable [lindex $levels_s 2] [lindex $levels_n 0]
        via 3 4 $enable [lindex $levels_n 0]
        set end [expr {$x + 0.92 + 0.51 * $nf}]
    } else {
        set odd_p [lindex [short_device pmos $x $row_p $wp 1 {*}$levels_p] 1]
        set odd_n [lindex [short_device nmos $x $row_n $wn 1 {*}$levels_n] 1]
        foreach levels [list $levels_p $levels_n] odd_strip [list $odd_p $odd_n] {
            hline m3 [lindex $levels 1] [expr {$enable - 0.15}] [expr {$odd_strip + 0.15}]
            hline m3 [lindex $levels 2] [expr {$input - 0.15}] [expr {$x + 0.61}]
            via 3 4 $enable [lindex $levels 1]
            via 3 4 $input [lindex $levels 2]
        }
        vline m4 $enable [lindex $levels_s 2] [lindex $levels_n 1]
        vline m4 $input [lindex $levels_p 2] $block_top
        label_on $port m4 $input [expr {$block_top - 0.15}]
        via 1 3 [expr {$sx - 0.6}] [lindex $levels_n 0]
        set end [expr {$x + 0.92 + 0.51 * max($nf, 1)}]
    }
    set last_odd [expr {$x + 0.46 + 0.51 * ($nf - 1 + $nf % 2)}]
    set sx [clear_of [expr {$end + 1.5}] $lines]
}
set last [expr {$end + 1.0}]

# straps from the first to the last line on them
foreach name $strap_names {
    set xs [lsort -real [dict get $reach $name]]
    hline m5 [dict get $strap_y $name] [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
}

# out, vdd and vss tracks across the slots
hline m3 [lindex $levels_s 1] [expr {$first + 2.5}] $last_odd
hline m3 [lindex $levels_p 0] -2.0 $last
hline m3 [lindex $levels_n 0] [expr {$first - 0.8}] $last
rect m3 -2.0 0 -1.0 [expr {[lindex $levels_p 0] + 0.15}]

# one well for all PMOS, its tie between rows s and p, and the substrate tie under row n
rect nwell -1.0 0 67.0 [expr {$row_p + 4.87}]
set tie_y [expr {$row_s + 4.6}]
ntap 0 $last $tie_y
rect m1 -0.7 [expr {$tie_y - 0.25}] 0 [expr {$tie_y + 0.25}]
rect m1 -0.7 [expr {$tie_y - 0.25}] -0.3 [expr {[lindex $levels_p 0] + 0.17}]
via 1 3 -0.5 [lindex $levels_p 0]
rect psd [expr {$first - 1.0}] [expr {$row_n - 1.0}] $last [expr {$row_n - 0.2}]
rect psc [expr {$first - 0.8}] [expr {$row_n - 0.75}] [expr {$last - 0.2}] [expr {$row_n - 0.45}]
rect m1 [expr {$first - 1.0}] [expr {$row_n - 0.85}] $last [expr {$row_n - 0.35}]
via 1 3 [expr {$first - 0.6}] [lindex $levels_n 0]

# ports
label_on ibias m5 2.2 [dict get $strap_y ibias]
label_on out m3 [expr {$first + 2.6}] [lindex $levels_s 1]
label_on vdd m3 -1.5 [expr {$top_y / 2}]
label_on vss m3 [expr {$first - 0.2}] [lindex $levels_n 0]

select top cell
expand
gds write xo_dac
quit -noprompt
