# Bias block layout

source [file join [file dirname [info script]] common.tcl]
load bias -force

# Riser channel right of the rows, one metal3 riser a net
set channel 56.0
set risernets {vdd vss gp gn ib_lna ib_s2d trim det src dsrc pd pdb kick okb ok}
array set drops {}
array set m4drops {}

proc riser {net} {
    expr {$::channel + 0.8 * [lsearch -exact $::risernets $net]}
}

# Via1 onto a track, remembering the track's leftmost via
proc drop {x y} {
    via1 $x $y
    set key [format %.3f $y]
    if {![info exists ::leftmost($key)] || $x < $::leftmost($key)} {
        set ::leftmost($key) $x
    }
}

# Metal2 track from its leftmost via, or from x1, to the net's riser
proc track {net y x1} {
    set key [format %.3f $y]
    if {[info exists ::leftmost($key)]} {
        set x1 [expr {$::leftmost($key) - 0.16}]
    }
    rect metal2 $x1 [expr {$y - 0.15}] [expr {[riser $net] + 0.2}] [expr {$y + 0.15}]
    lappend ::drops($net) $y
}

# Metal4 line between the net's riser and x2
proc m4line {net y x2} {
    set x [riser $net]
    rect metal4 [expr {min($x - 0.225, $x2)}] [expr {$y - 0.3}] [expr {max($x + 0.225, $x2)}] [expr {$y + 0.3}]
    lappend ::m4drops($net) $y
}

# Tap row from x1 to x2 on its own track, n-tap in the n-well or p-tap in the substrate
proc taprow {type x1 x2 y net} {
    rect ${type}subdiff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect ${type}subdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.12}] [expr {$y - 0.145}] [expr {$x2 - 0.12}] [expr {$y + 0.145}]
    rect mcon [expr {$x1 + 0.18}] [expr {$y - 0.085}] [expr {$x2 - 0.18}] [expr {$y + 0.085}]
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.5} {set x [expr {$x + 8.0}]} {
        drop $x $y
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

# Array unit: strips onto the row's tracks, nets from left to right
proc unit {name device x y w l nf nets tracks} {
    place $name $device $x $y w $w l $l nf $nf guard 0
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $nets $k]
        drop [stripx $x $nf $l $k] [dict get $tracks $net]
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
    drop $x $gy

    # strips the other way to their tracks
    set edge [expr {$y - $side * ($w / 2.0 - 0.05)}]
    foreach k {0 1} net [list $source $drain] {
        set sx [stripx $x 1 $l $k]
        set sy [dict get $striptracks $net]
        rect metal1 [expr {$sx - 0.115}] [expr {min($edge, $sy)}] [expr {$sx + 0.115}] [expr {max($edge, $sy)}]
        drop $sx $sy
    }
}

# PMOS mirror array
# Two rows of ten 20/1.5 halves, each unit's halves point-symmetric about
# the centre, with a dummy at both ends of each row
set pw 10
set pl 1.5
set ptracks {vdd -3.6 gn -2.4 gp -1.2 ib_lna 0 trim 1.2 ib_s2d 2.4 det 3.6}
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
        track $net [expr {$y + $offset}] 0.2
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
    track $net [expr {$yc + $offset}] 0.2
}

# Trim mirror right of the core: s2d sink, trim diode, LNA sink
set ttracks [dict create vss [expr {$yc - 4.0}] trim [expr {$yc - 3.2}] ib_lna [expr {$yc + 3.2}] ib_s2d [expr {$yc + 4.0}]]
unit XMtrs2d sky130_fd_pr__nfet_01v8 38.8 $yc 10 1 2 {vss ib_s2d vss} $ttracks
unit XMtrd sky130_fd_pr__nfet_01v8 43.5 $yc 10 1 3 {vss trim vss trim} $ttracks
diode [stripx 43.5 3 1 1] $yc 10 sky130_fd_pr__nfet_01v8
unit XMtrs sky130_fd_pr__nfet_01v8 49.6 $yc 9.6 1 4 {vss ib_lna vss ib_lna vss} $ttracks
rect metal1 [expr {49.6 - 2.415}] [expr {$yc + 4.96}] [expr {49.6 + 2.415}] [expr {$yc + 5.39}]
gatebar sky130_fd_pr__nfet_01v8 [expr {38.8 - 1.125}] [expr {49.6 + 2.415}] $yc 10
dict for {net y} $ttracks {
    track $net $y 37.2
}

# Substrate taps above the core and below the small NMOS row
taprow p 0.2 52.0 19.8 vss
taprow p 0.2 52.0 -4.8 vss

# Small NMOS row next to the channel: gates up, strips down
set gates [dict create pd 6.8 kick 6.2 gn 5.6 det 5.0 okb 4.4]
set strips [dict create vss 0.9 pdb 0.3 gn -0.3 trim -0.9 gp -1.5 kick -2.1 det -2.7 okb -3.3 ok -3.9]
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
set gates [dict create pd 46.3 pdb 46.9 det 47.5 okb 48.1]
set strips [dict create vdd 51.7 pdb 52.3 gp 52.9 okb 53.5 ok 54.1]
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
    set upper($name) [list $x [expr {$yr + $l / 2.0 + 1.0}]]
    set lower($name) [list $x [expr {$yr - $l / 2.0 - 1.0}]]
    if {[string match XRdum* $name]} {
        set ring [expr {$l / 2.0 + 2.645}]
        rect metal1 [expr {$x - 0.3}] [expr {$yr - $ring - 0.115}] [expr {$x + 0.3}] [expr {$yr + $ring + 0.115}]
        mcon $x [expr {$yr + $ring}]
        mcon $x [expr {$yr - $ring}]
    } else {
        via1 {*}$upper($name)
        via1 {*}$lower($name)
    }
    incr i
}

# series trim string, heads joined on metal2
foreach {a b side} {XRtra XRtrb lower XRtrb XRtrc upper XRtrc XRtrd lower XRtrd XRtre upper} {
    lassign [set ${side}($a)] x1 y
    lassign [set ${side}($b)] x2 y
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# heads to their tracks above and below the row
foreach {name net y} {XR1 src -5.4 XR2 dsrc -6.0 XRtra trim -6.6} {
    lassign $upper($name) x head
    rect metal2 [expr {$x - 0.15}] $head [expr {$x + 0.15}] $y
    track $net $y [expr {$x - 0.15}]
}
foreach name {XR1 XR2 XRtre} {
    lassign $lower($name) x head
    rect metal2 [expr {$x - 0.15}] -21.6 [expr {$x + 0.15}] $head
}
track vss -21.6 [expr {30.0 - 0.15}]

# Hold-down capacitors left of the small NMOS row, flipped so that the top
# plates face the risers. Each bottom plate's metal4 strip goes up and
# back over its capacitor.
foreach {name size y top bottom} {XCdet 8 -12.0 det vss XCokb 4 -2.0 vdd okb XCok 4 5.0 ok vss} {
    set xc 14.0
    mirror $name sky130_fd_pr__cap_mim_m3_1 $xc $y w $size l $size
    set half [expr {$size / 2.0}]
    m4line $top $y [expr {$xc + $half}]
    set strip [expr {$xc - $half - 0.67}]
    set over [expr {$y + $half + 1.2}]
    rect metal4 [expr {$strip - 0.24}] $y [expr {$strip + 0.24}] [expr {$over + 0.3}]
    m4line $bottom $over [expr {$strip - 0.24}]
}

# Risers with their vias
foreach net $risernets {
    set ys {}
    if {[info exists drops($net)]} {
        set ys [concat $ys $drops($net)]
    }
    if {[info exists m4drops($net)]} {
        set ys [concat $ys $m4drops($net)]
    }
    set x [riser $net]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - 0.165}] [expr {$low - 0.3}] [expr {$x + 0.165}] [expr {$high + 0.3}]
    if {[info exists drops($net)]} {
        foreach y $drops($net) {
            via2 $x $y
        }
    }
    if {[info exists m4drops($net)]} {
        foreach y $m4drops($net) {
            via3 $x $y
        }
    }
    set extent($net) [list $low $high]
}

# Ports on the risers
foreach net {pd ok ib_lna ib_s2d vdd vss} {
    set x [riser $net]
    set high [lindex $extent($net) 1]
    pin $net metal3 [expr {$x - 0.165}] [expr {$high - 0.7}] [expr {$x + 0.165}] [expr {$high + 0.3}]
}

check bias
gds write build/layout/bias.gds
lef write build/layout/bias.lef -hide
quit -noprompt
