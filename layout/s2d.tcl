# Single-ended to differential converter layout

source [file join [file dirname [info script]] common.tcl]
load s2d -force

# Device sizes, widths per finger as the kit's generator takes them
set pair_w 8
set pair_nf 5
set load_w 10
set load_nf 10
set top_w 10
set top_nf 54
set tail_w 10
set tail_nf 46
set rload_l 3.4
set rterm_l 4
set cin_w 29
set cpa_w 30
set cpb_w 30
set ccm_w 30
set cvb_w 28
set cout_w 26

# Centre of the stack, the heights of its rows and the x of its four columns
set X 140
set tail_y 10
set pair_y 30
set rload_y 50
set load_y 70
set top_y 88
set columns {-10.5 -3.5 3.5 10.5}

# Outline: the vdd drop at the east end and the top of XCpa
set east 405
set north 164.2

# Buses of the channel under the block, on metal2
set rail(vss) -2.65
set rail(vdd) -16.7
array set bus {
    ib -4.5 pd -5.5 pdb -6.5 vb -7.5 pb -8.5 xr -9.5 vcm -10.5
    gt -11.5 gc -12.5 sh -13.5 up -14.5 gpb -15.5
}
array set span {}

# Drop a net on metal3 from x ytop to its channel bus, and widen the bus to reach it
proc drop {net x ytop} {
    global bus rail span
    if {[info exists bus($net)]} {
        set y $bus($net)
    } else {
        set y $rail($net)
    }
    via2 $x $y
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] $ytop
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# Strips of the tail source, whose 0.3 um gates set a 0.59 um pitch
proc tailstrip {x nf k} {
    return [expr {$x + ($k - $nf / 2.0) * 0.59}]
}

# Via1 column and metal2 strip over every strip of the tail source, as fingers does
proc tailfingers {x y nf wf} {
    set low [expr {$y - $wf / 2.0}]
    set high [expr {$y + $wf / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set s [tailstrip $x $nf $k]
        rect metal1 [expr {$s - 0.13}] $low [expr {$s + 0.13}] $high
        rect metal2 [expr {$s - 0.14}] $low [expr {$s + 0.14}] $high
        rect via1 [expr {$s - 0.13}] [expr {$low + 0.03}] [expr {$s + 0.13}] [expr {$high - 0.03}]
    }
}

# Metal3 strap over the tail source's strips of one parity, as strap3 does
proc tailstrap {x y nf parity offset height} {
    set centre [expr {$y + $offset}]
    set half [expr {$height / 2.0}]
    set first [tailstrip $x $nf $parity]
    set last [tailstrip $x $nf [expr {$nf - ($nf - $parity) % 2}]]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set s [tailstrip $x $nf $k]
        rect via2 [expr {$s - 0.14}] [expr {$centre - $half + 0.025}] [expr {$s + 0.14}] [expr {$centre + $half - 0.025}]
    }
    rect metal3 [expr {$first - 0.165}] [expr {$centre - $half}] [expr {$last + 0.165}] [expr {$centre + $half}]
    return [list [expr {$first - 0.165}] [expr {$last + 0.165}]]
}

# Gate frame of the tail source, its left side at the first strip less 0.6
proc tailframe {x y nf wf} {
    set first [tailstrip $x $nf 0]
    set last [tailstrip $x $nf $nf]
    set top [expr {$y + $wf / 2.0 + 0.16}]
    set bottom [expr {$y - $wf / 2.0 - 0.16}]
    set left [expr {$first - 0.6}]
    set right [expr {$last - 0.295 + 0.145}]
    rect metal1 $left $top $right [expr {$top + 0.23}]
    rect metal1 $left [expr {$bottom - 0.23}] $right $bottom
    rect metal1 $left [expr {$bottom - 0.23}] [expr {$left + 0.23}] [expr {$top + 0.23}]
    return $left
}

# Dummy of one finger with drain, gate and source tied to its own ring on metal1
proc dummy {name device x y wf} {
    place $name $device $x $y w $wf l 0.15 nf 1
    rect metal1 [expr {$x - 0.935}] [expr {$y - $wf / 2.0 - 0.39}] [expr {$x + 0.935}] [expr {$y + $wf / 2.0 + 0.39}]
    mcon [expr {$x - 0.79}] $y
    mcon [expr {$x + 0.79}] $y
}

# One-finger device of the bias section, each terminal dropped to its bus:
# drain at x - 1.6, gate at x, source at x + 1.6 and an n-well ring at x + 2.4
proc single {name device x w l drain gate source} {
    set y [expr {6.5 + $w / 2.0}]
    place $name $device $x $y w $w l $l nf 1
    set strip [expr {$l / 2.0 + 0.145}]
    set high [expr {$y + $w / 2.0 - 0.2}]
    set low [expr {$y - $w / 2.0 + 0.2}]
    if {[string match *pfet* $device]} {
        set pad 0.205
    } else {
        set pad 0.16
    }

    # drain and source strips under full-width via1 columns, out on metal2 stubs
    foreach s [list [expr {$x - $strip}] [expr {$x + $strip}]] {
        rect metal1 [expr {$s - 0.13}] [expr {$y - $w / 2.0}] [expr {$s + 0.13}] [expr {$y + $w / 2.0}]
        rect metal2 [expr {$s - 0.14}] [expr {$y - $w / 2.0}] [expr {$s + 0.14}] [expr {$y + $w / 2.0}]
        rect via1 [expr {$s - 0.13}] [expr {$y - $w / 2.0 + 0.03}] [expr {$s + 0.13}] [expr {$y + $w / 2.0 - 0.03}]
    }
    rect metal2 [expr {$x - 1.785}] [expr {$high - 0.13}] [expr {$x - $strip + 0.16}] [expr {$high + 0.13}]
    via2 [expr {$x - 1.6}] $high
    drop $drain [expr {$x - 1.6}] $high
    rect metal2 [expr {$x + $strip - 0.16}] [expr {$low - 0.13}] [expr {$x + 1.785}] [expr {$low + 0.13}]
    via2 [expr {$x + 1.6}] $low
    drop $source [expr {$x + 1.6}] $low

    # gate from its lower pad, the upper pad widened to the metal1 minimum area
    set cap [expr {$y + $w / 2.0 + $pad}]
    rect metal1 [expr {$x - 0.145}] $cap [expr {$x + 0.145}] [expr {$cap + 0.4}]
    set gy [expr {$y - $w / 2.0 - $pad - 0.55}]
    rect metal1 [expr {$x - 0.145}] [expr {$gy - 0.16}] [expr {$x + 0.145}] [expr {$y - $w / 2.0 - $pad}]
    via12 $x $gy
    drop $gate $x $gy

    # n-well ring to vdd from its upper side
    if {[string match *pfet* $device]} {
        set ry [expr {$y + $w / 2.0 + 0.83}]
        mcon [expr {$x + 0.5}] $ry
        via1 [expr {$x + 0.5}] $ry
        rect metal2 [expr {$x + 0.34}] [expr {$ry - 0.13}] [expr {$x + 2.585}] [expr {$ry + 0.13}]
        via2 [expr {$x + 2.4}] $ry
        drop vdd [expr {$x + 2.4}] $ry
    }
}

# Poly resistor of the bias section, 0.35 um wide, bottom end dropped at
# x - 1.2 and top end at x + 1.2
proc resistor {name x l bottom top} {
    set y [expr {4.0 + $l / 2.0 + 3.2}]
    place $name sky130_fd_pr__res_high_po_0p35 $x $y l $l
    set low [expr {$y - $l / 2.0 - 1.0}]
    set high [expr {$y + $l / 2.0 + 1.0}]
    via1 $x $low
    rect metal2 [expr {$x - 1.385}] [expr {$low - 0.13}] [expr {$x + 0.16}] [expr {$low + 0.13}]
    via2 [expr {$x - 1.2}] $low
    drop $bottom [expr {$x - 1.2}] $low
    via1 $x $high
    rect metal2 [expr {$x - 0.16}] [expr {$high - 0.13}] [expr {$x + 1.385}] [expr {$high + 0.13}]
    via2 [expr {$x + 1.2}] $high
    drop $top [expr {$x + 1.2}] $high
}

# Decoupling column with both plates dropped to their buses: the top plate
# through a metal4 tab under the column at x - 8, the bottom plate at x + 5
proc decoupling {prefix x w count top bottom} {
    set y0 18
    mimcolumn $prefix $x $y0 $w $w $count
    set edge [expr {$y0 - $w / 2.0 - 0.2}]
    set tab [expr {$edge - 1.6}]
    rect metal4 [expr {$x - 9}] [expr {$tab - 0.3}] [expr {$x - 7}] [expr {$y0 - $w / 2.0 + 1.0}]
    via3 [expr {$x - 8}] $tab
    drop $top [expr {$x - 8}] $tab
    drop $bottom [expr {$x + 5}] [expr {$edge + 0.5}]
}

# Input capacitor XCin at the west edge, in on its top plates
mimcolumn XCin 20 18 $cin_w $cin_w 3
rect metal4 1.0 17.0 5.5 19.0

# Termination beside XCin, ga on the lower heads and vb on the upper ones.
# The input current loop (XCin, termination, XCvb, vss) stays within these
# 60 um, and the pair's gates are fed through lines that carry gate current only.
foreach {name x} {XRTa 40.5 XRTb 45.5} {
    place $name sky130_fd_pr__res_high_po_2p85 $x 12 l $rterm_l
    via1area [expr {$x - 1.2}] 8.1 [expr {$x + 1.2}] 9.9
    via2area [expr {$x - 1.2}] 8.1 [expr {$x + 1.2}] 9.9
    via1area [expr {$x - 1.2}] 14.1 [expr {$x + 1.2}] 15.9
    via2area [expr {$x - 1.2}] 14.1 [expr {$x + 1.2}] 15.9
    via3area [expr {$x - 1.2}] 14.1 [expr {$x + 1.2}] 15.9
}
rect metal3 34.9 8.1 47.4 9.9
rect metal4 38.3 13.6 50.5 16.4

# vb decoupling next to the termination, its bottom plates down to the vss rail
mimcolumn XCvb 64 18 $cvb_w $cvb_w 2
rect metal3 50.0 -6.0 78.0 4.0
via3area 50.0 -6.0 78.0 -2.6

# Gate lines to the pair under XCvb and XCon: ga at y -0.7 kept apart from vb,
# because ga's capacitance adds to the input, and vb at y 1 clear of outn's plate
rect metal3 45.835 -0.7 46.165 8.1
via2 46 -0.7
rect metal2 46.7 14.3 48.2 15.7
rect metal2 47.9 0.7 48.2 15.7
rect metal2 45.815 -1.0 112.185 -0.4
rect metal2 47.9 0.7 110.3 1.3
via2 109.4 1.0
drop vb 109.4 1.0

# ga crosses the vb bus on a metal3 jumper
via2 112 -0.7
rect metal3 111.835 -0.7 112.165 23.0
via2 112 23.0
rect metal2 109.85 0.7 110.15 17.5

# Output capacitors either side of the stack, top plates facing it
mimcolumn XCon 94 16 $cout_w $cout_w 3 h
mimcolumn XCop 186 16 $cout_w $cout_w 3

# Tail source, vss on the lower strap and tail on the upper one
place XMt sky130_fd_pr__nfet_01v8 $X $tail_y w $tail_w l 0.3 nf $tail_nf
tailfingers $X $tail_y $tail_nf $tail_w
lassign [tailstrap $X $tail_y $tail_nf 0 -2.75 4] tail_left tail_right
tailstrap $X $tail_y $tail_nf 1 2.75 4
set left [tailframe $X $tail_y $tail_nf $tail_w]

# vss straight down from the lower strap to both rails
rect metal3 $tail_left -6.0 $tail_right [expr {$tail_y - 0.75}]
via2area $tail_left -3.3 $tail_right -2.0
via3area $tail_left -6.0 $tail_right -2.4

# ring of the tail source to the vss strap
set ring [expr {$tail_y - $tail_w / 2.0 - 0.785}]
foreach x {130 135 140 145 150} {
    mcon $x $ring
    via1 $x $ring
    via2 $x $ring
}

# tail gate from the frame's left side, dropped clear of the vss strap
set x [expr {$left + 0.115}]
via1 $x $tail_y
rect metal2 124.315 [expr {$tail_y - 0.13}] [expr {$x + 0.16}] [expr {$tail_y + 0.13}]
via2 124.5 $tail_y
drop ib 124.5 $tail_y

# NMOS pair, common-centroid A B B A with dummies, tail below and drains above
dummy XMdn0 sky130_fd_pr__nfet_01v8 [expr {$X - 14.5}] $pair_y $pair_w
dummy XMdn1 sky130_fd_pr__nfet_01v8 [expr {$X + 14.5}] $pair_y $pair_w
foreach name {XMa1 XMb1 XMb2 XMa2} dx $columns {
    set x [expr {$X + $dx}]
    place $name sky130_fd_pr__nfet_01v8 $x $pair_y w $pair_w l 0.15 nf $pair_nf
    fingers $x $pair_y $pair_nf $pair_w
    strap3 $x $pair_y $pair_nf $pair_w 0 -2.25 3.3
    lassign [strap3 $x $pair_y $pair_nf $pair_w 1 2.25 3.3] low high
    via3area $low [expr {$pair_y + 0.6}] $high [expr {$pair_y + 3.9}]
    gateframe $x $pair_y $pair_nf $pair_w
}

# The pair's sources join on one strap, fed from the tail source by three bars
# between the pair's gate taps, so that little metal3 lies over the gate buses
rect metal3 [expr {$X - 11.865}] [expr {$pair_y - 3.9}] [expr {$X + 11.385}] [expr {$pair_y - 0.6}]
foreach dx {-7 0 7} {
    set x [expr {$X + $dx}]
    rect metal3 [expr {$x - 1.25}] [expr {$tail_y + 4.0}] [expr {$x + 1.25}] [expr {$pair_y - 3.5}]
}

# pair gates: ga on metal2 at 23 and vb at 17.5, from the frames' lower sides
set frame [expr {$pair_y - $pair_w / 2.0 - 0.16}]
foreach dx $columns y {23.0 17.5 17.5 23.0} {
    set x [expr {$X + $dx}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $frame
    via1 $x $y
}
rect metal2 111.8 22.75 [expr {$X + 10.75}] 23.25
rect metal2 109.85 17.25 [expr {$X + 3.75}] 17.75

# Load resistors A B B A A B between dummies, vcm on top, dn and dp below
set dn_y [expr {$rload_y - 2.9}]
set dp_y [expr {$rload_y - 1.6}]
set vcm_y [expr {$rload_y + 2.25}]
set i 0
foreach name {XRdum0 XRcma1 XRcmb1 XRcmb2 XRcma2 XRcma3 XRcmb3 XRdum1} {
    set x [expr {$X + ($i - 3.5) * 4.5}]
    place $name sky130_fd_pr__res_high_po_2p85 $x $rload_y l $rload_l
    if {[string match XRdum* $name]} {
        set top [expr {$rload_l / 2.0 + 2.05}]
        rect metal1 [expr {$x - 0.3}] [expr {$rload_y - $top - 0.75}] [expr {$x + 0.3}] [expr {$rload_y + $top + 0.75}]
        mcon $x [expr {$rload_y + $rload_l / 2.0 + 2.645}]
        mcon $x [expr {$rload_y - $rload_l / 2.0 - 2.645}]
    } else {
        if {[string match XRcma* $name]} {
            set y $dn_y
        } else {
            set y $dp_y
        }
        foreach dx {-0.8 0 0.8} {
            via1 [expr {$x + $dx}] $vcm_y
            via1 [expr {$x + $dx}] $y
        }
    }
    incr i
}
rect metal2 [expr {$X - 12.4}] [expr {$vcm_y - 0.13}] 162.165 [expr {$vcm_y + 0.13}]
rect metal2 [expr {$X - 12.21}] [expr {$dn_y - 0.13}] [expr {$X + 10.69}] [expr {$dn_y + 0.13}]
rect metal2 [expr {$X - 7.71}] [expr {$dp_y - 0.13}] [expr {$X + 12.21}] [expr {$dp_y + 0.13}]
via2 162 $vcm_y
drop vcm 162 $vcm_y

# PMOS pair, A B B A with dummies in one n-well with the top source, sp above and drains below
rect nwell [expr {$X - 17.5}] [expr {$load_y - 6.5}] [expr {$X + 17.5}] [expr {$top_y + 7.0}]
dummy XMdp0 sky130_fd_pr__pfet_01v8 [expr {$X - 15}] $load_y $load_w
dummy XMdp1 sky130_fd_pr__pfet_01v8 [expr {$X + 15}] $load_y $load_w
foreach name {XMla1 XMlb1 XMlb2 XMla2} dx $columns {
    set x [expr {$X + $dx}]
    place $name sky130_fd_pr__pfet_01v8 $x $load_y w $load_w l 0.15 nf $load_nf
    fingers $x $load_y $load_nf $load_w
    lassign [strap3 $x $load_y $load_nf $load_w 0 2.75 4] low high
    if {$name eq "XMla1"} {
        set sp_left $low
    }
    set sp_right $high
    lassign [strap3 $x $load_y $load_nf $load_w 1 -2.75 4] low high
    via3area $low [expr {$load_y - 4.75}] $high [expr {$load_y - 0.75}]
    gateframe $x $load_y $load_nf $load_w
}

# Drain columns on metal4, each joining an NMOS and a PMOS of one side with its load bus
foreach dx $columns y [list $dn_y $dp_y $dp_y $dn_y] {
    set x [expr {$X + $dx}]
    rect metal4 [expr {$x - 1.5}] [expr {$pair_y + 3.5}] [expr {$x + 1.5}] [expr {$load_y - 4.5}]
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# dn and dp to the output capacitors on metal5, across the other side's columns
foreach dx {-10.5 10.5} {
    set x [expr {$X + $dx}]
    via4area [expr {$x - 1.5}] 38.0 [expr {$x + 1.5}] 42.0
}
via4area 102.0 38.0 106.0 42.0
rect metal5 102.0 38.0 [expr {$X + 12.0}] 42.0
foreach dx {-3.5 3.5} {
    set x [expr {$X + $dx}]
    via4area [expr {$x - 1.5}] 56.0 [expr {$x + 1.5}] 60.0
}
via4area 173.0 56.0 177.0 60.0
rect metal5 [expr {$X - 5.0}] 56.0 177.0 60.0

# PMOS gates: gpa on metal2 at 77 and gpb at 78.5, from the frames' upper sides
set frame [expr {$load_y + $load_w / 2.0 + 0.16}]
foreach dx $columns y {77.0 78.5 78.5 77.0} {
    set x [expr {$X + $dx}]
    rect metal1 [expr {$x - 0.13}] $frame [expr {$x + 0.13}] [expr {$y + 0.16}]
    via1 $x $y
}
rect metal2 119.8 76.87 [expr {$X + 10.66}] 77.13
rect metal2 [expr {$X - 3.66}] 78.37 160.2 78.63
via2 120 77.0
via2 160 78.5
drop gpb 160 78.5

# XCpa over the stack, so that gpa stays short, with in brought over from XCin on metal4
mimcolumn XCpa 114 117 $cpa_w $cpa_w 2
rect metal3 119.835 69.0 120.165 [expr {117 - $cpa_w / 2.0}]
rect metal4 20.0 93.0 21.0 111.0
rect metal4 20.0 110.0 100.0 111.0

# gpa feed beside the PMOS pair, its lower end dropped to gc
place XRga sky130_fd_pr__res_high_po_0p35 116 65 l 6
via1 116 69.0
rect metal2 115.84 68.87 120.185 69.13
via2 120 69.0
via1 116 61.0
rect metal2 113.815 60.87 116.16 61.13
via2 114 61.0
drop gc 114 61.0

# Top current source, sp on the lower strap and vdd on the upper one
place XMtop sky130_fd_pr__pfet_01v8 $X $top_y w $top_w l 0.15 nf $top_nf
fingers $X $top_y $top_nf $top_w
strap3 $X $top_y $top_nf $top_w 1 -2.75 4
lassign [strap3 $X $top_y $top_nf $top_w 0 2.75 4] vdd_left vdd_right
gateframe $X $top_y $top_nf $top_w

# The loads' sources and the top source's drains are one metal3 plate
rect metal3 $sp_left [expr {$load_y + 0.75}] $sp_right [expr {$top_y - 0.75}]

# n-well ring to the vdd strap, and the strap up to metal5
set ring [expr {$top_y + $top_w / 2.0 + 0.83}]
foreach x {130 134 138 142 146 150} {
    mcon $x $ring
    via1 $x $ring
    via2 $x $ring
}
set vdd_top [expr {$ring + 0.37}]
rect metal3 $vdd_left [expr {$top_y + 0.75}] $vdd_right $vdd_top
via3area $vdd_left [expr {$top_y + 0.75}] $vdd_right $vdd_top
via4area $vdd_left [expr {$top_y + 0.75}] $vdd_right $vdd_top

# top source gate from the frame's left side
set left [expr {$X - $top_nf * 0.48 / 2.0 - 0.6 + 0.115}]
via1 $left $top_y
rect metal2 120.815 [expr {$top_y - 0.13}] [expr {$left + 0.13}] [expr {$top_y + 0.13}]
via2 121 $top_y
drop gt 121 $top_y

# Tail mirror's diode beside the ib pin. The bus from here to the tail's gate
# then carries no DC, so that both gates see the same ib.
single XMtd sky130_fd_pr__nfet_01v8 117.5 8.66 0.3 ib ib vss

# Bias section beside the output capacitor
set x 213.5
foreach {name device w l drain gate source} {
    XMc sky130_fd_pr__nfet_01v8 5.72 0.3 pb ib vss
    XMofft sky130_fd_pr__nfet_01v8 1 0.15 ib pd vss
    XMra sky130_fd_pr__nfet_01v8 2.28 0.15 vb vb xr
    XMoffb sky130_fd_pr__nfet_01v8 2 0.15 vb pd vss
    XMpdn sky130_fd_pr__nfet_01v8 1 0.15 pdb pd vss
    XMsh sky130_fd_pr__nfet_01v8 1 0.15 sh pdb vss
    XMpb sky130_fd_pr__pfet_01v8 7.1 0.15 pb pb vdd
    XMpc sky130_fd_pr__pfet_01v8 7.1 0.15 vb pb vdd
    XMoffp sky130_fd_pr__pfet_01v8 1 0.15 pb pdb vdd
    XMoffl sky130_fd_pr__pfet_01v8 2 0.15 vcm pdb vdd
    XMpdp sky130_fd_pr__pfet_01v8 2 0.15 pdb pd vdd
} {
    single $name $device $x $w $l $drain $gate $source
    set x [expr {$x + 5.5}]
}

# divider, gate feeds and the replica's resistor, all 0.35 um wide
foreach {name l bottom top} {
    XRb 9 xr vss
    XRsh0 4 vcm gt
    XRsh1 54.8 gt gc
    XRsh2 57.2 gc sh
    XRgb 6 gpb gc
    XRup2 41 up gt
    XRup1 41 up vdd
} {
    resistor $name $x $l $bottom $top
    set x [expr {$x + 3.5}]
}

# Decoupling: XCpb to vdd, XCcm to vss
decoupling XCpb 314 $cpb_w 2 gpb vdd
decoupling XCcma 350 $ccm_w 2 vcm vss
decoupling XCcmb 386 $ccm_w 2 vcm vss

# vdd on metal5: north from the top source to its pin, and east over the block
rect metal5 132.0 [expr {$top_y + 0.75}] $vdd_right $north
rect metal5 132.0 95.5 $east 99.5

# vdd down to the channel bus at the east end
set x [expr {$east - 2.0}]
via4area $x 95.5 $east 99.5
via3area $x 95.5 $east 99.5
rect metal3 $x -17.2 $east 99.5
via2area $x -17.2 $east -16.2

# vss rail on metal4 over the channel, stitched to the metal2 rail beside the bias section
rect metal4 0 -16.4 [expr {$east - 5.0}] -2.4
via2area 202.3 -3.3 203.7 -2.0
via3area 202.3 -3.3 203.7 -2.4

# Supply rails of the channel
lassign $span(vss) low high
rect metal2 [expr {$low - 0.3}] -3.3 [expr {$high + 0.3}] -2.0
lassign $span(vdd) low high
rect metal2 [expr {$low - 0.3}] -17.2 $east -16.2

# Channel buses
foreach net [array names bus] {
    lassign $span($net) low high
    rect metal2 [expr {$low - 0.3}] [expr {$bus($net) - 0.15}] [expr {$high + 0.3}] [expr {$bus($net) + 0.15}]
}

# Ports. The extraction puts a net's port node at its last pin, so the supplies'
# pins where their current enters are labelled last.
pin in metal4 1.0 17.5 4.5 18.5
pin outn metal3 90 [expr {16 - $cout_w / 2.0}] 98 [expr {16 - $cout_w / 2.0 + 0.6}]
pin outp metal3 182 [expr {16 - $cout_w / 2.0}] 190 [expr {16 - $cout_w / 2.0 + 0.6}]
lassign $span(ib) low high
pin ib metal2 $low [expr {$bus(ib) - 0.15}] [expr {$low + 1}] [expr {$bus(ib) + 0.15}]
lassign $span(pd) low high
pin pd metal2 $low [expr {$bus(pd) - 0.15}] [expr {$low + 1}] [expr {$bus(pd) + 0.15}]
pin vdd metal5 [expr {$east - 2.0}] 95.5 $east 99.5
pin vdd metal5 132.0 [expr {$north - 2.0}] $vdd_right $north
pin vss metal4 0 -16.4 4.0 -2.4
pin vss metal4 $tail_left -16.4 $tail_right -14.4

# Probed nets
foreach {net layer x1 y1 x2 y2} [list \
    dn metal5 120 38 121 42 \
    dp metal5 160 56 161 60 \
    vcm metal2 158 [expr {$vcm_y - 0.13}] 159 [expr {$vcm_y + 0.13}] \
    ga metal2 70 -1.0 71 -0.4 \
    vb metal2 70 0.7 71 1.3 \
    gpa metal3 119.835 90 120.165 91 \
    gpb metal2 156 78.37 157 78.63 \
    tail metal3 139.5 18 140.5 19 \
    sp metal3 139.5 79 140.5 80 \
] {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net FreeSans 0.2 0 0 0 c $layer
}

check s2d
gds write build/layout/s2d.gds
lef write build/layout/s2d.lef -hide
quit -noprompt
