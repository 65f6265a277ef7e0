# Input step attenuator layout

source [file join [file dirname [info script]] common.tcl]
load att_in -force

# Inverter pair, n device at y and p device 5 um above, input from the right on metal1
proc inverter {name x y} {
    place ${name}n sky130_fd_pr__nfet_01v8 $x $y w 1 l 0.15 nf 1
    place ${name}p sky130_fd_pr__pfet_01v8 $x [expr {$y + 5}] w 2 l 0.15 nf 1

    # output on metal2 from both drains
    via1 [expr {$x - 0.22}] [expr {$y + 0.2}]
    via1 [expr {$x - 0.22}] [expr {$y + 4.8}]
    rect metal2 [expr {$x - 0.38}] [expr {$y + 0.07}] [expr {$x - 0.06}] [expr {$y + 4.93}]

    # sources and well ties, down to vss and up to vdd on metal2
    via1 [expr {$x + 0.22}] [expr {$y - 0.2}]
    mcon [expr {$x + 0.79}] $y
    rect metal1 [expr {$x + 0.66}] [expr {$y - 0.51}] [expr {$x + 0.92}] $y
    via1 [expr {$x + 0.79}] [expr {$y - 0.35}]
    rect metal2 [expr {$x + 0.06}] [expr {$y - 0.48}] [expr {$x + 0.95}] [expr {$y - 0.22}]
    rect metal2 [expr {$x + 0.06}] -28.3 [expr {$x + 0.38}] [expr {$y - 0.07}]
    via1 [expr {$x + 0.22}] [expr {$y + 5.2}]
    mcon $x [expr {$y + 6.83}]
    via1 [expr {$x + 0.22}] [expr {$y + 6.83}]
    rect metal1 [expr {$x - 0.145}] [expr {$y + 6.715}] [expr {$x + 0.35}] [expr {$y + 6.945}]
    rect metal2 [expr {$x + 0.06}] [expr {$y + 5.07}] [expr {$x + 0.38}] 40.3

    # gates joined between the devices
    rect metal1 [expr {$x - 0.145}] [expr {$y + 6.16}] [expr {$x + 0.145}] [expr {$y + 6.46}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.96}] [expr {$x + 0.145}] [expr {$y - 0.66}]
    rect metal1 [expr {$x - 0.145}] [expr {$y + 0.66}] [expr {$x + 0.145}] [expr {$y + 3.84}]
    rect metal1 $x [expr {$y + 2.085}] [expr {$x + 2.0}] [expr {$y + 2.315}]
}

# Resistor unit of the pi row, 5.73 um wide, i from the left
# Each head is covered by via1 and via2 arrays, so that the head meets the metal3 plates
# above it through its whole contact area.
proc unit {name i l} {
    set x [expr {$i * 7.5}]
    place $name sky130_fd_pr__res_high_po_5p73 $x 0 l $l
    if {[string match XRdum* $name]} {
        set top [expr {$l / 2.0 + 2.05}]
        rect metal1 [expr {$x - 0.3}] [expr {-$top - 0.75}] [expr {$x + 0.3}] [expr {$top + 0.75}]
        mcon $x [expr {$l / 2.0 + 2.645}]
        mcon $x [expr {-$l / 2.0 - 2.645}]
        return
    }
    set near [expr {$l / 2.0 + 0.015}]
    set far [expr {$l / 2.0 + 1.98}]
    foreach {y1 y2} [list $near $far [expr {-$far}] [expr {-$near}]] {
        via1area [expr {$x - 2.8}] $y1 [expr {$x + 2.8}] $y2
        via2area [expr {$x - 2.8}] $y1 [expr {$x + 2.8}] $y2
    }
}

# Pi section resistors in one row, one orientation, dummies at both ends
unit XRdum0 0 2.97
unit XRsh1a 1 2.97
unit XRsh1b 2 2.97
unit XRsera 3 3.68
unit XRserb 4 3.68
unit XRsh2a 5 3.04
unit XRsh2b 6 3.04
unit XRdum1 7 3.04

# Through switch above the row, in on its even strips (lower strap) and out on its odd strips
place_switch XMthru 18.75 11 9 8.45 1

# Section switches below the row, tops aligned, section nodes on the even strips (upper strap)
set switches {XMsh1 11.25 5 9.2 XMser 26.25 3 8 XMsh2 41.25 5 11.2}
foreach {name x nf wf} $switches {
    set y [expr {-6.0 - $wf / 2.0 - 0.995}]
    set level($name) $y
    set half($name) [expr {$wf / 2.0}]
    lassign [place_switch $name $x $y $nf $wf 0] node($name) source($name)
}

# Plates of metal3 and metal4 joined by via3 arrays carry the RF paths. Plates of different
# nets stand 0.4 um apart, the spacing of wide metal3 and metal4.

# in: over the sh1 heads, up to the through switch, and the pin beside its strap
via3area -3.75 1.5 19.25 10.8

# out: over the series and sh2 heads, and up beside the through switch to its strap
via3area 19.655 1.5 47.845 6.4
via3area 21.0 1.5 26.0 15.175

# series switch in: down between the sh1 and series units, then under the series node
set low [expr {$level(XMser) - $half(XMser) + 0.05}]
via3area 18.25 $low 19.25 1.5
via3area 18.25 $low [lindex $source(XMser) 1] [expr {$level(XMser) - 0.2}]

# section nodes from the bottom heads down to their switches
foreach {name x1 x2} {XMsh1 4.655 17.845 XMser 19.655 32.845 XMsh2 34.655 47.845} {
    via3area $x1 [expr {$level($name) + 0.2}] $x2 -1.5
}

# vss bar along the bottom, with teeth up to the shunt sources and the series switch ring
via2area -27 -28.3 56 -25.3
via3area -27 -28.3 56 -25.3
via3area 8.5 -25.3 14.0 [expr {$level(XMsh1) - 0.2}]
via3area 24.5 -25.3 28.5 [expr {$low - 0.4}]
via3area 38.5 -25.3 44.0 [expr {$level(XMsh2) - 0.2}]
foreach {name x nf wf} $switches {
    bodytie $x $level($name) $nf $wf -1
}

# Through switch ring to vss over the top and down the left edge on metal4
bodytie 18.75 11 9 8.45 1
rect metal2 16.4 16.0 21.4 17.6
via2area 16.4 16.5 21.4 17.6
via3area 16.4 16.5 21.4 17.6
rect metal4 -27 16.5 21.4 18.5
rect metal4 -27 -28.3 -25 18.5

# gate fed from stepb through its resistor
place XRgate sky130_fd_pr__res_high_po_0p35 12.5 20.0 l 20.78
rect metal1 12.375 8.9 16.22 9.13
via1 12.5 31.39
rect metal2 12.34 26.77 12.66 31.52

# Pad-side shunt capacitor, flipped so its top plate faces the in plate
mirror XCsh1 sky130_fd_pr__cap_mim_m3_1 -12 0 w 11.7 l 11.7
rect metal4 -5.9 1.5 -3.2 3.5
rect metal3 -5.5 -3.5 4.655 -1.5

# Bleed resistor from in to vss
place XRbleed sky130_fd_pr__res_high_po_0p35 -5 -8.56 l 20.5
via1 -5 2.69
rect metal2 -5.16 2.55 -3.3 2.83
via2 -3.5 2.69
via1 -5 -19.81
rect metal2 -5.16 -25.3 -4.84 -19.68

# Gate drivers
inverter XMdrv1 -16 24
inverter XMdrv2 -22 24

# stepb to the second driver and to the through switch gate resistor
rect metal2 -16.38 26.07 -20.5 26.33
via1 -20.5 26.2
rect metal2 -16.38 26.77 12.66 27.03

# stepon down the left on metal3, then along under the section switches on metal2
via2 -22.22 24.45
rect metal2 -22.38 24.07 -22.06 24.6
rect metal3 -22.385 -20.665 -22.055 24.615
rect metal3 -22.385 -20.665 2.0 -20.335
via2 1.8 -20.5
rect metal2 1.6 -20.63 39.7 -20.37
foreach {name x nf wf} $switches {
    set y $level($name)
    set frame [expr {[strip $x $nf 0] - 0.485}]
    set frame_bottom [expr {$y - $wf / 2.0 - 0.39}]
    rect metal1 [expr {$frame - 0.115}] -20.5 [expr {$frame + 0.115}] $frame_bottom
    via1 $frame -20.5
}

# driver vdd rail
rect metal2 -24 39.7 -14 40.3

# Ports
# in and out sit beside the through switch's straps and vss between the shunt teeth, because
# the extraction puts each port's node where its label is.
pin in metal4 14.8 7.0 16.1 10.5
pin out metal4 21.4 11.5 22.9 15.0
pin step metal1 -14.5 26.085 -14.0 26.315
pin vss metal4 22.0 -28.3 30.0 -25.3
pin vdd metal2 -24 39.7 -23 40.3

check att_in
gds write build/layout/att_in.gds
lef write build/layout/att_in.lef -hide
quit -noprompt
