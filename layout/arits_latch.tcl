# arits_latch layout

# Units in um. One column per gate input: its PMOS above the channel, its NMOS below, one gate
# line through the channel. The set_a half (columns 6 to 10) and the set_b half (11 to 15) are
# mirrored about x = 27.2 between columns 10 and 11; the run and ready logic is on the left.
snap internal
load arits_latch -force
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    box [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}
proc pad {layer x y w} { rect $layer [expr {$x - $w / 2.0}] [expr {$y - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $w / 2.0}] }
proc via1 {x y} { pad m1 $x $y 0.5; pad m2 $x $y 0.5; pad via1 $x $y 0.26 }
proc via2 {x y} { pad m2 $x $y 0.5; pad m3 $x $y 0.6; pad via2 $x $y 0.28 }
proc label_on {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# Rows: NMOS gate contacts end at y = 0, PMOS gate contacts start at y = 8.1, channel between
set ygp 8.1
set yvdd 13.8
set yvss -3.6
proc colx {c} { expr {2.0 + 2.4 * $c} }

# Tracks in the channel (metal3)
set track {rst_b 0.9 qb 1.8 q 2.7 rst_a 3.6 rdyi 4.5 rdyb 5.4 runi 6.3 runb 7.2}

# Columns: PMOS W, NMOS W, gate, PMOS left and right stripe, NMOS left and right stripe
# (vdd or vss: to the rail; "=": joined to the neighbouring column's stripe; else a net)
set columns {
    {0.84 0.42 run    vdd   runb  vss   runb}
    {1.68 0.84 runb   vdd   runi  vss   runi}
    {4.0  2.0  runi   vdd   pd    vss   pd}
    {0.84 0.84 rdy    vdd   rdyb  rdyb  =}
    {0.84 0.84 runi   vdd   rdyb  =     vss}
    {0.84 0.42 rdyb   vdd   rdyi  vss   rdyi}
    {1.0  1.0  rdyi   vdd   rst_a vss   =}
    {1.0  1.0  q      vdd   rst_a =     rst_a}
    {1.68 0.84 rst_a  vdd   osc   vss   osc}
    {1.26 0.42 set_a  vdd   =     vss   q}
    {1.26 0.42 qb     =     q     vss   q}
    {1.68 0.42 q      qb    =     qb    vss}
    {1.68 0.42 rdyb   =     =     qb    vss}
    {1.68 0.42 set_b  =     vdd   qb    vss}
    {1.0  1.0  qb     rst_b vdd   rst_b =}
    {1.0  1.0  rdyi   rst_b vdd   =     vss}
}
set names {{MP1 MN1} {MP2 MN2} {MP3 MN3} {MPRA MNRA} {MPRB MNRB} {MP4 MN4} {MPAB MNAB} {MPAA MNAA}
    {MP5 MN5} {MPQ0 MNQ0} {MPQ1 MNQ1} {MPB2 MNB2} {MPB1 MNB1} {MPB0 MNB0} {MPBBA MNBBA} {MPBBB MNBBB}}

# Rails on their taps, one n-well over the PMOS row
rect nwell -0.6 [expr {$ygp - 0.4}] 40.6 [expr {$yvdd + 0.7}]
foreach {y diff cont} [list $yvdd nsubdiff nsubdiffcont $yvss psubdiff psubdiffcont] {
    rect $diff 0.3 [expr {$y - 0.25}] 39.7 [expr {$y + 0.25}]
    rect $cont 0.5 [expr {$y - 0.085}] 39.5 [expr {$y + 0.085}]
    rect locali 0.4 [expr {$y - 0.17}] 39.6 [expr {$y + 0.17}]
    rect viali 0.6 [expr {$y - 0.085}] 39.4 [expr {$y + 0.085}]
    rect m1 0 [expr {$y - 0.3}] 40.4 [expr {$y + 0.3}]
}

set c 0
foreach col $columns pair $names {
    lassign $col wp wn gate pl pr nl nr
    set x [colx $c]
    set ttop [expr {$ygp + $wp + 0.435}]
    set nbot [expr {-$wn - 0.39}]

    # devices, placed by their lower-left corner
    box [expr {round(($x - 0.595) * 200)}] [expr {round(($ygp + 0.255 - 0.32) * 200)}] \
        [expr {round(($x - 0.595) * 200)}] [expr {round(($ygp + 0.255 - 0.32) * 200)}]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 [lindex $pair 0] w $wp l 0.25 nf 1 guard 0 topc 0
    box [expr {round(($x - 0.415) * 200)}] [expr {round((-$wn - 0.235 - 0.285) * 200)}] \
        [expr {round(($x - 0.415) * 200)}] [expr {round((-$wn - 0.235 - 0.285) * 200)}]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 [lindex $pair 1] w $wn l 0.25 nf 1 guard 0 botc 0

    # gate line through the channel
    rect m1 [expr {$x - 0.145}] -0.1 [expr {$x + 0.145}] [expr {$ygp + 0.1}]
    if {[dict exists $track $gate]} {
        set y [dict get $track $gate]
        via1 $x $y
        via2 $x $y
    }

    # stripes: rails, drains
    set stubs {}
    foreach {side net row} [list -1 $pl p 1 $pr p -1 $nl n 1 $nr n] {
        set inner [expr {$x + $side * 0.155}]
        set outer [expr {$x + $side * 0.385}]
        if {$row eq "p"} { set end $ttop; set dir 1 } else { set end $nbot; set dir -1 }
        if {$net eq "vdd"} {
            rect m1 $inner [expr {$end - 0.05}] $outer [expr {$yvdd - 0.2}]
        } elseif {$net eq "vss"} {
            rect m1 $inner [expr {$end + 0.05}] $outer [expr {$yvss + 0.2}]
        } elseif {$net ne "="} {
            set vx [expr {$x + $side * 0.7}]
            set vy [expr {$end + $dir * 0.2}]
            rect m1 $inner [expr {$end - $dir * 0.05}] [expr {$x + $side * 0.95}] [expr {$end + $dir * 0.45}]
            via1 $vx $vy
            lappend stubs $net $vx $vy
        }
    }

    # drain stubs down or up to their track; a shared drain runs from PMOS to NMOS
    foreach {net vx vy} $stubs {
        if {[dict exists $track $net]} {
            set ty [dict get $track $net]
            rect m2 [expr {$vx - 0.15}] $vy [expr {$vx + 0.15}] $ty
            via2 $vx $ty
        }
    }
    if {[llength $stubs] == 6 && [lindex $stubs 1] == [lindex $stubs 4]} {
        rect m2 [expr {[lindex $stubs 1] - 0.15}] [lindex $stubs 2] [expr {[lindex $stubs 1] + 0.15}] [lindex $stubs 5]
    }
    incr c
}

# stack nodes joined at the far ends of the rows
proc bridge {c1 c2 row} {
    global ygp
    set columns [uplevel #0 {set columns}]
    set x1 [expr {[colx $c1] + 0.155}]
    set x2 [expr {[colx $c2] - 0.155}]
    if {$row eq "p"} {
        set t [expr {$ygp + [lindex $columns $c1 0] + 0.435}]
        rect m1 $x1 [expr {$t - 0.05}] $x2 [expr {$t + 0.35}]
    } else {
        set b [expr {-[lindex $columns $c1 1] - 0.39}]
        rect m1 $x1 [expr {$b - 0.35}] $x2 [expr {$b + 0.05}]
    }
}
bridge 9 10 p
bridge 11 12 p
bridge 12 13 p
bridge 3 4 n
bridge 6 7 n
bridge 14 15 n

# tracks, from the first to the last column on each net
foreach {net y} $track {
    set xs {}
    set c 0
    foreach col $columns {
        set x [colx $c]
        if {[lindex $col 2] eq $net} { lappend xs $x }
        foreach k {3 4 5 6} side {-1 1 -1 1} { if {[lindex $col $k] eq $net} { lappend xs [expr {$x + $side * 0.7}] } }
        incr c
    }
    set xs [lsort -real $xs]
    rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.3}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.3}]
}

# ports
label_on vdd m1 20 $yvdd
label_on vss m1 20 $yvss
label_on run m1 [colx 0] 4
label_on rdy m1 [colx 3] 4
label_on set_a m1 [colx 9] 4
label_on set_b m1 [colx 13] 4
label_on pd m2 [expr {[colx 2] + 0.7}] 4
label_on osc m2 [expr {[colx 8] + 0.7}] 4
label_on rst_a m3 [expr {[colx 7] + 0.7}] [dict get $track rst_a]
label_on rst_b m3 [expr {[colx 14] - 0.7}] [dict get $track rst_b]

gds write arits_latch.gds
quit -noprompt
