# Single-ended to differential converter layout

source [file join [file dirname [info script]] common.tcl]
load s2d -force

# Device sizes, widths per finger as the kit's generator takes them
set pair_w 10
set pair_nf 4
set load_w 10
set load_nf 10
set top_w 10
set top_nf 48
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

# Centre of the stack and the heights of its rows
set X 140
set tail_y 10
set pair_y 30
set rload_y 50
set load_y 70
set top_y 88

# Buses of the channel under the block, on metal2
set rail(vss) -3.0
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

# Strap a placed MOS device like straps, for any strip pitch (0.48 at l 0.15, 0.59 at l 0.3)
proc bars {x y nf wf pitch even odd} {
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last [expr {$x + $nf * $pitch / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} {
            via1 $sx [expr {$y + $even}]
        } else {
            via1 $sx [expr {$y + $odd}]
        }
    }
    rect metal2 [expr {$first - 0.16}] [expr {$y + $even - 0.13}] [expr {$last + 0.16}] [expr {$y + $even + 0.13}]
    rect metal2 [expr {$first - 0.16}] [expr {$y + $odd - 0.13}] [expr {$last + 0.16}] [expr {$y + $odd + 0.13}]

    # gate frame
    set top [expr {$y + $wf / 2.0 + 0.16}]
    set bottom [expr {$y - $wf / 2.0 - 0.16}]
    set left [expr {$first - 0.6}]
    set right [expr {$last - $pitch / 2.0 + 0.145}]
    rect metal1 $left $top $right [expr {$top + 0.23}]
    rect metal1 $left [expr {$bottom - 0.23}] $right $bottom
    rect metal1 $left [expr {$bottom - 0.23}] [expr {$left + 0.23}] [expr {$top + 0.23}]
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

    # drain and source on metal2 stubs
    via1 [expr {$x - $strip}] $high
    rect metal2 [expr {$x - 1.785}] [expr {$high - 0.13}] [expr {$x - $strip + 0.16}] [expr {$high + 0.13}]
    via2 [expr {$x - 1.6}] $high
    drop $drain [expr {$x - 1.6}] $high
    via1 [expr {$x + $strip}] $low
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

# Input capacitor XCin, in on its top plates
mimcolumn XCin 50 18 $cin_w $cin_w 3
rect metal4 31.0 10.0 35.5 26.0

# ga from the bottom of XCin to the termination, under the output capacitor
rect metal3 49.835 -0.165 50.165 [expr {18 - $cin_w / 2.0}]
rect metal3 49.835 -0.165 110.165 0.165
rect metal3 109.835 -0.165 110.165 23.0
via2 110 23.0

# Output capacitors either side of the stack, top plates facing it
mimcolumn XCon 94 16 $cout_w $cout_w 3 h
mimcolumn XCop 186 16 $cout_w $cout_w 3

# Tail source, vss strips below and tail strips above
place XMt sky130_fd_pr__nfet_01v8 $X $tail_y w $tail_w l 0.3 nf $tail_nf
bars $X $tail_y $tail_nf $tail_w 0.59 -2.5 2.5
foreach x {133 140 147} {
    rect metal2 [expr {$x - 0.13}] $rail(vss) [expr {$x + 0.13}] [expr {$tail_y - 2.5}]
}

# ring of the tail source to vss
set ring [expr {$tail_y - $tail_w / 2.0 - 0.785}]
mcon 128 $ring
via1 128 $ring
rect metal2 127.87 $rail(vss) 128.13 $ring

# tail gate from the frame's left side
set left [expr {$X - $tail_nf * 0.59 / 2.0 - 0.6 + 0.115}]
via12 $left $tail_y
drop ib $left $tail_y

# NMOS pair, common-centroid A B B A with dummies, tail strips below and drains above
dummy XMdn0 sky130_fd_pr__nfet_01v8 [expr {$X - 10}] $pair_y $pair_w
dummy XMdn1 sky130_fd_pr__nfet_01v8 [expr {$X + 10}] $pair_y $pair_w
foreach {name dx} {XMa1 -6 XMb1 -2 XMb2 2 XMa2 6} {
    set x [expr {$X + $dx}]
    place $name sky130_fd_pr__nfet_01v8 $x $pair_y w $pair_w l 0.15 nf $pair_nf
    straps $x $pair_y $pair_nf $pair_w -2.5 2.5
}
rect metal2 [expr {$X - 7.2}] [expr {$pair_y - 2.63}] [expr {$X + 7.2}] [expr {$pair_y - 2.37}]
rect metal2 [expr {$X - 3.2}] [expr {$pair_y + 2.37}] [expr {$X + 3.2}] [expr {$pair_y + 2.63}]

# tail from the source to the pair
foreach dx {-6 -2 2 6} {
    set x [expr {$X + $dx}]
    via2 $x [expr {$tail_y + 2.5}]
    via2 $x [expr {$pair_y - 2.5}]
    rect metal3 [expr {$x - 0.165}] [expr {$tail_y + 2.5}] [expr {$x + 0.165}] [expr {$pair_y - 2.5}]
}

# pair gates: ga on metal2 at 23 and vb at 17.5, from the frames' lower sides
set frame [expr {$pair_y - $pair_w / 2.0 - 0.16}]
foreach {dx y} {-6 23.0 6 23.0 -2 17.5 2 17.5} {
    set x [expr {$X + $dx}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $frame
    via1 $x $y
}
rect metal2 109.8 22.87 [expr {$X + 6.16}] 23.13
rect metal2 111.8 17.37 [expr {$X + 2.16}] 17.63
via2 112 17.5
drop vb 112 17.5

# Termination, two units between ga and vb
foreach {name x} {XRTa 113 XRTb 117.5} {
    place $name sky130_fd_pr__res_high_po_2p85 $x 20.2 l $rterm_l
    foreach dx {-0.8 0 0.8} {
        via1 [expr {$x + $dx}] 23.0
        via1 [expr {$x + $dx}] 17.5
    }
}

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
rect metal2 109.8 [expr {$dn_y - 0.13}] [expr {$X + 10.66}] [expr {$dn_y + 0.13}]
rect metal2 [expr {$X - 7.66}] [expr {$dp_y - 0.13}] 170.2 [expr {$dp_y + 0.13}]
via2 162 $vcm_y
drop vcm 162 $vcm_y

# drains up from the NMOS pair
foreach {dx y} {-6 $dn_y 6 $dn_y -2 $dp_y 2 $dp_y} {
    set x [expr {$X + $dx}]
    set y [expr $y]
    via2 $x [expr {$pair_y + 2.5}]
    via2 $x $y
    rect metal3 [expr {$x - 0.165}] [expr {$pair_y + 2.5}] [expr {$x + 0.165}] $y
}

# drains to the output capacitors on metal4
via2 110 $dn_y
via3 110 $dn_y
rect metal3 109.75 [expr {$dn_y - 0.25}] 110.25 [expr {$dn_y + 0.25}]
rect metal4 105.0 [expr {$dn_y - 0.3}] 110.225 [expr {$dn_y + 0.3}]
via2 170 $dp_y
via3 170 $dp_y
rect metal3 169.75 [expr {$dp_y - 0.25}] 170.25 [expr {$dp_y + 0.25}]
rect metal4 169.775 [expr {$dp_y - 0.3}] 173.5 [expr {$dp_y + 0.3}]

# PMOS pair, A B B A with dummies in one n-well with the top source, sp above and drains below
rect nwell [expr {$X - 17.5}] [expr {$load_y - 6.5}] [expr {$X + 17.5}] [expr {$top_y + 7.0}]
dummy XMdp0 sky130_fd_pr__pfet_01v8 [expr {$X - 15}] $load_y $load_w
dummy XMdp1 sky130_fd_pr__pfet_01v8 [expr {$X + 15}] $load_y $load_w
foreach {name dx} {XMla1 -10.5 XMlb1 -3.5 XMlb2 3.5 XMla2 10.5} {
    set x [expr {$X + $dx}]
    place $name sky130_fd_pr__pfet_01v8 $x $load_y w $load_w l 0.15 nf $load_nf
    straps $x $load_y $load_nf $load_w 2.5 -2.5
}
rect metal2 [expr {$X - 13.2}] [expr {$load_y + 2.37}] [expr {$X + 13.2}] [expr {$load_y + 2.63}]

# drains down to the load buses
foreach {dx y} {-10.5 $dn_y 10.5 $dn_y -3.5 $dp_y 3.5 $dp_y} {
    set x [expr {$X + $dx}]
    set y [expr $y]
    via2 $x [expr {$load_y - 2.5}]
    via2 $x $y
    rect metal3 [expr {$x - 0.165}] $y [expr {$x + 0.165}] [expr {$load_y - 2.5}]
}

# PMOS gates: gpa on metal2 at 77 and gpb at 78.5, from the frames' upper sides
set frame [expr {$load_y + $load_w / 2.0 + 0.16}]
foreach {dx y} {-10.5 77.0 10.5 77.0 -3.5 78.5 3.5 78.5} {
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
mimcolumn XCpa 118 117 $cpa_w $cpa_w 2
rect metal3 119.835 69.0 120.165 [expr {117 - $cpa_w / 2.0}]
rect metal4 36.0 90.0 40.0 111.0
rect metal4 36.0 110.0 104.0 111.0

# gpa feed beside the PMOS pair, its lower end dropped to gc
place XRga sky130_fd_pr__res_high_po_0p35 116 65 l 6
via1 116 69.0
rect metal2 115.84 68.87 120.185 69.13
via2 120 69.0
via1 116 61.0
rect metal2 113.815 60.87 116.16 61.13
via2 114 61.0
drop gc 114 61.0

# Top current source, vdd strips above and sp strips below
place XMtop sky130_fd_pr__pfet_01v8 $X $top_y w $top_w l 0.15 nf $top_nf
straps $X $top_y $top_nf $top_w 2.5 -2.5
foreach dx {-9.5 -2.5 2.5 9.5} {
    set x [expr {$X + $dx}]
    via2 $x [expr {$load_y + 2.5}]
    via2 $x [expr {$top_y - 2.5}]
    rect metal3 [expr {$x - 0.165}] [expr {$load_y + 2.5}] [expr {$x + 0.165}] [expr {$top_y - 2.5}]
}

# vdd rail over the stack, fed from the source strips and the n-well ring
set vdd_y 96.0
foreach dx {-8 0 8} {
    set x [expr {$X + $dx}]
    rect metal2 [expr {$x - 0.13}] [expr {$top_y + 2.5}] [expr {$x + 0.13}] $vdd_y
}
set ring [expr {$top_y + $top_w / 2.0 + 0.83}]
mcon [expr {$X - 5}] $ring
via1 [expr {$X - 5}] $ring
rect metal2 [expr {$X - 5.13}] $ring [expr {$X - 4.87}] $vdd_y

# top source gate from the frame's left side
set left [expr {$X - $top_nf * 0.48 / 2.0 - 0.6 + 0.115}]
via1 $left $top_y
rect metal2 120.815 [expr {$top_y - 0.13}] [expr {$left + 0.13}] [expr {$top_y + 0.13}]
via2 121 $top_y
drop gt 121 $top_y

# Bias section beside the output capacitor
set x 208
foreach {name device w l drain gate source} {
    XMtd sky130_fd_pr__nfet_01v8 8.66 0.3 ib ib vss
    XMc sky130_fd_pr__nfet_01v8 5.72 0.3 pb ib vss
    XMofft sky130_fd_pr__nfet_01v8 1 0.15 ib pd vss
    XMra sky130_fd_pr__nfet_01v8 2.28 0.15 vb vb xr
    XMoffb sky130_fd_pr__nfet_01v8 2 0.15 vb pd vss
    XMpdn sky130_fd_pr__nfet_01v8 1 0.15 pdb pd vss
    XMsh sky130_fd_pr__nfet_01v8 1 0.15 sh pdb vss
    XMpb sky130_fd_pr__pfet_01v8 7 0.15 pb pb vdd
    XMpc sky130_fd_pr__pfet_01v8 7 0.15 vb pb vdd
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
    XRsh1 54 gt gc
    XRsh2 58 gc sh
    XRgb 6 gpb gc
    XRup2 50 up gt
    XRup1 50 up vdd
} {
    resistor $name $x $l $bottom $top
    set x [expr {$x + 3.5}]
}

# Decoupling: XCpb to vdd, XCcm and XCvb to vss
decoupling XCpb 314 $cpb_w 2 gpb vdd
decoupling XCcma 350 $ccm_w 2 vcm vss
decoupling XCcmb 386 $ccm_w 2 vcm vss
decoupling XCvb 421 $cvb_w 2 vb vss

# Supply rails, vdd over the stack joined to its channel bus at the right end
rect metal2 [expr {$X - 17}] [expr {$vdd_y - 0.3}] 440 [expr {$vdd_y + 0.3}]
via2 439 $vdd_y
drop vdd 439 $vdd_y
foreach net {vss vdd} {
    lassign $span($net) low high
    rect metal2 [expr {min($low - 0.3, 0)}] [expr {$rail($net) - 0.3}] [expr {$high + 0.3}] [expr {$rail($net) + 0.3}]
}

# Channel buses
foreach net [array names bus] {
    lassign $span($net) low high
    rect metal2 [expr {$low - 0.3}] [expr {$bus($net) - 0.15}] [expr {$high + 0.3}] [expr {$bus($net) + 0.15}]
}

# Ports and probed nets
pin in metal4 31.5 17.5 35.0 18.5
pin outn metal3 90 [expr {16 - $cout_w / 2.0}] 98 [expr {16 - $cout_w / 2.0 + 0.6}]
pin outp metal3 182 [expr {16 - $cout_w / 2.0}] 190 [expr {16 - $cout_w / 2.0 + 0.6}]
lassign $span(ib) low high
pin ib metal2 $low [expr {$bus(ib) - 0.15}] [expr {$low + 1}] [expr {$bus(ib) + 0.15}]
lassign $span(pd) low high
pin pd metal2 $low [expr {$bus(pd) - 0.15}] [expr {$low + 1}] [expr {$bus(pd) + 0.15}]
pin vdd metal2 [expr {$X - 17}] [expr {$vdd_y - 0.3}] [expr {$X - 16}] [expr {$vdd_y + 0.3}]
pin vss metal2 0 [expr {$rail(vss) - 0.3}] 1 [expr {$rail(vss) + 0.3}]
foreach {net layer x1 y1 x2 y2} [list \
    dn metal2 112 [expr {$dn_y - 0.13}] 113 [expr {$dn_y + 0.13}] \
    dp metal2 166 [expr {$dp_y - 0.13}] 167 [expr {$dp_y + 0.13}] \
    vcm metal2 158 [expr {$vcm_y - 0.13}] 159 [expr {$vcm_y + 0.13}] \
    ga metal3 70 -0.165 71 0.165 \
    vb metal2 124 17.37 125 17.63 \
    gpa metal3 119.835 90 120.165 91 \
    gpb metal2 156 78.37 157 78.63 \
    tail metal3 [expr {$X - 6.165}] 18 [expr {$X - 5.835}] 19 \
    sp metal3 [expr {$X - 9.665}] 80 [expr {$X - 9.335}] 81 \
] {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net FreeSans 0.2 0 0 0 c $layer
}

check s2d
gds write build/layout/s2d.gds
lef write build/layout/s2d.lef -hide
quit -noprompt
