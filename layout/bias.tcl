# Bias block layout

source [file join [file dirname [info script]] common.tcl]
load bias -force

# Riser channel right of the rows, one metal4 riser a net
# Every strip is covered by a metal2 column over its finger, so the tracks
# that join the strips run across on metal3.
set channel 56.0
set risernets {vdd vss gp gn ib_lna ib_s2d trim det src dsrc pd pdb kick okb ok}
set supplies {vdd vss}
array set drops {}

proc riser {net} {
    set i [lsearch -exact $::risernets $net]
    if {$i < 2} {
        return [expr {$::channel + 1.0 + 2.6 * $i}]
    }
    expr {$::channel + 5.2 + 0.8 * ($i - 2)}
}

# Half width of a riser, wide for the supplies
proc riserhalf {net} {
    if {$net in $::supplies} {
        return 1.0
    }
    return 0.17
}

# Remember the leftmost via of a track
proc reach {x y} {
    set key [format %.3f $y]
    if {![info exists ::leftmost($key)] || $x < $::leftmost($key)} {
        set ::leftmost($key) $x
    }
}

# Via2 bar from a metal2 column onto a track
proc drop {x y {half 0.14}} {
    rect metal2 [expr {$x - $half}] [expr {$y - 0.185}] [expr {$x + $half}] [expr {$y + 0.185}]
    rect via2 [expr {$x - $half}] [expr {$y - 0.14}] [expr {$x + $half}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - $half - 0.025}] [expr {$y - 0.165}] [expr {$x + $half + 0.025}] [expr {$y + 0.165}]
    reach [expr {$x - $half + 0.14}] $y
}

# Via1 and via2 from metal1 onto a track
proc drop12 {x y} {
    via1 $x $y
    drop $x $y
}

# Metal3 track from its leftmost via, or from x1, to the net's riser
proc track {net y x1 {width 0.34}} {
    set key [format %.3f $y]
    if {[info exists ::leftmost($key)]} {
        set x1 [expr {$::leftmost($key) - 0.17}]
    }
    set half [expr {$width / 2.0}]
    rect metal3 $x1 [expr {$y - $half}] [expr {[riser $net] + [riserhalf $net]}] [expr {$y + $half}]
    lappend ::drops($net) [list $y $width]
}

# Via1 column under a metal2 column over one strip, from y1 to y2
proc column {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect metal2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
}

# Tap row from x1 to x2 on its own track, n-tap in the n-well or p-tap in the substrate
proc taprow {type x1 x2 y net} {
    rect ${type}subdiff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect ${type}subdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.12}] [expr {$y - 0.145}] [expr {$x2 - 0.12}] [expr {$y + 0.145}]
    rect mcon [expr {$x1 + 0.18}] [expr {$y - 0.085}] [expr {$x2 - 0.18}] [expr {$y + 0.085}]
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.5} {set x [expr {$x + 8.0}]} {
        drop12 $x $y
    }
    track $net $y $x1
}

# Strip k of a device with nf fingers of length l centred on x
proc stripx {x nf l k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}
}

# Distance from a device centre to its gate pads
proc padlow {device w} {
    if {[string match *pfet* $device]} {
        return [expr {$w / 2.0 + 0.205}]
    }
    return [expr {$w / 2.0 + 0.16}]
}

# Array unit: strips covered over the finger and onto the row's tracks, nets from left to right
proc unit {name device x y w l nf nets tracks} {
    place $name $device $x $y w $w l $l nf $nf guard 0
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [stripx $x $nf $l $k]
        column $sx [expr {$y - $w / 2.0}] [expr {$y + $w / 2.0}]
        drop $sx [dict get $tracks [lindex $nets $k]]
    }
}

# Dummy unit: every strip and the top gate pads tied together and onto the supply track
proc dummy {name device x y w l nf net tracks} {
    unit $name $device $x $y $w $l $nf [lrepeat [expr {$nf + 1}] $net] $tracks
    set edge [expr {($nf / 2.0) * ($l + 0.29) + 0.115}]
    set pad [padlow $device $w]
    rect metal1 [expr {$x - $edge}] [expr {$y + $w / 2.0 - 0.1}] [expr {$x + $edge}] [expr {$y + $pad + 0.23}]
}

# Gate bar over the top pads of the devices between x1 and x2
proc gatebar {device x1 x2 y w} {
    set pad [padlow $device $w]
    rect metal1 $x1 [expr {$y + $pad}] $x2 [expr {$y + $pad + 0.23}]
}

# Tie a diode's drain strip at x to its gate bar
proc diode {x y w device} {
    set pad [padlow $device $w]
    rect metal1 [expr {$x - 0.115}] [expr {$y + $w / 2.0 - 0.1}] [expr {$x + 0.115}] [expr {$y + $pad + 0.1}]
}

# Small device: gate pad on one side, strips to the tracks on the other
proc small {name device x y w l gate source drain gatetracks striptracks side} {
    set pad [padlow $device $w]
    if {$side > 0} {
        place $name $device $x $y w $w l $l nf 1 guard 0 topc 1 botc 0
    } else {
        place $name $device $x $y w $w l $l nf 1 guard 0 topc 0 botc 1
    }

    # the generator centres the device with its one pad row, so the channel sits off y
    if {[string match *pfet* $device]} {
        set y [expr {$y - $side * 0.18}]
    } else {
        set y [expr {$y - $side * 0.155}]
    }

    # gate stub to its track
    set padmid [expr {$y + $side * ($pad + 0.115)}]
    set gy [dict get $gatetracks $gate]
    rect metal1 [expr {$x - 0.13}] [expr {min($padmid, $gy)}] [expr {$x + 0.13}] [expr {max($padmid, $gy)}]
    drop12 $x $gy

    # strips covered over the finger, and on metal2 the other way to their tracks
    set low [expr {$y - $w / 2.0}]
    set high [expr {$y + $w / 2.0}]
    foreach k {0 1} net [list $source $drain] {
        set sx [stripx $x 1 $l $k]
        set sy [dict get $striptracks $net]
        column $sx $low $high
        rect metal2 [expr {$sx - 0.14}] [expr {min($low, $sy)}] [expr {$sx + 0.14}] [expr {max($high, $sy)}]
        drop $sx $sy
    }
}

# PMOS mirror array
# Two rows of ten 20/1.5 halves, each unit's halves point-symmetric about
# the centre, with a dummy at both ends of each row
set pw 10
set pl 1.5
set ptracks {vdd -3.6 gn -2.4 gp -1.2 ib_lna 0 trim 1.2 ib_s2d 2.4 det 3.6}
set pwidths {vdd 0.6 gn 0.34 gp 0.34 ib_lna 0.34 trim 0.34 ib_s2d 0.34 det 0.34}
set drains {m3 gn m4 gp olna1 ib_lna olna2 ib_lna olna3 ib_lna otr1 trim otr2 trim os2d1 ib_s2d os2d2 ib_s2d detp det}
set rows {
    40.0 a {olna3 otr1 os2d1 olna1 m3 m4 olna2 os2d2 otr2 detp}
    27.5 b {detp otr2 os2d2 olna2 m4 m3 olna1 os2d1 otr1 olna3}
}
foreach {y half order} $rows {
    set tracks {}
    foreach {net offset} $ptracks {
        dict set tracks $net [expr {$y + $offset}]
    }
    dummy XMpdumL$half sky130_fd_pr__pfet_01v8 2.15 $y $pw $pl 2 vdd $tracks
    dummy XMpdumR$half sky130_fd_pr__pfet_01v8 49.45 $y $pw $pl 2 vdd $tracks
    set col 1
    foreach device $order {
        set x [expr {2.15 + 4.3 * $col}]
        set net [dict get $drains $device]
        set w $pw
        if {$device eq "olna3"} {
            set w 9.425
            rect metal1 [expr {$x - 1.625}] [expr {$y + $w / 2.0 + 0.205}] [expr {$x + 1.625}] [expr {$y + 5.435}]
        }
        unit XM${device}$half sky130_fd_pr__pfet_01v8 $x $y $w $pl 2 [list vdd $net vdd] $tracks
        if {$device eq "m4"} {
            diode $x $y $pw sky130_fd_pr__pfet_01v8
        }
        incr col
    }
    gatebar sky130_fd_pr__pfet_01v8 [expr {6.45 - 1.625}] [expr {45.15 + 1.625}] $y $pw
    foreach {net offset} $ptracks {
        track $net [expr {$y + $offset}] 0.2 [dict get $pwidths $net]
    }
}

# n-well over the array and the small PMOS row, tapped above, between and below the rows
rect nwell -0.6 20.9 53.0 56.3
taprow n 0.2 52.0 21.6 vdd
taprow n 0.2 52.0 33.75 vdd
taprow n 0.2 52.0 55.6 vdd

# NMOS core
# 10/1 units in one row: the four xm2 and the four detector units
# interleaved about xm1 in the centre, dummies at both ends
set yc 13.0
set ntracks {vss -2.0 src -1.2 dsrc -0.4 gn 0.4 gp 1.2 det 2.0}
set nwidths {vss 0.4 src 0.5 dsrc 0.34 gn 0.34 gp 0.34 det 0.34}
set core {m2a gp src det1 det dsrc m2b gp src det2 det dsrc m1 gn vss det3 det dsrc m2c gp src det4 det dsrc m2d gp src}
dummy XMndumL sky130_fd_pr__nfet_01v8 1.65 $yc 5 1 2 vss [dict map {net offset} $ntracks {expr {$yc + $offset}}]
dummy XMndumR sky130_fd_pr__nfet_01v8 34.65 $yc 5 1 2 vss [dict map {net offset} $ntracks {expr {$yc + $offset}}]
set col 1
foreach {device drain source} $core {
    set x [expr {1.65 + 3.3 * $col}]
    unit XM$device sky130_fd_pr__nfet_01v8 $x $yc 5 1 2 [list $source $drain $source] \
        [dict map {net offset} $ntracks {expr {$yc + $offset}}]
    if {$device eq "m1"} {
        diode $x $yc 5 sky130_fd_pr__nfet_01v8
    }
    incr col
}
gatebar sky130_fd_pr__nfet_01v8 [expr {4.95 - 1.125}] [expr {31.35 + 1.125}] $yc 5
foreach {net offset} $ntracks {
    track $net [expr {$yc + $offset}] 0.2 [dict get $nwidths $net]
}

# Trim mirror right of the core: s2d sink, trim diode, LNA sink
set ttracks [dict create vss [expr {$yc - 4.0}] trim [expr {$yc - 3.2}] ib_lna [expr {$yc + 3.2}] ib_s2d [expr {$yc + 4.0}]]
set twidths {vss 0.6 trim 0.34 ib_lna 0.34 ib_s2d 0.34}
unit XMtrs2d sky130_fd_pr__nfet_01v8 38.8 $yc 10 1 2 {vss ib_s2d vss} $ttracks
unit XMtrd sky130_fd_pr__nfet_01v8 43.5 $yc 10 1 3 {vss trim vss trim} $ttracks
diode [stripx 43.5 3 1 1] $yc 10 sky130_fd_pr__nfet_01v8
unit XMtrs sky130_fd_pr__nfet_01v8 49.6 $yc 9.6 1 4 {vss ib_lna vss ib_lna vss} $ttracks
rect metal1 [expr {49.6 - 2.415}] [expr {$yc + 4.96}] [expr {49.6 + 2.415}] [expr {$yc + 5.39}]
gatebar sky130_fd_pr__nfet_01v8 [expr {38.8 - 1.125}] [expr {49.6 + 2.415}] $yc 10
dict for {net y} $ttracks {
    track $net $y 37.2 [dict get $twidths $net]
}

# Substrate taps above the core and below the small NMOS row
taprow p 0.2 52.0 19.8 vss
taprow p 0.2 52.0 -5.6 vss

# Small NMOS row next to the channel: gates up, strips down
set gates [dict create pd 7.2 kick 6.5 gn 5.8 det 5.1 okb 4.4]
set strips [dict create vss 0.8 pdb 0.1 gn -0.6 trim -1.3 gp -2.0 kick -2.7 det -3.4 okb -4.1 ok -4.8]
set x 33.0
foreach {name w l gate drain} {
    xpdinvn 0.5 0.15 pd pdb
    xpdgn 1 0.15 pd gn
    xpdtr 1 0.15 pd trim
    xsu 1 0.5 kick gp
    xkickn 2 0.5 gn kick
    xkickpd 0.5 0.15 pd kick
    xdetsu 0.5 0.15 kick det
    xdetpd 0.5 0.15 pd det
    xbuf1n 0.5 0.15 det okb
    xbuf2n 0.5 0.15 okb ok
} {
    small X$name sky130_fd_pr__nfet_01v8 $x 2.5 $w $l $gate vss $drain $gates $strips 1
    set x [expr {$x + $l + 1.8}]
}

# Start-up pull-up in an n-well of its own beside the row
# kick is charged by 1 to 2 uA alone and its wiring slows the start, so
# xkickp is kept next to the other devices on kick.
rect nwell 18.6 0.9 30.3 3.6
taprow n 18.9 20.6 1.5 vdd
dict set strips vdd 1.5
small Xkickp sky130_fd_pr__pfet_01v8 25.5 2.5 0.42 8 pd vdd kick $gates $strips 1
dict unset strips vdd
foreach {net y} [concat $gates $strips] {
    track $net $y 0.2
}

# Small PMOS row above the array, next to the channel: gates down, strips up
set gates [dict create pd 46.2 pdb 46.9 det 47.6 okb 48.3]
set strips [dict create vdd 51.7 pdb 52.4 gp 53.1 okb 53.8 ok 54.5]
set x 33.0
foreach {name w l gate drain} {
    xpdinvp 1 0.15 pd pdb
    xpdgp 1 0.15 pdb gp
    xbuf1p 1 0.15 det okb
    xbuf2p 1 0.15 okb ok
} {
    set x [expr {$x + $l / 2.0}]
    small X$name sky130_fd_pr__pfet_01v8 $x 50.5 $w $l $gate vdd $drain $gates $strips -1
    set x [expr {$x + $l / 2.0 + 1.8}]
}
foreach {net y} [concat $gates $strips] {
    track $net $y 0.2
}

# Poly resistors next to the channel: one row of 1.41 um segments, dummies at both ends
set yr -14.0
set segments {XRdumL 7.82 XR1 6.5 XR2 7.9 XRtra 7.82 XRtrb 7.82 XRtrc 7.82 XRtrd 7.82 XRtre 7.82 XRdumR 7.82}
set i 0
foreach {name l} $segments {
    set x [expr {27.0 + 3.0 * $i}]
    place $name sky130_fd_pr__res_high_po_1p41 $x $yr l $l
    set upper($name) [list $x [expr {$yr + $l / 2.0 + 0.1}] [expr {$yr + $l / 2.0 + 1.95}]]
    set lower($name) [list $x [expr {$yr - $l / 2.0 - 1.95}] [expr {$yr - $l / 2.0 - 0.1}]]
    if {[string match XRdum* $name]} {
        set ring [expr {$l / 2.0 + 2.645}]
        rect metal1 [expr {$x - 0.3}] [expr {$yr - $ring - 0.115}] [expr {$x + 0.3}] [expr {$yr + $ring + 0.115}]
        mcon $x [expr {$yr + $ring}]
        mcon $x [expr {$yr - $ring}]
    } else {
        foreach side {upper lower} {
            lassign [set ${side}($name)] x y1 y2
            via1area [expr {$x - 0.6}] $y1 [expr {$x + 0.6}] $y2
        }
    }
    incr i
}

# series trim string, heads joined on metal2
foreach {a b side} {XRtra XRtrb lower XRtrb XRtrc upper XRtrc XRtrd lower XRtrd XRtre upper} {
    lassign [set ${side}($a)] x1 y1 y2
    lassign [set ${side}($b)] x2
    rect metal2 $x1 $y1 $x2 $y2
}

# heads to their tracks above and below the row, through a via2 bar across each head
foreach {name net y width} {XR1 src -6.4 0.5 XR2 dsrc -7.2 0.34 XRtra trim -8.0 0.34} {
    lassign $upper($name) x head
    rect metal2 [expr {$x - 0.6}] $head [expr {$x + 0.6}] [expr {$y + 0.185}]
    drop $x $y 0.55
    track $net $y [expr {$x - 0.6}] $width
}
foreach name {XR1 XR2 XRtre} {
    lassign $lower($name) x low head
    rect metal2 [expr {$x - 0.6}] -21.785 [expr {$x + 0.6}] $head
    drop $x -21.6 0.55
}

# Hold-down capacitors left of the resistor row, flipped so that the top
# plates face the risers. Each top plate reaches its track through a via3
# beside its bottom plate, and the bottom plates of vss reach the vss track
# on their own metal3. Metal3 of other nets keeps 1.34 um from every top
# plate (capm.11), which sets the via3 offset and the det track between the
# two small capacitors.
foreach {name size xc yc top} {XCdet 8 7.0 -14.5 det XCokb 4 17.0 -10.5 vdd XCok 4 17.0 -18.5 ok} {
    mirror $name sky130_fd_pr__cap_mim_m3_1 $xc $yc w $size l $size
    set half [expr {$size / 2.0}]
    set xv [expr {$xc + $half + 2.4}]
    rect metal4 [expr {$xc + $half}] [expr {$yc - 0.3}] [expr {$xv + 0.225}] [expr {$yc + 0.3}]
    via3 $xv $yc
    track $top $yc [expr {$xv - 0.22}]
    if {$name ne "XCokb"} {
        set plate [expr {$half + 0.93}]
        rect metal3 [expr {$xc - $plate}] -21.6 [expr {$xc + $plate}] [expr {$yc - $half}]
        reach [expr {$xc - $plate + 0.17}] -21.6
    }
}
track okb -8.7 19.0
track vss -21.6 [expr {7.0 - 4.93}] 0.6

# Risers with their vias, an array of via3 where a wide supply track meets its riser
foreach net $risernets {
    set x [riser $net]
    set half [riserhalf $net]
    set low 1e9
    set high -1e9
    foreach entry $drops($net) {
        lassign $entry y width
        set low [expr {min($low, $y - $width / 2.0)}]
        set high [expr {max($high, $y + $width / 2.0)}]
        if {$net in $supplies && $width >= 0.44} {
            via3area [expr {$x - $half}] [expr {$y - $width / 2.0}] [expr {$x + $half}] [expr {$y + $width / 2.0}]
        } else {
            via3 $x $y
        }
    }
    rect metal4 [expr {$x - $half}] [expr {$low - 0.3}] [expr {$x + $half}] [expr {$high + 0.3}]
    set extent($net) [list $low $high]
}

# Ports at the top of the risers
foreach net {pd ok ib_lna ib_s2d vdd vss} {
    set x [riser $net]
    set half [riserhalf $net]
    set high [lindex $extent($net) 1]
    pin $net metal4 [expr {$x - $half}] [expr {$high - 0.7}] [expr {$x + $half}] [expr {$high + 0.3}]
}

check bias
gds write build/layout/bias.gds
lef write build/layout/bias.lef -hide
quit -noprompt
