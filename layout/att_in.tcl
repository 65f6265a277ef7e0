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
    foreach side {2.69 -2.69} {
        foreach dx {-1.5 0 1.5} {
            via1 [expr {$x + $dx}] $side
        }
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

# buses: in and out above, sh1, ser and sh2 below
rect metal2 -5.2 2.49 19.2 2.89
rect metal2 20.4 2.49 47.6 2.89
rect metal2 4.9 -2.89 17.6 -2.49
rect metal2 20.4 -2.89 32.6 -2.49
rect metal2 35.4 -2.89 47.6 -2.49

# Section switches below the row
place XMsh1 sky130_fd_pr__nfet_01v8 11.25 -16 w 11 l 0.15 nf 4
straps 11.25 -16 4 11 2.5 -2.5
place XMser sky130_fd_pr__nfet_01v8 26.25 -16 w 12 l 0.15 nf 2
straps 26.25 -16 2 12 2.5 -2.5
place XMsh2 sky130_fd_pr__nfet_01v8 41.25 -16 w 14 l 0.15 nf 4
straps 41.25 -16 4 14 2.5 -2.5

# section nodes up to their buses
foreach x {11.25 26.25 41.25} {
    via2 $x -13.5
    via2 $x -2.69
    rect metal3 [expr {$x - 0.165}] -13.665 [expr {$x + 0.165}] -2.525
}

# series switch to the in bus
rect metal2 18.6 -18.63 25.93 -18.37
via2 18.8 -18.5
via2 18.8 2.69
rect metal3 18.635 -18.665 18.965 2.855

# shunt switch sources and every switch's guard ring to vss
foreach x {11.25 41.25} {
    rect metal2 [expr {$x - 0.13}] -28.3 [expr {$x + 0.13}] -18.37
}
foreach {x wf} {11.25 11 26.25 12 41.25 14} {
    set ring [expr {-16 - $wf / 2.0 - 0.785}]
    mcon $x $ring
    via1 [expr {$x + 0.5}] $ring
    rect metal1 [expr {$x - 0.145}] [expr {$ring - 0.115}] [expr {$x + 0.63}] [expr {$ring + 0.115}]
    rect metal2 [expr {$x + 0.34}] -28.3 [expr {$x + 0.66}] [expr {$ring + 0.13}]
}

# Through switch above the row
place XMthru sky130_fd_pr__nfet_01v8 18.75 14 w 9.5 l 0.15 nf 8
straps 18.75 14 8 9.5 -2.5 2.5
rect metal2 15.8 11.37 20.83 11.63
via2 16.0 11.5
via2 16.0 2.69
rect metal3 15.835 2.525 16.165 11.665
rect metal2 16.67 16.37 21.7 16.63
via2 21.5 16.5
via2 21.5 2.69
rect metal3 21.335 2.525 21.665 16.665

# gate fed from stepb through its resistor
place XRgate sky130_fd_pr__res_high_po_0p35 12.5 20.0 l 20.78
rect metal1 12.375 8.9 16.46 9.13
via1 12.5 31.39
rect metal2 12.34 26.77 12.66 31.52

# Pad-side shunt capacitor, flipped so its top plate faces the in bus
mirror XCsh1 sky130_fd_pr__cap_mim_m3_1 -12 0 w 11.7 l 11.7
rect metal4 -6.0 2.2 -3.2 3.2
via3 -3.5 2.69
via2 -3.5 2.69
rect metal3 -3.75 2.4 -3.25 3.0
rect metal3 -5.5 -2.9 5.7 -2.48
via2 5.5 -2.69

# Bleed resistor from in to vss
place XRbleed sky130_fd_pr__res_high_po_0p35 -5 -8.56 l 20.5
via1 -5 2.69
via1 -5 -19.81
rect metal2 -5.16 -28.3 -4.84 -19.68

# Gate drivers
inverter XMdrv1 -16 24
inverter XMdrv2 -22 24

# stepb to the second driver and to the through switch gate resistor
rect metal2 -16.38 26.07 -20.5 26.33
via1 -20.5 26.2
rect metal2 -16.38 26.77 12.66 27.03

# stepon to the section switch gates on metal3
via2 -22.22 24.45
rect metal2 -22.38 24.07 -22.06 24.6
rect metal3 -22.385 -26.165 -22.055 24.615
rect metal3 -22.385 -26.165 40.0 -25.835
foreach {x nf wf} {11.25 4 11 26.25 2 12 41.25 4 14} {
    set frame [expr {[strip $x $nf 0] - 0.485}]
    set low [expr {-16 - $wf / 2.0 - 0.39}]
    rect metal1 [expr {$frame - 0.115}] [expr {$low - 0.5}] [expr {$frame + 0.115}] $low
    via1 $frame [expr {$low - 0.35}]
    rect metal2 [expr {$frame - 0.13}] -26.1 [expr {$frame + 0.13}] [expr {$low - 0.35}]
    via2 $frame -26.0
}

# Supply rails
rect metal2 -24 -28.3 56 -27.7
rect metal2 -24 39.7 56 40.3

# Ports
pin in metal2 4.0 2.49 5.0 2.89
pin out metal2 46.6 2.49 47.6 2.89
pin step metal1 -14.5 26.085 -14.0 26.315
pin vss metal2 -24 -28.3 -23 -27.7
pin vdd metal2 -24 39.7 -23 40.3

check att_in
gds write build/layout/att_in.gds
lef write build/layout/att_in.lef -hide
quit -noprompt
