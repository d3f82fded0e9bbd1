# SWITCHING ORDER
# Grid row 7 first, column 0 on the left. Entry i is segment t[i], B is the group
# of binary cells (8, 4, 2 and 1 units and one dummy unit).
# t[0] sits point-symmetric to B, and from then on t[2k-1] and t[2k] are
# point-symmetric about the centre of the grid, so a linear gradient cancels after
# every pair and leaves at most one segment's share in between. The pairs follow
# an order, found by annealing, that keeps the running sums of x, y, x^2, y^2 and
# xy about their means within 1.4 times their largest single term at every code.
# A row-by-row order reaches 18 times for y and 9 times for y^2.
set order {
    {15 60 26 50 31 36 43 10}
    { 6 40 54  7 18 22  1 52}
    {46 19  4 14 42 62 28 57}
    {34 29 47 55  0 11 37 23}
    {24 38 12  B 56 48 30 33}
    {58 27 61 41 13  3 20 45}
    {51  2 21 17  8 53 39  5}
    { 9 44 35 32 49 25 59 16}
}

# PITCHES
# A column holds four slots of the band, and a slot feeds its tiers through
# three tracks at the left and takes the switch gates out through six lines.
set column 34.5
set slot 8.625
set lines {0.5 1.45 2.4 3.35 4.3 5.25 6.2 7.15 8.1}
set right [expr {8 * $column}]
set tiers {-6.5 -18.8 -32.2}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A tie is diffusion with its contact held 0.1 um inside (Cnt.c, Cnt.g2)
proc tie {type x1 y1 x2 y2} {
    rect [string map {c d} $type] $x1 $y1 $x2 $y2
    rect $type [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m1 $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# One cell for each device size, placed by the lower left corner of its active area
proc pmos {w l nf args} {
    global devices
    set key "$w $l $nf $args"
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l $l nf $nf guard 0 {*}$args]
    }
    return $devices($key)
}

proc place {cell x y} {
    box values [expr {$x - 0.62}] [expr {$y - 0.62}] [expr {$x - 0.62}] [expr {$y - 0.62}]
    getcell $cell child ll
}

# Strip n of the grid, -1 and 32 being the dummy rows. An ntap stripe follows
# rows 1, 3 and 5 to keep every device within 20 um of a well tie (LU.a).
proc row_base {r} {
    return [expr {9.6 * $r + 2.0 * ($r / 2)}]
}

proc strip_y {n} {
    if {$n < 0} { return -2.4 }
    if {$n > 31} { return [expr {[row_base 7] + 9.6}] }
    return [expr {[row_base [expr {$n / 4}]] + 2.4 * ($n % 4)}]
}

# unit strip: pad k at 0.49 + 8.38 k, gate g at 4.68 + 8.38 g from the column
proc pad {x k} { return [expr {$x + 0.49 + 8.38 * $k}] }
proc gate {x g} { return [expr {$x + 4.68 + 8.38 * $g}] }

# SEGMENTS
# name, column, slot, strips with their drain pieces, cascode w and fingers,
# switch w, and the nets on the gates of the switch to s and to d
set segments {}
for {set row 0} {$row < 8} {incr row} {
    set entries [lindex $order [expr {7 - $row}]]
    for {set c 0} {$c < 8} {incr c} {
        set i [lindex $entries $c]
        if {$i eq "B"} continue
        set x [expr {$c * $column}]
        set pieces {}
        for {set s 0} {$s < 4} {incr s} {
            lappend pieces [list [expr {4 * $row + $s}] [expr {$x + 0.3}] [expr {$x + 34.2}] {1 3} $x]
        }
        lappend segments [list t$i $c $row $pieces 4 4 4 "ps_t\[$i\]" "pd_t\[$i\]"]
    }
}

set x3 [expr {3 * $column}]
lappend segments [list b3 3 3 [list [list 12 [expr {$x3 + 0.3}] [expr {$x3 + 34.2}] {1 3} $x3] \
    [list 15 [expr {$x3 + 0.3}] [expr {$x3 + 34.2}] {1 3} $x3]] 4 2 2 "ps_b\[3\]" "pd_b\[3\]"]
lappend segments [list b2 3 10 [list [list 13 [expr {$x3 + 0.3}] [expr {$x3 + 34.2}] {1 3} $x3]] 4 1 1 "ps_b\[2\]" "pd_b\[2\]"]
lappend segments [list b1 3 9 [list [list 14 [expr {$x3 + 10.825}] [expr {$x3 + 17.45}] {2} $x3]] 2 1 0.5 "ps_b\[1\]" "pd_b\[1\]"]
lappend segments [list b0 3 8 [list [list 14 [expr {$x3 + 0.3}] [expr {$x3 + 2.7}] {0} $x3]] 1 1 0.5 "ps_b\[0\]" "pd_b\[0\]"]

# keep-alive segments in the bottom dummy row, two strips each
foreach {name c gs gd} {ks 1 vss vdda kd 5 vdda vss} {
    set x [expr {$c * $column}]
    set pieces [list [list -1 [expr {$x + 0.3}] [expr {$x + $column + 34.2}] {1 3} $x] \
        [list -1 [expr {$x + 0.3}] [expr {$x + $column + 34.2}] {1 3} [expr {$x + $column}]]]
    set home [expr {$name eq "ks" ? 1 : 6}]
    lappend segments [list $name $home 8 $pieces 4 2 2 $gs $gd]
}

# BUILD
set unit [pmos 1.5 8 4 topc 1 botc 0]
set end [pmos 1.5 8 1 topc 1 botc 0]
foreach seg $segments {
    lassign $seg name c j pieces wc nfc ws
    pmos $wc 1 $nfc topc 1 botc 0
    pmos $ws 0.5 2 topc 0 botc 1
}
cellname create cell_array
load cell_array

# strips whose unit cells are live, by strip and column
foreach seg $segments {
    foreach piece [lindex $seg 3] {
        set live([lindex $piece 0],[expr {round([lindex $piece 4] / $column)}]) 1
    }
}

# GRID AND DUMMY RING
for {set n -1} {$n <= 32} {incr n} {
    set a [strip_y $n]

    # source line to the ntap ring on both sides
    rect m3 -11.5 [expr {$a + 0.9}] [expr {$right + 11.5}] [expr {$a + 1.3}]
    foreach x [list -11 [expr {$right + 11}]] {
        via via1 $x [expr {$a + 1.1}]
        via via2 $x [expr {$a + 1.1}]
        rect m2 [expr {$x - 0.2}] [expr {$a + 0.9}] [expr {$x + 0.2}] [expr {$a + 1.3}]
    }

    # end dummies, every terminal on vdda
    foreach x [list -9.02 [expr {$right + 0.34}]] {
        place $end $x $a
        rect m3 [expr {$x - 0.08}] [expr {$a + 0.9}] [expr {$x + 8.76}] [expr {$a + 1.865}]
        via via2 [expr {$x + 0.15}] [expr {$a + 1.1}]
        via via2 [expr {$x + 8.53}] [expr {$a + 1.1}]
        via via2 [expr {$x + 4.34}] [expr {$a + 1.72}]
    }

    for {set c 0} {$c < 8} {incr c} {
        set x [expr {$c * $column}]
        place $unit [expr {$x + 0.34}] $a
        if {![info exists live($n,$c)]} {
            rect m3 [expr {$x + 0.3}] [expr {$a + 0.9}] [expr {$x + 34.2}] [expr {$a + 1.865}]
            for {set k 0} {$k < 5} {incr k} { via via2 [pad $x $k] [expr {$a + 1.1}] }
            for {set g 0} {$g < 4} {incr g} { via via2 [gate $x $g] [expr {$a + 1.72}] }
        } elseif {$n == 14 && $c == 3} {
            # b0 on the first finger, b1 on the next two, the last one a dummy
            foreach k {1 3 4} { via via2 [pad $x $k] [expr {$a + 1.1}] }
            foreach g {0 1 2} { via via2 [gate $x $g] [expr {$a + 1.72}] }
            rect m3 [expr {$x + 25.93}] [expr {$a + 1.575}] [expr {$x + 33.71}] [expr {$a + 1.865}]
            rect m3 [expr {$x + 33.2}] [expr {$a + 0.9}] [expr {$x + 33.71}] [expr {$a + 1.865}]
            via via2 [gate $x 3] [expr {$a + 1.72}]
        } else {
            foreach k {0 2 4} { via via2 [pad $x $k] [expr {$a + 1.1}] }
            for {set g 0} {$g < 4} {incr g} { via via2 [gate $x $g] [expr {$a + 1.72}] }
        }
    }

    # gate line, cut at the dummy finger of the binary group
    if {$n == 14} {
        rect m3 0.3 [expr {$a + 1.575}] [expr {$x3 + 25.6}] [expr {$a + 1.865}]
        rect m3 [expr {$x3 + $column + 0.3}] [expr {$a + 1.575}] [expr {$right - 0.3}] [expr {$a + 1.865}]
    } elseif {$n >= 0 && $n <= 31} {
        rect m3 0.3 [expr {$a + 1.575}] [expr {$right - 0.3}] [expr {$a + 1.865}]
    }
}
foreach c {1 5} {
    set x [expr {$c * $column}]
    rect m3 [expr {$x + 0.3}] -0.825 [expr {$x + $column + 34.2}] -0.535
}

# vdda and vbp down every column
for {set c 0} {$c < 8} {incr c} {
    set x [expr {$c * $column + 4.3}]
    rect m4 [expr {$x - 0.15}] [expr {[strip_y -1] + 0.95}] [expr {$x + 0.15}] [expr {[strip_y 32] + 1.25}]
    for {set n -1} {$n <= 32} {incr n} { via via3 $x [expr {[strip_y $n] + 1.1}] }
    set x [expr {$c * $column + 21.55}]
    rect m4 [expr {$x - 0.15}] [expr {[strip_y -1] + 1.57}] [expr {$x + 0.15}] 90.0
    for {set n 0} {$n <= 31} {incr n} { via via3 $x [expr {[strip_y $n] + 1.72}] }
    if {$c in {1 2 5 6}} { via via3 $x [expr {[strip_y -1] + 1.72}] }
}

# ntap stripes between grid rows
foreach r {1 3 5} {
    set y [expr {[row_base $r] + 9.7}]
    tie hvnsc -11.5 $y [expr {$right + 11.5}] [expr {$y + 1.0}]
}
tie hvnsc -11.5 -4.9 [expr {$right + 11.5}] -3.9
tie hvnsc -11.5 -31.0 [expr {$right + 11.5}] -30.0

# BAND OF CASCODES AND SWITCH PAIRS
# vbc, s and d lines of each tier, joined at both ends. The d line runs over the
# switch pads, 0.9 um from s, because 0.25 um coupled s to d by 165 fF.
foreach T $tiers {
    rect m3 -3.25 [expr {$T + 0.075}] [expr {$right + 3.25}] [expr {$T + 0.365}]
    rect m3 -3.25 [expr {$T - 5.15}] [expr {$right + 3.25}] [expr {$T - 4.75}]
    rect m3 -3.25 [expr {$T - 6.45}] [expr {$right + 3.25}] [expr {$T - 6.05}]
    foreach {x dy} [list -1.0 -4.95 -2.0 -6.25 -3.0 0.22 [expr {$right + 1.0}] -4.95 \
                        [expr {$right + 2.0}] -6.25 [expr {$right + 3.0}] 0.22] {
        via via3 $x [expr {$T + $dy}]
    }
}
set top [expr {[lindex $tiers 0] + 0.365}]
set bottom [expr {[lindex $tiers 2] - 6.45}]
foreach x [list -1.0 -2.0 -3.0 [expr {$right + 1.0}] [expr {$right + 2.0}] [expr {$right + 3.0}]] {
    rect m4 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $top
}

# vss and vdda buses under the band, for the gates of the keep-alive switches
rect m3 -14.85 -44.5 [expr {$right + 14.85}] -44.1
rect m3 -11.5 -45.2 [expr {$right + 11.5}] -44.8
foreach {x y} [list -14.6 -44.3 [expr {$right + 14.6}] -44.3 -11 -45.0 [expr {$right + 11}] -45.0] {
    via via1 $x $y
    via via2 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
set bus(vss) -44.3
set bus(vdda) -45.0

foreach seg $segments {
    lassign $seg name c j pieces wc nfc ws gs gd
    set tier [expr {$j / 4}]
    set T [lindex $tiers $tier]
    set xs [expr {$c * $column + $slot * ($j % 4)}]
    set xm [expr {$xs + 4.3}]

    # drain track from the strips to the cascode source
    set xt [expr {$xs + [lindex $lines $tier]}]
    set ytop -1e9
    foreach piece $pieces {
        lassign $piece n x1 x2 drains x
        set a [strip_y $n]
        rect m3 $x1 [expr {$a + 0.15}] $x2 [expr {$a + 0.55}]
        foreach k $drains { via via2 [pad $x $k] [expr {$a + 0.35}] }
        via via3 $xt [expr {$a + 0.35}]
        set ytop [expr {max($ytop, $a + 0.55)}]
    }
    rect m4 [expr {$xt - 0.15}] [expr {$T - 0.6}] [expr {$xt + 0.15}] $ytop
    via via3 $xt [expr {$T - 0.4}]

    # cascode: odd pads to the source line, even pads down to a bar that meets the switch pair
    set half [expr {$nfc * 0.69 + 0.15}]
    set x0 [expr {$xm - $half + 0.15}]
    place [pmos $wc 1 $nfc topc 1 botc 0] [expr {$xm - $half}] [expr {$T - $wc}]
    rect m3 [expr {$xs + 0.3}] [expr {$T - 0.6}] [expr {$xm + $half}] [expr {$T - 0.2}]
    for {set k 0} {$k <= $nfc} {incr k} {
        set xp [expr {$x0 + 1.38 * $k}]
        if {$k % 2} {
            via via2 $xp [expr {$T - 0.4}]
        } else {
            rect m2 [expr {$xp - 0.1}] [expr {$T - 4.55}] [expr {$xp + 0.1}] [expr {$T - $wc + 0.1}]
        }
    }
    for {set g 0} {$g < $nfc} {incr g} { via via2 [expr {$x0 + 1.38 * $g + 0.69}] [expr {$T + 0.22}] }
    set last [expr {$x0 + 1.38 * ($nfc - $nfc % 2)}]
    rect m2 [expr {$x0 - 0.1}] [expr {$T - 4.55}] [expr {max($last, $xm) + 0.1}] [expr {$T - 4.25}]

    # switch pair, one device of two fingers sharing the cascode drain
    place [pmos $ws 0.5 2 topc 0 botc 1] [expr {$xm - 1.03}] [expr {$T - 6.0 - $ws}]
    rect m2 [expr {$xm - 0.98}] [expr {$T - 6.1}] [expr {$xm - 0.78}] [expr {$T - 4.805}]
    via via2 [expr {$xm - 0.88}] [expr {$T - 4.95}]
    rect m2 [expr {$xm + 0.78}] [expr {$T - 6.1}] [expr {$xm + 0.98}] [expr {$T - 5.7}]
    via via2 [expr {$xm + 0.88}] [expr {$T - 6.25}]
    rect m2 [expr {$xm - 0.1}] [expr {$T - 6.1}] [expr {$xm + 0.1}] [expr {$T - 4.25}]

    # switch gates: down in Metal2, across in Metal3, then down the band in Metal4
    set base [expr {$T - 6.0 - $ws}]
    foreach net [list $gs $gd] dx {-0.44 0.44} y {-11.5 -10.9} k {3 4} {
        set xg [expr {$xm + $dx}]
        set xl [expr {$xs + [lindex $lines [expr {$k + 2 * $tier}]]}]
        set yj [expr {$T + $y}]
        rect m2 [expr {$xg - 0.14}] [expr {$yj - 0.15}] [expr {$xg + 0.14}] [expr {$base - 0.2}]
        via via2 $xg $yj
        rect m3 [expr {min($xg, $xl) - 0.15}] [expr {$yj - 0.15}] [expr {max($xg, $xl) + 0.15}] [expr {$yj + 0.15}]
        via via3 $xl $yj
        if {[info exists bus($net)]} {
            rect m4 [expr {$xl - 0.15}] [expr {$bus($net) - 0.15}] [expr {$xl + 0.15}] [expr {$yj + 0.15}]
            via via3 $xl $bus($net)
        } else {
            rect m4 [expr {$xl - 0.15}] -45.3 [expr {$xl + 0.15}] [expr {$yj + 0.15}]
            pin $net m4 [expr {$xl - 0.15}] -45.3 [expr {$xl + 0.15}] -45.1
        }
    }
}

# WELL, TIES AND THICK OXIDE
rect nwell -12.2 -46.1 [expr {$right + 12.2}] 87.1
foreach {x1 y1 x2 y2 type} [list -11.5 -45.4 [expr {$right + 11.5}] 86.4 hvnsc \
                              -15.1 -48.2 [expr {$right + 15.1}] 90.0 hvpsc] {
    tie $type $x1 $y1 [expr {$x1 + 1.0}] $y2
    tie $type [expr {$x2 - 1.0}] $y1 $x2 $y2
    tie $type $x1 $y1 $x2 [expr {$y1 + 1.0}]
    tie $type $x1 [expr {$y2 - 1.0}] $x2 $y2
}
property MASKHINTS_THKOX "-15.5 -48.6 [expr {$right + 15.5}] 90.4"

# PORTS
pin vdda m1 -11.5 0 -10.5 1
pin vss m1 -15.1 0 -14.1 1
pin vbp m4 21.4 89.8 21.7 90.0
pin vbc m4 -3.25 [expr {$top - 0.3}] -2.75 $top
pin s m4 -1.25 [expr {$top - 0.3}] -0.75 $top
pin d m4 -2.25 [expr {$top - 0.3}] -1.75 $top

select top cell
file mkdir build/layout
gds write build/layout/cell_array.gds
quit -noprompt
