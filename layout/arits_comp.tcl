# arits_comp layout
#
# Rows of kit devices, wired by hand: m1 stubs from sources, drains and gates, one m2 track a net
# in the channel between two rows, m3 columns between channels.
#   row D   regular pfets: pd switches and the hysteresis switch
#   row C   M3H, the pfet_01v8_lvt mirror D M3 M4 M4 M3 D (ABBA, W 2 L 4 a finger), M5, output pfets
#   row A   nfet_01v8_lvt input pair D M1 M2 M2 M1 D (ABBA; each W 25 L 2.4 as two fingers of 12.5 about
#           one drain), gates below;
#           to its right the second-stage sink and the output nfets, under M5 and the output pfets
#   row B   nfet_01v8 bias diode and tail units, pd pulls
# d2 and o2 are the slow nodes: they stay in the channel between the pair and the mirror.
# The nfets sit in a p-tap guard ring on vss, the pfets in an n-well inside its n-tap ring on vdd.

# start from nothing: a cell left in the build folder is not read
file delete -force arits_comp.mag
load arits_comp
tech unlock *
box 0 0 0 0

proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc via1 {x y} { box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]; sky130::via1_draw }
proc via2 {x y} { box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]; sky130::via2_draw }
proc via3 {x y} { box [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]; sky130::via3_draw }

# Place a device with its generator's bounding box at x y, gate contact on top (or below with
# bot 1); keep where its stubs start: S and D stripe ends, gate pad centre
proc dev {name model w l x y {bot 0} {nf 1}} {
    global pin
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf m 1 guard 0 \
        topc [expr {!$bot}] botc $bot full_metal 1
    select cell $name
    set b [box values]
    set x0 [magic::i2u [lindex $b 0]]; set x1 [magic::i2u [lindex $b 2]]; set y1 [magic::i2u [lindex $b 3]]
    # generator geometry: stripe inset, stripe start (gate on top or below), gate pad inset
    if {[string index $model 0] == "n"} { lassign {0.145 0.13 0.44 0.05} e sd sb gt } \
    else                                { lassign {0.325 0.31 0.50 0.065} e sd sb gt }
    if {$bot} { set ys [expr {$y + $sb + $w - 0.1}]; set yg [expr {$y + $gt + 0.115}] } \
    else      { set ys [expr {$y + $sd + 0.1}];      set yg [expr {$y1 - $gt - 0.115}] }
    set pin($name,S) [list [expr {$x0 + $e}] $ys]
    set pin($name,D) [list [expr {$x1 - $e}] $ys]
    set pin($name,G) [list [expr {($x0 + $x1) / 2.0}] $yg]
    if {$nf == 2} {
        # two fingers: sources outside, drain between, the two gate pads joined
        set pin($name,S2) $pin($name,D)
        set pin($name,D) [list [expr {($x0 + $x1) / 2.0}] $ys]
        rect m1 [expr {$x0 + 0.31}] [expr {$yg - 0.115}] [expr {$x1 - 0.31}] [expr {$yg + 0.115}]
    }
    select clear
    return [expr {$x1 - $x0}]
}

# A row of devices left to right, a gap between bounding boxes
proc row {x y gap list} {
    foreach {name model w l} $list { set x [expr {$x + [dev $name $model $w $l $x $y] + $gap}] }
}

# m1 stub from a pin to a track, with its via
proc stub {p ytrack} {
    global pin
    lassign $pin($p) x y
    rect m1 [expr {$x - 0.115}] [expr {min($y, $ytrack)}] [expr {$x + 0.115}] [expr {max($y, $ytrack)}]
    via1 $x $ytrack
    return $x
}

# A net's track: stubs from its pins, m2 from the first to the last (and to its m3 column)
proc track {y pins {xs {}}} {
    foreach p $pins { lappend xs [stub $p $y] }
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$y - 0.19}] [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$y + 0.19}]
}

# m3 column joining a net's tracks
proc column {x ys} {
    rect m3 [expr {$x - 0.19}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] [expr {$x + 0.19}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
    foreach y $ys { via2 $x $y }
}

# Rows and channels, bottom to top; tracks 0.7 apart
set p 0.7
set yB 0.0;  set yA 6.6;  set yC 32.9;  set yD 44.5
# channel 0 under row B: its sources and drains
foreach {n k} {vss 1 tail 2 ibias 3 pdb 4} { set c0($n) [expr {$yB - 0.3 - (5 - $k) * $p}] }
# channel 1: gates of row B, then gates of row A
foreach {n k} {ibias 1 pd 2 vss 3 inp 4 inn 5} { set c1($n) [expr {$yB + 2.6 + $k * $p}] }
# under the sink and output nfets
foreach {n k} {ibias 1 pd 2 vss 3 o2b 4 out 5} { set c1r($n) [expr {$yA + 9.9 - ($k - 1) * $p}] }
# channel 2: sources and drains of row A, across both rings, sources and drains of row C
foreach {n k} {tail 1 vss 2 d1 3 d2 4 o2b 5 o2 6} { set c2n($n) [expr {$yA + 13.54 + ($k - 1) * $p}] }
foreach {n k} {o2 1 d2 2 o2b 3 d1 4 s5 5 hs 6 vdd 7} { set c2p($n) [expr {$yC - 0.5 - (8 - $k) * $p}] }
# channel 3: gates of row C, then sources and drains of row D
foreach {n k} {vddg 1 d1g 2 d2g 3 o2b 4 out 5 d2 6 s5 7 hs 8 d1 9 pdb 10 vdd 11} { set c3($n) [expr {$yC + 3.4 + $k * $p}] }
# channel 4: gates of row D
foreach {n k} {pdb 1 pd 2 o2b 3} { set c4($n) [expr {$yD + 2.9 + $k * $p}] }

# Row B: 2 um by 2 um units for the bias mirror, minimum devices for the pd pulls
row 0.0 $yB 0.7 {
    MIN nfet_01v8 0.42 0.5  MPB nfet_01v8 0.42 0.5  MB0 nfet_01v8 2 2
    MT1 nfet_01v8 2 2  MT2 nfet_01v8 2 2  MT3 nfet_01v8 2 2  MT4 nfet_01v8 2 2  MT5 nfet_01v8 2 2
}
# Row A: input pair, each device W 25 in two fingers, common centroid, a dummy at each end
foreach {name x} {DN1 8.0 M1A 14.17 M2A 20.34 M2B 26.51 M1B 32.68 DN2 38.85} {
    dev $name nfet_01v8_lvt 12.5 2.4 $x $yA 1 2
}
# second-stage sink and o2 pull with their drains level with the pair's; output nfets, gates up
dev M6 nfet_01v8 2 2 45.4 [expr {$yA + 10.5}] 1
dev MPN nfet_01v8 0.42 0.5 48.68 [expr {$yA + 12.08}] 1
dev MON1 nfet_01v8 0.42 0.15 50.46 [expr {$yA + 11.7}]
dev MON2 nfet_01v8 0.42 0.35 51.89 [expr {$yA + 11.7}]
# Row C: M3H; mirror load, two fingers of W 2 L 4 each, common centroid, a dummy at each end; M5;
# the output pfets a micron from the lvt devices, gates down
row 4.85 $yC 0.5 { M3H pfet_01v8_lvt 0.42 4 }
row 10.3 $yC 0.3 {
    DP1 pfet_01v8_lvt 2 4  M3A pfet_01v8_lvt 2 4  M4A pfet_01v8_lvt 2 4
    M4B pfet_01v8_lvt 2 4  M3B pfet_01v8_lvt 2 4  DP2 pfet_01v8_lvt 2 4  M5 pfet_01v8_lvt 1.2 1
}
dev MOP1 pfet_01v8 0.42 0.15 47.7 $yC 1
dev MOP2 pfet_01v8 0.84 0.35 49.29 $yC 1
# Row D: each switch over what it pulls
row 3.0 $yD 0.5 { MPL pfet_01v8 0.42 0.5  MIP pfet_01v8 0.42 0.5 }
row 42.7 $yD 0.5 { MS5 pfet_01v8 2 0.5  MPO pfet_01v8 0.42 0.5  MHS pfet_01v8 0.42 0.15 }

# m3 columns of the nets that leave a channel
array set X {pdb 1.5 pd 2.5 hs 4.3 ibias 5.5 vdd 7.0 vss 8.54 d1 10.0 tail 11.5 d2 27.9 d2b 45.7
             ibias2 45.0 pd2 46.0 s5 47.0 o2 47.2 vss2 48.0 o2b 51.6 out 53.3}

# Channel 0
track $c0(vss) {MIN,S MPB,S MB0,S MT1,S MT2,S MT3,S MT4,S MT5,S} [list -1.2 $X(vss) 55.4]
track $c0(tail) {MT1,D MT2,D MT3,D MT4,D MT5,D} $X(tail)
track $c0(ibias) {MPB,D MB0,D} $X(ibias)
track $c0(pdb) {MIN,D} $X(pdb)
# Channel 1
track $c1(ibias) {MB0,G MT1,G MT2,G MT3,G MT4,G MT5,G} [list $X(ibias) $X(ibias2)]
track $c1(pd) {MIN,G MPB,G} [list $X(pd) $X(pd2)]
track $c1(vss) {DN1,G DN2,G} [list $X(vss) $X(vss2)]
track $c1(inp) {M2A,G M2B,G}
track $c1(inn) {M1A,G M1B,G}
track $c1r(ibias) {M6,G} $X(ibias2)
track $c1r(pd) {MPN,G} $X(pd2)
track $c1r(vss) {MON1,S MON2,S} $X(vss2)
track $c1r(o2b) {MON1,D} $X(o2b)
track $c1r(out) {MON2,D} $X(out)
# Channel 2
track $c2n(tail) {M1A,S M1A,S2 M2A,S M2A,S2 M2B,S M2B,S2 M1B,S M1B,S2} [list $X(tail) 54.1]
track $c2n(vss) {DN1,S DN1,D DN1,S2 DN2,S DN2,D DN2,S2 M6,S MPN,S} $X(vss)
track $c2n(d1) {M1A,D M1B,D} $X(d1)
track $c2n(d2) {M2A,D M2B,D} $X(d2)
track $c2n(o2b) {MON2,G} $X(o2b)
track $c2n(o2) {M6,D MPN,D MON1,G} $X(o2)
track $c2p(o2) {M5,D MOP1,G} $X(o2)
track $c2p(d2) {M4A,D M4B,D} [list $X(d2) $X(d2b)]
track $c2p(o2b) {MOP2,G} $X(o2b)
track $c2p(d1) {M3H,D M3A,D M3B,D} $X(d1)
track $c2p(s5) {M5,S} $X(s5)
track $c2p(hs) {M3H,S} $X(hs)
track $c2p(vdd) {DP1,S DP1,D M3A,S M4A,S M4B,S M3B,S DP2,S DP2,D} [list 1.9 $X(vdd)]
# Channel 3
track $c3(vddg) {DP1,G DP2,G MOP1,S MOP2,S} $X(vdd)
track $c3(d1g) {M3H,G M3A,G M4A,G M4B,G M3B,G} $X(d1)
track $c3(d2g) {M5,G} $X(d2b)
track $c3(o2b) {MOP1,D} $X(o2b)
track $c3(out) {MOP2,D} $X(out)
track $c3(d2) {MPO,D} $X(d2b)
track $c3(s5) {MS5,D} $X(s5)
track $c3(hs) {MHS,D} $X(hs)
track $c3(d1) {MPL,D} $X(d1)
track $c3(pdb) {MIP,D} $X(pdb)
track $c3(vdd) {MPL,S MIP,S MS5,S MPO,S MHS,S} $X(vdd)
# Channel 4
track $c4(pdb) {MPL,G MPO,G} $X(pdb)
track $c4(pd) {MIP,G MS5,G} $X(pd)
track $c4(o2b) {MHS,G} $X(o2b)

# m3 columns
column $X(pdb) [list $c0(pdb) $c3(pdb) $c4(pdb)]
column $X(pd) [list $c1(pd) $c4(pd)]
column $X(ibias) [list $c0(ibias) $c1(ibias)]
column $X(hs) [list $c2p(hs) $c3(hs)]
column $X(vss) [list $c0(vss) $c1(vss) $c2n(vss)]
column $X(d1) [list $c2n(d1) $c2p(d1) $c3(d1g) $c3(d1)]
column $X(tail) [list $c0(tail) $c2n(tail)]
column $X(d2) [list $c2n(d2) $c2p(d2)]
column $X(vdd) [list $c2p(vdd) $c3(vddg) $c3(vdd)]
column $X(ibias2) [list $c1(ibias) $c1r(ibias)]
column $X(d2b) [list $c2p(d2) $c3(d2g) $c3(d2)]
column $X(s5) [list $c2p(s5) $c3(s5)]
column $X(pd2) [list $c1(pd) $c1r(pd)]
column $X(o2) [list $c2n(o2) $c2p(o2)]
column $X(vss2) [list $c1(vss) $c1r(vss)]
column $X(o2b) [list $c1r(o2b) $c2n(o2b) $c2p(o2b) $c3(o2b) $c4(o2b)]
column $X(out) [list $c1r(out) $c3(out)]

# Tail capacitor: one MIM unit right of the nfet ring. The top plate takes tail from channel 2
# through an m4 strap (its via 1.9 um clear of the plate, as the MIM spacing rule asks); the bottom plate reaches vss in channel 0 through an m3 tab.
box [um 56.0] [um -4.0] [um 56.0] [um -4.0]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CT w 25.5 l 25.5
select clear
via2 54.1 $c2n(tail)
via3 54.1 $c2n(tail)
rect m3 53.89 [expr {$c2n(tail) - 0.3}] 54.31 [expr {$c2n(tail) + 0.3}]
rect m4 53.8 [expr {$c2n(tail) - 0.4}] 57.2 [expr {$c2n(tail) + 0.4}]
via2 55.4 $c0(vss)
rect m3 55.0 [expr {$c0(vss) - 0.5}] 56.4 [expr {$c0(vss) + 0.5}]

# Guard rings (centre lines): p-tap around the nfets, n-well and n-tap around the pfets,
# each tied to its rail by a contact on its left side
set gl -1.2
box [um $gl] [um [expr {$c0(vss) - 0.9}]] [um 54.2] [um [expr {$c2n(o2) + 0.9}]]
sky130::subconn_guard_draw
set gp 1.9
box [um $gp] [um [expr {$c2p(o2) - 0.9}]] [um 52.0] [um [expr {$c4(o2b) + 0.9}]]
sky130::nwell_draw
foreach {x y} [list $gl $c0(vss) $gp $c2p(vdd)] {
    box [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
    via1 $x $y
}

# Ports, labelled on their tracks
foreach {name x y} [list vdd 3.5 $c2p(vdd) vss -0.6 $c0(vss) pd 1.0 $c1(pd) ibias 5.0 $c1(ibias) \
                        inp [lindex $pin(M2A,G) 0] $c1(inp) inn [lindex $pin(M1A,G) 0] $c1(inn) out 51.0 $c3(out)] {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c m2
    port make
}

select top cell
gds write arits_comp.gds
quit -noprompt
