# arits_ramp layout

# Units in um; side B is side A mirrored about the array's centre line x = 84
snap internal
load arits_ramp -force
set mirror 0
proc mx {x} { global mirror; expr {$mirror ? 168.0 - $x : $x} }
proc rect {layer x1 y1 x2 y2} {
    set a [mx $x1]; set b [mx $x2]
    if {$a > $b} { lassign [list $a $b] b a }
    box [expr {round($a * 200)}] [expr {round($y1 * 200)}] [expr {round($b * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}
proc pad {layer x y w} { rect $layer [expr {$x - $w / 2.0}] [expr {$y - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $w / 2.0}] }
proc via1 {x y} { pad m1 $x $y 0.6; pad m2 $x $y 0.6; pad via1 $x $y 0.3 }
proc via2 {x y} { pad m2 $x $y 0.7; pad m3 $x $y 0.8; pad via2 $x $y 0.4 }
proc place {gen name x y args} {
    global mirror
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    set b [box values]
    set w [expr {[lindex $b 2] - [lindex $b 0]}]
    set h [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [expr {round([mx $x] * 200) - $w / 2}] [expr {round($y * 200) - $h / 2}]
    if {$mirror} { sideways }
    select clear
}
proc label_on {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
    port make
}

# MIM array: 6 x 4 units at 28 x 27 um pitch, core rows A A B B under B B A A, ring of dummies;
# a 15 um channel between the core rows carries the two top-plate buses with a vss shield
# between them, so that neither ramp's wiring passes over or beside the other's
set core {{1 1 a} {2 1 a} {3 1 b} {4 1 b} {1 2 b} {2 2 b} {3 2 a} {4 2 a}}
set bus {a 58.05 b 65.25}
for {set j 0} {$j < 4} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        # right half drawn as the mirror image of the left
        set mirror [expr {$i >= 3}]
        set cx [expr {14 + 28 * ($mirror ? 5 - $i : $i)}]
        set cy [expr {13.5 + 27 * $j + ($j >= 2 ? 15.3 : 0)}]
        place sky130_fd_pr__cap_mim_m3_1 C${i}_$j $cx $cy w 25.5 l 25.5
        set side ""
        foreach unit $core { if {[lindex $unit 0] == $i && [lindex $unit 1] == $j} { set side [lindex $unit 2] } }
        if {$side eq ""} {
            # dummy: top plate shorted to the bottom plate, both on vss
            rect m4 [expr {$cx + 11.7}] [expr {$cy - 5}] [expr {$cx + 13.3}] [expr {$cy + 5}]
        } else {
            # metal4 spur from the top plate into the channel, up to its own bus
            # (rows 1 and 2 off the centre line to opposite sides, so their spurs never meet)
            set by [dict get $bus $side]
            # (narrow where it passes under the other bus)
            if {$j == 1} {
                set sx [expr {$cx - 6}]
                rect m4 [expr {$sx - 0.15}] [expr {$cy + 12}] [expr {$sx + 0.15}] $by
            } else {
                set sx [expr {$cx + 6}]
                rect m4 [expr {$sx - 0.15}] $by [expr {$sx + 0.15}] [expr {$cy - 12}]
            }
            pad m4 $sx $by 1.8
            pad via4 $sx $by 1.2
        }
    }
}
set mirror 0

# bottom plates: one m3 plane, reaching down to the vss bar
rect m3 0.32 -4 167.68 122.75

# shield between the buses, tied to the bottom-plate plane in the dummy columns
rect m5 2 60.85 166 62.45
foreach x {14 154} {
    pad via4 $x 61.65 1.2
    pad m4 $x 61.65 1.8
    pad via3 $x 61.65 0.5
}

foreach side {0 1} {
    set mirror $side
    set by [dict get $bus [expr {$side ? "b" : "a"}]]

    # top-plate bus along the channel, down to m2 at x = -6.5
    rect m5 -6 [expr {$by - 1}] 127.2 [expr {$by + 1}]
    pad via4 -5 $by 1.2
    rect m4 -7.2 [expr {$by - 1.2}] -4.0 [expr {$by + 1.2}]
    pad via3 -6.5 $by 0.5
    pad m3 -6.5 $by 1.0
    via2 -6.5 $by
    # both ramps' m2 as long as the longer one
    rect m2 -6.85 16.2 -6.15 65.55

    # reset switch and series switch beside their capacitor
    set n [expr {$side ? "b" : "a"}]
    set N [string toupper $n]
    place sky130_fd_pr__nfet_01v8 MR$N -11 14 w 2 l 0.15 nf 1 guard 1 viagl 100 topc 0
    place sky130_fd_pr__pfet_01v8_lvt MS$N -11 40 w 4 l 0.35 nf 1 guard 1 viagl 100 topc 0

    # reset switch: drain to the ramp, source and ring to vss, gate to rst
    rect m1 -10.895 15 -10.665 16.8
    rect m1 -10.895 16.4 -6.3 16.8
    via1 -6.5 16.6
    rect m1 -11.335 15 -11.105 17.6
    rect m1 -15.3 17.2 -11.105 17.6
    rect m1 -15.3 13.8 -11.7 14.2
    rect m1 -15.3 13.8 -14.7 17.6
    via1 -15 15.7
    rect m2 -15.35 -4 -14.65 16
    rect m1 -11.145 11.2 -10.855 12.9
    rect m1 -22 11.2 -10.855 11.6
    label_on rst_$n m1 -21.6 11.4

    # series switch: drain to the ramp, source and well ring to ia
    rect m1 -10.795 42 -10.565 43.6
    rect m1 -10.795 43.2 -6.3 43.6
    via1 -6.5 43.4
    rect m1 -11.435 42 -11.205 44.4
    rect m1 -15.3 44 -11.205 44.4
    rect m1 -15.3 39.8 -11.8 40.2
    rect m1 -15.3 39.8 -14.7 44.4
    rect m1 -22 41.8 -14.7 42.2
    label_on i$n m1 -21.6 42
    rect m1 -11.155 36.6 -10.845 38
    rect m1 -19.3 36.6 -10.845 37
    via1 -19 36.8
    rect m2 -19.35 -8.3 -18.65 37.1

    label_on ramp_$n m2 -6.5 30
}
set mirror 0

# vss bar under the plane, pd across the bottom
rect m2 -15.35 -4 183.35 -1
foreach x {10 47 84 121 158} { via2 $x -2.5 }
rect m2 -19.35 -8.3 187.35 -7.7
label_on pd m2 84 -8
label_on vss m2 84 -2.5
rect m1 -22 100 -20 102
label_on vdd m1 -21 101

gds write arits_ramp.gds
quit -noprompt
