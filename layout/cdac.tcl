snap internal
drc off
cellname rename (UNNAMED) cdac
set out build/layout
file mkdir $out

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# unit pitch: the tap's met3 below each plate must keep 1.34 um from the next capm (capm.11),
# and a channel holds six met1 tracks at 0.34 um
set pitch 2.95
set big_nodes {17 9 16 8 15 7}
set lower_rows {17 9 16 8 17 9 15 7 17 9 16 8 17 9}

# sides and side columns
set count(p) 0
set count(n) 0
for {set c 0} {$c < 32} {incr c} {
    set side($c) [expr {$c % 4 == 0 || $c % 4 == 3 ? "p" : "n"}]
    set index($c) $count($side($c))
    incr count($side($c))
}

# centre rows 14 to 17, by side column 0 to 7 and its mirror 15 - j
proc centre_node {j row} {
    set mirror [expr {$j > 7}]
    set j [expr {min($j, 15 - $j)}]
    set outer [expr {$row == 14 || $row == 17}]
    switch $j {
        0 - 1 {return 14}
        2 - 3 {return 6}
        4 {return 13}
        5 {return 5}
        6 {
            if {$outer} {return 4}
            # single units: 1H and 1L point-symmetric, LSB and dummy beside them
            return [dict get {0,15 10 0,16 1 1,15 0 1,16 2} $mirror,$row]
        }
        7 {
            if {!$outer} {return 12}
            # bit-2 halves point-symmetric about the centre
            return [expr {($row == 14) != $mirror ? 11 : 3}]
        }
    }
}

for {set c 0} {$c < 32} {incr c} {
    for {set r 0} {$r < 32} {incr r} {
        if {$r >= 14 && $r <= 17} {
            set node($c,$r) [centre_node $index($c) $r]
        } else {
            set node($c,$r) [lindex $lower_rows [expr {min($r, 31 - $r)}]]
        }
    }
}

set handle [open $out/cdac_placement.txt w]
for {set c 0} {$c < 32} {incr c} {
    for {set r 0} {$r < 32} {incr r} {puts $handle "$c $r $side($c) $node($c,$r)"}
}
close $handle

# channels: k lies between columns k-1 and k
proc internal {c} {return [expr {$c % 4 == 0 || $c % 4 == 2 ? $c : $c + 1}]}
proc mixed {c} {return [expr {$c % 4 == 1 || $c % 4 == 3 ? $c : $c + 1}]}
proc track_x {k slot} {
    global pitch
    return [expr {($k - 1) * $pitch + 1.125 + 0.34 * $slot}]
}

# taps to tracks: big rows to the internal channel, centre rows to the mixed one
# adjacent tracks can't both take a tap on one row (mcon.2), so in a mixed channel the left
# column's innermost track carries its lower single unit and the right column's its upper one
proc centre_nets {c left} {
    global node
    set rows {}
    foreach r {14 15 16 17} {dict lappend rows $node($c,$r) $r}
    set order {}
    dict for {n taken} $rows {
        lappend order [list [expr {[llength $taken] > 1 ? -1 : ($left ? -[lindex $taken 0] : [lindex $taken 0])}] $n]
    }
    return [lmap pair [lsort -integer -index 0 $order] {lindex $pair 1}]
}

for {set c 0} {$c < 32} {incr c} {
    set nets [centre_nets $c [expr {$c == [mixed $c] - 1}]]
    for {set r 0} {$r < 32} {incr r} {
        set n $node($c,$r)
        if {$r >= 14 && $r <= 17} {
            set k [mixed $c]
            set position [lsearch $nets $n]
            set slot [expr {$c == $k - 1 ? $position : 5 - $position}]
        } else {
            set k [internal $c]
            set slot [lsearch $big_nodes $n]
        }
        set tap($c,$r) [list $k $slot]
        if {![info exists track($k,$slot)]} {
            set track($k,$slot) [list $side($c) $n $r]
        } elseif {[lrange $track($k,$slot) 0 1] ne [list $side($c) $n]} {
            error "track $k,$slot of $track($k,$slot) wanted by $side($c)$n"
        } elseif {[lindex $track($k,$slot) 2] < $r} {
            lset track($k,$slot) 2 $r
        }
    }
}

# active unit: own plate, tap stack below the capm, li stub to its track
proc unit {c r} {
    global pitch tap
    set x [expr {$c * $pitch}]
    set y [expr {$r * $pitch}]
    rect mimcap $x $y [expr {$x + 1}] [expr {$y + 1}]
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.405}] [expr {$x + 1.14}] [expr {$y + 1.14}]
    rect mimcc [expr {$x + 0.34}] [expr {$y + 0.34}] [expr {$x + 0.66}] [expr {$y + 0.66}]
    rect m2 [expr {$x + 0.315}] [expr {$y - 0.38}] [expr {$x + 0.685}] [expr {$y - 0.10}]
    rect m1 [expr {$x + 0.34}] [expr {$y - 0.385}] [expr {$x + 0.66}] [expr {$y - 0.095}]
    rect via2 [expr {$x + 0.36}] [expr {$y - 0.38}] [expr {$x + 0.64}] [expr {$y - 0.10}]
    rect via1 [expr {$x + 0.37}] [expr {$y - 0.37}] [expr {$x + 0.63}] [expr {$y - 0.11}]
    rect mcon [expr {$x + 0.415}] [expr {$y - 0.325}] [expr {$x + 0.585}] [expr {$y - 0.155}]

    lassign $tap($c,$r) k slot
    set xt [track_x $k $slot]
    if {$c == $k - 1} {
        rect li [expr {$x + 0.415}] [expr {$y - 0.325}] [expr {$xt + 0.085}] [expr {$y - 0.155}]
    } else {
        rect li [expr {$xt - 0.085}] [expr {$y - 0.325}] [expr {$x + 0.585}] [expr {$y - 0.155}]
    }
    rect mcon [expr {$xt - 0.085}] [expr {$y - 0.325}] [expr {$xt + 0.085}] [expr {$y - 0.155}]
    rect m1 [expr {$xt - 0.115}] [expr {$y - 0.385}] [expr {$xt + 0.115}] [expr {$y - 0.095}]
}

# ring dummy: both plates on avss, its tap on the met2 plane
proc dummy {c r} {
    global pitch
    set x [expr {$c * $pitch}]
    set y [expr {$r * $pitch}]
    rect mimcap $x $y [expr {$x + 1}] [expr {$y + 1}]
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.405}] [expr {$x + 1.14}] [expr {$y + 1.14}]
    rect mimcc [expr {$x + 0.08}] [expr {$y + 0.34}] [expr {$x + 0.40}] [expr {$y + 0.66}]
    rect via3 [expr {$x + 0.08}] [expr {$y - 0.40}] [expr {$x + 0.40}] [expr {$y - 0.08}]
    rect m4 [expr {$x + 0.075}] [expr {$y - 0.405}] [expr {$x + 0.405}] [expr {$y + 0.665}]
    rect via2 [expr {$x + 0.62}] [expr {$y - 0.38}] [expr {$x + 0.90}] [expr {$y - 0.10}]
}

# avss met2 plane under the gaps of the array, so no track or stub sees a top-plate strap;
# it is open under each active plate, which shields itself, and around the tap landing
set bottom_ring [expr {-$pitch}]
set top_ring [expr {32 * $pitch}]
rect m2 [expr {$bottom_ring - 0.14}] [expr {$bottom_ring - 0.95}] [expr {$top_ring + 1.14}] [expr {$top_ring + 1.14}]
for {set c 0} {$c < 32} {incr c} {
    for {set r 0} {$r < 32} {incr r} {
        set x [expr {$c * $pitch}]
        set y [expr {$r * $pitch}]
        box values [expr {$x - 0.14}]um [expr {$y - 0.405}]um [expr {$x + 1.14}]um [expr {$y + 1.14}]um
        erase m2
        box values [expr {$x + 0.015}]um [expr {$y - 0.68}]um [expr {$x + 0.985}]um [expr {$y - 0.4}]um
        erase m2
    }
}

for {set c -1} {$c <= 32} {incr c} {
    for {set r -1} {$r <= 32} {incr r} {
        if {$c < 0 || $c > 31 || $r < 0 || $r > 31} {
            dummy $c $r
        } else {
            unit $c $r
        }
    }
}

# top plates: one met4 strap over each column, stepped aside over the top ring dummy
set bar_p [expr {$top_ring + 3.0}]
for {set c 0} {$c < 32} {incr c} {
    set x [expr {$c * $pitch}]
    rect m4 [expr {$x + 0.3}] [expr {-($pitch - 1) / 2}] [expr {$x + 0.7}] [expr {$top_ring - 0.71}]
    rect m4 [expr {$x + 0.3}] [expr {$top_ring - 1.01}] [expr {$x + 1.005}] [expr {$top_ring - 0.71}]
    set riser_top [expr {$side($c) eq "p" ? $bar_p + 1.0 : $bar_p - 0.3}]
    rect m4 [expr {$x + 0.705}] [expr {$top_ring - 1.01}] [expr {$x + 1.005}] $riser_top
}

# topp on a met4 bar, topn on met5 over it through one via4 for each pair of n columns
set last [expr {31 * $pitch}]
rect m4 0.705 $bar_p [expr {$last + 1.005}] [expr {$bar_p + 1.0}]
set bar_n [expr {$bar_p + 2.9}]
for {set c 1} {$c < 32} {incr c 4} {
    set x0 [expr {$c * $pitch + 0.705}]
    set x1 [expr {($c + 1) * $pitch + 1.005}]
    set middle [expr {($x0 + $x1) / 2}]
    rect m4 $x0 [expr {$bar_p - 1.7}] $x1 [expr {$bar_p - 0.3}]
    rect via4 [expr {$middle - 0.59}] [expr {$bar_p - 1.59}] [expr {$middle + 0.59}] [expr {$bar_p - 0.41}]
    rect m5 [expr {$middle - 0.8}] [expr {$bar_p - 1.8}] [expr {$middle + 0.8}] [expr {$bar_n + 1.6}]
}
rect m5 [expr {1 * $pitch}] $bar_n [expr {30 * $pitch + 1.7}] [expr {$bar_n + 1.6}]
pin topp m4 10 $bar_p 12 [expr {$bar_p + 1.0}]
pin topn m5 10 $bar_n 12 [expr {$bar_n + 1.6}]

rect m2 -6.4 [expr {$bottom_ring - 0.95}] [expr {32 * $pitch}] [expr {$bottom_ring - 0.65}]

# crossbar below the array: one met2 line for each bottom-plate node
set cross_top [expr {$bottom_ring - 1.75}]
set x_left -5.2
set x_right [expr {33 * $pitch + 2.2}]
set lines {}
foreach s {p n} {
    for {set i 17} {$i >= 0} {incr i -1} {lappend lines $s$i}
}
foreach name $lines {
    set n [lsearch $lines $name]
    set line_top($name) [expr {$cross_top - 0.44 * $n}]
    rect m2 $x_left [expr {$line_top($name) - 0.3}] $x_right $line_top($name)
    pin bot[string index $name 0]_[string range $name 1 end] m2 $x_left [expr {$line_top($name) - 0.3}] [expr {$x_left + 0.3}] $line_top($name)
}

# tracks, from the highest tap to their node's line
foreach key [array names track] {
    lassign [split $key ,] k slot
    lassign $track($key) s n r
    set xt [track_x $k $slot]
    set top [expr {$r * $pitch - 0.095}]
    set line $line_top($s$n)
    rect m1 [expr {$xt - 0.07}] [expr {$line - 0.3}] [expr {$xt + 0.07}] $top
    rect m1 [expr {$xt - 0.13}] [expr {$line - 0.31}] [expr {$xt + 0.13}] [expr {$line + 0.01}]
    rect via1 [expr {$xt - 0.13}] [expr {$line - 0.28}] [expr {$xt + 0.13}] [expr {$line - 0.02}]
}

# mosfet of nf fingers of width wf, gate contact below its first gate; returns its strip centres
proc mosfet {type x0 y0 wf nf} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set last [expr {$x0 + 0.43 * $nf}]
    rect $diff [expr {$x0 - 0.04}] $y0 [expr {$last + 0.21}] [expr {$y0 + $wf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + 0.43 * $k}]
        rect $contact $x [expr {$y0 + 0.06}] [expr {$x + 0.17}] [expr {$y0 + $wf - 0.06}]
        rect li $x [expr {$y0 - 0.02}] [expr {$x + 0.17}] [expr {$y0 + $wf + 0.02}]
        lappend strips [expr {$x + 0.085}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$x0 + 0.43 * $k + 0.225}]
        rect poly $x [expr {$y0 - 0.24}] [expr {$x + 0.15}] [expr {$y0 + $wf + 0.13}]
    }
    rect poly [expr {$x0 + 0.165}] [expr {$y0 - 0.57}] [expr {max($x0 + 0.435, $last - 0.055)}] [expr {$y0 - 0.24}]
    rect pc [expr {$x0 + 0.215}] [expr {$y0 - 0.49}] [expr {$x0 + 0.385}] [expr {$y0 - 0.32}]
    rect li [expr {$x0 + 0.215}] [expr {$y0 - 0.57}] [expr {$x0 + 0.385}] [expr {$y0 - 0.24}]
    rect mcon [expr {$x0 + 0.215}] [expr {$y0 - 0.49}] [expr {$x0 + 0.385}] [expr {$y0 - 0.32}]
    rect m1 [expr {$x0 + 0.185}] [expr {$y0 - 0.55}] [expr {$x0 + 0.415}] [expr {$y0 - 0.26}]
    return $strips
}

# strip contact to met1, and met1 to met2, at height y
proc strip_contact {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc strip_via {x y} {
    strip_contact $x $y
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# met2 to met4 at (x, y)
proc stack_up {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# drivers: one slot per node, pull-ups in a row under the vref rail, pull-downs below them
set slot_pitch 2.9
set slot_left -5.0
set rows_left -6.5
set rows_right [expr {$slot_left + 36 * $slot_pitch + 0.5}]
set cross_bottom [expr {$cross_top - 0.44 * 35 - 0.3}]
set up_y [expr {$cross_bottom - 5.0}]
set source_y [expr {$up_y + 2.5}]
set ntap_y [expr {$up_y + 3.2}]
set drain_y [expr {$up_y - 1.4}]
set down_y [expr {$drain_y - 2.0}]
set avss_y [expr {$down_y - 1.4}]
set ptap_y [expr {$avss_y - 0.8}]
set gate_end [expr {$ptap_y - 1.0}]

proc units {i} {return [expr {$i >= 10 ? 1 << ($i - 10) : ($i >= 2 ? 1 << ($i - 2) : 1)}]}

foreach name $lines {
    set d [lsearch $lines $name]
    set s [string index $name 0]
    set i [string range $name 1 end]
    set xs [expr {$slot_left + $d * $slot_pitch}]

    # net from its line down to the drain bar
    rect m3 $xs [expr {$drain_y - 0.06}] [expr {$xs + 0.4}] [expr {$line_top($name) + 0.015}]
    rect via2 [expr {$xs + 0.03}] [expr {$line_top($name) - 0.29}] [expr {$xs + 0.31}] [expr {$line_top($name) - 0.01}]
    rect m2 [expr {$xs - 0.05}] $drain_y [expr {$xs + 2.7}] [expr {$drain_y + 0.3}]
    rect via2 [expr {$xs + 0.03}] [expr {$drain_y + 0.01}] [expr {$xs + 0.31}] [expr {$drain_y + 0.29}]

    # pull-up: w = units/16 um, 2 um fingers, sources on the odd strips
    set width [expr {max(0.42, [units $i] / 16.0)}]
    set nf [expr {max(1, int($width / 2))}]
    set wf [expr {$width / $nf}]
    set x0 [expr {$xs + 0.75}]
    set strips [mosfet p $x0 $up_y $wf $nf]
    set middle [expr {$up_y + $wf / 2}]
    set k 0
    foreach x $strips {
        if {[incr k] % 2 == 0} {
            rect m1 [expr {$x - 0.13}] [expr {$middle - 0.16}] [expr {$x + 0.13}] [expr {$source_y + 0.16}]
            strip_contact $x $middle
            rect via1 [expr {$x - 0.13}] [expr {$source_y - 0.13}] [expr {$x + 0.13}] [expr {$source_y + 0.13}]
            stack_up $x $source_y
        } else {
            strip_via $x $middle
            rect m2 [expr {$x - 0.13}] $drain_y [expr {$x + 0.13}] [expr {$middle + 0.16}]
        }
    }
    set gate_x [expr {$x0 + 0.3}]
    rect m1 [expr {$gate_x - 0.115}] $gate_end [expr {$gate_x + 0.115}] [expr {$up_y - 0.26}]
    pin up_b_${s}_$i m1 [expr {$gate_x - 0.115}] $gate_end [expr {$gate_x + 0.115}] [expr {$gate_end + 0.3}]

    # pull-down: w = units/128 um, drain on strip 1
    set width [expr {max(0.42, [units $i] / 128.0)}]
    set x0 [expr {$xs + 1.6}]
    lassign [mosfet n $x0 $down_y $width 1] source drain
    set middle [expr {$down_y + $width / 2}]
    strip_via $drain $middle
    rect m2 [expr {$drain - 0.13}] [expr {$middle - 0.16}] [expr {$drain + 0.13}] [expr {$drain_y + 0.3}]
    strip_via $source $middle
    rect m2 [expr {$source - 0.13}] $avss_y [expr {$source + 0.13}] [expr {$middle + 0.16}]
    set gate_x [expr {$x0 + 0.3}]
    rect m1 [expr {$gate_x - 0.115}] $gate_end [expr {$gate_x + 0.115}] [expr {$down_y - 0.26}]
    pin down_${s}_$i m1 [expr {$gate_x - 0.115}] $gate_end [expr {$gate_x + 0.115}] [expr {$gate_end + 0.3}]

    # n-tap of the pull-up well, p-tap of the pull-downs
    set x [expr {$xs + 1.3}]
    rect nsc $x [expr {$ntap_y + 0.12}] [expr {$x + 0.17}] [expr {$ntap_y + 0.29}]
    strip_via [expr {$x + 0.085}] [expr {$ntap_y + 0.205}]
    stack_up [expr {$x + 0.085}] [expr {$ntap_y + 0.205}]
    set x [expr {$xs + 2.465}]
    rect psc $x [expr {$ptap_y + 0.12}] [expr {$x + 0.17}] [expr {$ptap_y + 0.29}]
    strip_contact [expr {$x + 0.085}] [expr {$ptap_y + 0.205}]
    rect m1 [expr {$x - 0.045}] [expr {$ptap_y + 0.205}] [expr {$x + 0.215}] [expr {$avss_y + 0.36}]
    rect via1 [expr {$x - 0.045}] [expr {$avss_y + 0.07}] [expr {$x + 0.215}] [expr {$avss_y + 0.33}]
}

# wells, tap strips and rails of the driver rows
rect nwell [expr {$rows_left + 0.7}] [expr {$up_y - 0.4}] [expr {$rows_right}] [expr {$ntap_y + 0.6}]
rect nsd [expr {$rows_left + 0.9}] $ntap_y [expr {$rows_right - 0.2}] [expr {$ntap_y + 0.41}]
rect li [expr {$rows_left + 0.9}] [expr {$ntap_y + 0.04}] [expr {$rows_right - 0.2}] [expr {$ntap_y + 0.37}]
rect m4 [expr {$rows_left - 2.0}] [expr {$source_y - 0.3}] $rows_right [expr {$ntap_y + 0.6}]
pin vref m4 [expr {$rows_left - 2.0}] [expr {$source_y - 0.3}] [expr {$rows_left - 1.0}] [expr {$ntap_y + 0.6}]
rect psd $rows_left $ptap_y $rows_right [expr {$ptap_y + 0.41}]
rect li $rows_left [expr {$ptap_y + 0.04}] $rows_right [expr {$ptap_y + 0.37}]
rect m2 $rows_left $avss_y $rows_right [expr {$avss_y + 0.4}]
pin avss m2 $rows_left $avss_y [expr {$rows_left + 0.3}] [expr {$avss_y + 0.4}]

# avss from the plane down the left side, past the driver rows to the decoupling
set decap_top [expr {$gate_end - 2.0}]
set decap_bottom [expr {$decap_top - 24.0}]
rect m1 -6.3 [expr {$decap_bottom - 1.45}] -5.8 [expr {$bottom_ring - 0.6}]
rect via1 -6.18 [expr {$bottom_ring - 0.93}] -5.92 [expr {$bottom_ring - 0.67}]
rect via1 -6.18 [expr {$avss_y + 0.07}] -5.92 [expr {$avss_y + 0.33}]

# reference decoupling: 16 gates of 10 um x 10 um in two rows, gates on vref, the rest on avss
set decap_left 6.0
set decap_right [expr {$decap_left + 8 * 10.28 + 0.17}]
foreach y [list [expr {$decap_top - 11.0}] $decap_bottom] {
    rect ndiff [expr {$decap_left - 0.04}] $y [expr {$decap_right + 0.04}] [expr {$y + 10}]
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$decap_left + 10.28 * $k}]
        rect ndc $x [expr {$y + 0.06}] [expr {$x + 0.17}] [expr {$y + 9.94}]
        rect li $x [expr {$y - 0.02}] [expr {$x + 0.17}] [expr {$y + 10.02}]
        rect m1 [expr {$x - 0.03}] [expr {$y - 1.45}] [expr {$x + 0.2}] [expr {$y + 9.0}]
        foreach h {0.5 3.0 5.5 8.0} {
            rect mcon $x [expr {$y + $h}] [expr {$x + 0.17}] [expr {$y + $h + 0.17}]
        }
    }
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$decap_left + 10.28 * $k + 0.225}]
        rect poly $x [expr {$y - 0.13}] [expr {$x + 10}] [expr {$y + 10.6}]
        rect li [expr {$x + 0.42}] [expr {$y + 10.2}] [expr {$x + 9.55}] [expr {$y + 10.47}]
        for {set m 0} {$m < 9} {incr m} {
            set xc [expr {$x + 0.5 + $m * 1.1}]
            rect pc $xc [expr {$y + 10.25}] [expr {$xc + 0.17}] [expr {$y + 10.42}]
            rect mcon $xc [expr {$y + 10.25}] [expr {$xc + 0.17}] [expr {$y + 10.42}]
        }
    }
    rect m1 [expr {$decap_left + 0.6}] [expr {$y + 10.19}] [expr {$decap_right - 0.6}] [expr {$y + 10.48}]
    rect m4 [expr {$rows_left - 2.0}] [expr {$y + 9.9}] [expr {$decap_right - 0.6}] [expr {$y + 10.8}]
    for {set m 0} {$m < 8} {incr m} {
        set x [expr {$decap_left + 5.0 + 10.28 * $m}]
        rect via1 [expr {$x - 0.13}] [expr {$y + 10.205}] [expr {$x + 0.13}] [expr {$y + 10.465}]
        stack_up $x [expr {$y + 10.335}]
    }
    rect m1 -6.3 [expr {$y - 1.45}] $decap_right [expr {$y - 0.5}]
    rect psd [expr {$decap_left - 0.2}] [expr {$y - 1.5}] [expr {$decap_right + 0.2}] [expr {$y - 1.09}]
    rect li [expr {$decap_left - 0.2}] [expr {$y - 1.46}] [expr {$decap_right + 0.2}] [expr {$y - 1.13}]
    for {set x [expr {$decap_left + 1.0}]} {$x < $decap_right - 1.0} {set x [expr {$x + 2.0}]} {
        rect psc $x [expr {$y - 1.38}] [expr {$x + 0.17}] [expr {$y - 1.21}]
        rect mcon $x [expr {$y - 1.38}] [expr {$x + 0.17}] [expr {$y - 1.21}]
    }
}
rect m4 [expr {$rows_left - 2.0}] $decap_bottom [expr {$rows_left - 1.0}] [expr {$ntap_y + 0.6}]

# avdd is a port of the schematic that nothing inside uses
rect m1 -9.0 [expr {$gate_end}] -8.5 [expr {$gate_end + 0.5}]
pin avdd m1 -9.0 [expr {$gate_end}] -8.5 [expr {$gate_end + 0.5}]

select top cell
gds write $out/cdac.gds

# every extracted unit must be 1.0 um square
cd $out
extract no all
extract all
ext2spice lvs
ext2spice -o cdac_units.spice
set handle [open cdac_units.spice]
set units 0
foreach line [split [read $handle] \n] {
    if {[string match "*sky130_fd_pr__cap_mim_m3_1*" $line]} {
        incr units
        if {![regexp {l=1 w=1$} $line]} {
            puts stderr "unit not 1.0 um square: $line"
            exit 1
        }
    }
}
close $handle
if {$units != 1156} {
    puts stderr "extracted $units units, drew 1156"
    exit 1
}
puts "cdac: $units units of 1.0 um x 1.0 um"
quit -noprompt
