# Rear attenuator layout

source [file join [file dirname [info script]] common.tcl]
load att_rear -force

# Section sizes, kept equal to blocks/att_rear.spice
set l3 2.60
set l6 3.09
set l9 2.56
set w3 28.96
set w6 23.44
set w9 16.06
set wload 16.90

# Inverter pair as in att_in, n device at y and p device 5 um above, rails at railn and railp
proc inverter {name x y railn railp} {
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
    rect metal2 [expr {$x + 0.06}] $railn [expr {$x + 0.38}] [expr {$y - 0.07}]
    via1 [expr {$x + 0.22}] [expr {$y + 5.2}]
    mcon $x [expr {$y + 6.83}]
    via1 [expr {$x + 0.22}] [expr {$y + 6.83}]
    rect metal1 [expr {$x - 0.145}] [expr {$y + 6.715}] [expr {$x + 0.35}] [expr {$y + 6.945}]
    rect metal2 [expr {$x + 0.06}] [expr {$y + 5.07}] [expr {$x + 0.38}] $railp

    # gates joined between the devices
    rect metal1 [expr {$x - 0.145}] [expr {$y + 6.16}] [expr {$x + 0.145}] [expr {$y + 6.46}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.96}] [expr {$x + 0.145}] [expr {$y - 0.66}]
    rect metal1 [expr {$x - 0.145}] [expr {$y + 0.66}] [expr {$x + 0.145}] [expr {$y + 3.84}]
    rect metal1 $x [expr {$y + 2.085}] [expr {$x + 2.0}] [expr {$y + 2.315}]
}

# Section resistor unit, 5.73 um wide, each head covered by a via1 array onto metal2
proc segment {name x y l} {
    place $name sky130_fd_pr__res_high_po_5p73 $x $y l $l
    set near [expr {$l / 2.0 + 0.015}]
    set far [expr {$l / 2.0 + 1.98}]
    via1area [expr {$x - 2.8}] [expr {$y + $near}] [expr {$x + 2.8}] [expr {$y + $far}]
    via1area [expr {$x - 2.8}] [expr {$y - $far}] [expr {$x + 2.8}] [expr {$y - $near}]
}

# Dummy unit with both heads tied to its guard ring and no vias
proc dummy {name x y l} {
    place $name sky130_fd_pr__res_high_po_5p73 $x $y l $l
    set top [expr {$l / 2.0 + 2.05}]
    rect metal1 [expr {$x - 0.3}] [expr {$y - $top - 0.75}] [expr {$x + 0.3}] [expr {$y + $top + 0.75}]
    mcon $x [expr {$y + $l / 2.0 + 2.645}]
    mcon $x [expr {$y - $l / 2.0 - 2.645}]
}

# Vertical metal3 from a via2 at x y1 to y2, 0.6 um wide
proc riser {x y1 y2} {
    via2 $x $y1
    rect metal3 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.165}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.165}]
}

# Input capacitor, three units, top plates a and bottom plates in
# The bottom plates face the LNA's follower output, whose low impedance bears their 50 fF to
# the substrate better than a does.
mimcolumn XCin 16 -13 29 29 3

# Section and load capacitors in one row, top edges aligned at ytop
# The bottom plates face the section nodes and x, which their switches hold when the section
# is on, so out carries only top plates.
set ytop 40.0
set gap 2.0
set x 41.0
foreach {name w} [list XCload $wload XC3a $w3 XC3b $w3 XC6 $w6 XC9 $w9] {
    set half [expr {$w / 2.0 + 0.93}]
    set cx [expr {$x + $half}]
    set cy [expr {$ytop - $w / 2.0 - 0.2}]
    place $name sky130_fd_pr__cap_mim_m3_1 $cx $cy w $w l $w
    set center($name) $cx
    set left($name) $x
    set right($name) [expr {$x + 2 * $half}]
    set bottom($name) [expr {$ytop - $w - 0.4}]

    # join the top plate to the out bus
    rect metal4 [expr {$cx - $w / 2.0}] [expr {$ytop - 1.0}] [expr {$cx - $w / 2.0 + 2.0}] 41.8
    set x [expr {$right($name) + $gap}]
}
set last $x

# join the bottom plates of the 3 dB pair
rect metal3 $right(XC3a) [expr {$bottom(XC3a) + 1.0}] $left(XC3b) [expr {$bottom(XC3a) + 4.0}]

# Run the out bus high enough that its via3 pads clear every capm by 1.34 um (capm.11).
# It stays 1 um of metal4 alone, because out's capacitance sets the steps.
rect metal4 35.155 41.2 [expr {$last - $gap}] 42.2

# Switch row, bottoms aligned at ybottom, a on the lower straps and the other side on the upper
set ybottom -7.0
set ybar -8.4
set xthru 37.0
set xload $center(XCload)
set xs3 $center(XC3a)
set xs6 $center(XC6)
set xs9 $center(XC9)
set switches [list XMthru $xthru 9 8.45 1 XMload $xload 10 6.5 0 XMs3 $xs3 5 11.2 0 XMs6 $xs6 4 9.25 0 XMs9 $xs9 3 12 0]
foreach {name x nf wf upper} $switches {
    set y [expr {$ybottom + $wf / 2.0 + 0.995}]
    set level($name) $y
    lassign [place_switch $name $x $y $nf $wf $upper] upperstrap($name) lowerstrap($name)
    bodytie $x $y $nf $wf -1

    # ring tie down to the vss bar
    rect metal3 [expr {[strip $x $nf 0] - 0.16}] $ybar [expr {[strip $x $nf $nf] + 0.56}] [expr {$y - $wf / 2.0 - 0.785}]
}

# a plane on metal5 from the input capacitor's top plates along under the switch row
set atop -3.0
rect metal5 2.0 -8.0 167.0 $atop
via4area 2.0 -8.0 29.0 $atop
foreach name {XMthru XMs3 XMs6 XMs9} {
    lassign $lowerstrap($name) x1 x2
    set y1 [expr {$ybottom + 0.995 + 0.05}]
    via3area $x1 $y1 $x2 $atop

    # via4 needs a pad at least 1.56 um wide, wider than the narrow straps
    set middle [expr {($x1 + $x2) / 2.0}]
    set half [expr {max(($x2 - $x1) / 2.0, 0.8)}]
    via4area [expr {$middle - $half}] $y1 [expr {$middle + $half}] $atop
}

# out from the through switch up to the out bus, which holds the pin
lassign $upperstrap(XMthru) x1 x2
set strap_top [expr {$level(XMthru) + 8.45 / 2.0 - 0.05}]
set xriser [expr {($x1 + $x2) / 2.0}]
via3area $x1 [expr {$level(XMthru) + 0.2}] $x2 $strap_top
via3area [expr {$xriser - 1.25}] $strap_top [expr {$xriser + 1.25}] 42.2

# section nodes and x up to their bottom plates, x also to its discharge resistor
set xrload [expr {$right(XCload) - 3.5}]
rect metal3 [expr {$xload - 3.9}] [expr {$level(XMload) + 0.2}] [expr {$xrload + 0.3}] [expr {$bottom(XCload) + 0.5}]
foreach {name cap half} {XMs3 XC3a 4.0 XMs6 XC6 3.5 XMs9 XC9 3.25} {
    set x $center($cap)
    rect metal3 [expr {$x - $half}] [expr {$level($name) + 0.2}] [expr {$x + $half}] [expr {$bottom($cap) + 0.5}]
}

# vss bar under the switch row, with the load switch source on it and the pin below that switch
via2area 36.0 -12.0 [expr {$last + 2.0}] $ybar
lassign $lowerstrap(XMload) x1 x2
rect metal3 $x1 $ybar $x2 [expr {$level(XMload) - 0.2}]

# Bleed from a and load discharge resistor from x
place XRbleed sky130_fd_pr__res_high_po_0p35 43.5 -8.5 l 4.39
via12 43.5 -5.3
via3area 42.7 -6.1 44.3 -4.5
via4area 42.7 -6.1 44.3 -4.5
via1 43.5 -11.7
place XRload sky130_fd_pr__res_high_po_0p35 $xrload 0 l 10.02
via12 $xrload 6.01
via1 $xrload -6.01
rect metal2 [expr {$xrload - 0.16}] $ybar [expr {$xrload + 0.16}] -5.88

# Section resistors in one row, dummies at both ends, R6 over C6
set yrow 48.5
set x6 $center(XC6)
dummy XRdum0 [expr {$x6 - 22.5}] $yrow $l3
segment XR3a [expr {$x6 - 15.0}] $yrow $l3
segment XR3b [expr {$x6 - 7.5}] $yrow $l3
segment XR6 $x6 $yrow $l6
segment XR9b [expr {$x6 + 7.5}] $yrow $l9
segment XR9a [expr {$x6 + 15.0}] $yrow $l9
dummy XRdum1 [expr {$x6 + 22.5}] $yrow $l9

# row buses: out on top, section nodes below
set top [expr {$yrow + 2.69}]
set low [expr {$yrow - 2.69}]
rect metal2 [expr {$x6 - 16.66}] [expr {$top - 0.2}] [expr {$x6 + 9.16}] [expr {$top + 0.2}]
rect metal2 [expr {$x6 + 13.34}] [expr {$top - 0.2}] [expr {$x6 + 16.66}] [expr {$top + 0.2}]
rect metal2 [expr {$x6 - 16.66}] [expr {$low - 0.2}] [expr {$x6 - 5.84}] [expr {$low + 0.2}]
rect metal2 [expr {$x6 - 1.66}] [expr {$low - 0.2}] [expr {$x6 + 1.66}] [expr {$low + 0.2}]
rect metal2 [expr {$x6 + 5.84}] [expr {$low - 0.2}] [expr {$x6 + 16.66}] [expr {$low + 0.2}]

# drop out from the row to the out bus
set xout [expr {$x6 + 3.75}]
riser $xout $top 41.7
via3 $xout 41.7

# m3 and m6 straight down to their plates, m9 from the top of XR9a
set xm3 [expr {min($x6 - 15.0, $right(XC3b) - 0.5)}]
riser $xm3 $low [expr {$ytop - 0.5}]
riser $x6 $low [expr {$ytop - 0.5}]
set xm9 [expr {max($x6 + 15.0, $left(XC9) + 0.5)}]
riser [expr {$x6 + 15.0}] $top 43.0
rect metal3 [expr {$x6 + 14.7}] 42.7 [expr {$xm9 + 0.3}] 43.3
rect metal3 [expr {$xm9 - 0.3}] [expr {$ytop - 0.5}] [expr {$xm9 + 0.3}] 43.3

# Gate resistors under their switches, top heads onto the gate frames
set ygate -21.94
set lgate 20.78
set frames {}
foreach {name x nf wf} [list XRgthru $xthru 9 8.45 XRgload $xload 10 6.5 XRg3 $xs3 5 11.2 XRg6 $xs6 4 9.25 XRg9 $xs9 3 12] {
    set xr [expr {[strip $x $nf 0] - 0.485}]
    place $name sky130_fd_pr__res_high_po_0p35 $xr $ygate l $lgate
    rect metal1 [expr {$xr - 0.125}] -9.6 [expr {$xr + 0.115}] [expr {$ybottom + 0.995 - 0.16}]
    via12 $xr [expr {$ygate - $lgate / 2.0 - 1.0}]
    lappend frames $xr
}

# Gate drivers, each pair with its second inverter 6 um to the left
set ydrv -49.5
set railn -52.5
set railp -41.3
set pairs {8 20 32 44}
foreach x $pairs name {thru 3 6 9} {
    inverter XMdrv1$name $x $ydrv $railn $railp
    inverter XMdrv2$name [expr {$x - 6}] $ydrv $railn $railp
    rect metal2 [expr {$x - 0.38}] [expr {$ydrv + 2.07}] [expr {$x - 4.5}] [expr {$ydrv + 2.33}]
    via1 [expr {$x - 4.5}] [expr {$ydrv + 2.2}]
}

# Route the driver outputs on metal3 tracks, nested so that no two cross.
set outputs [list [expr {[lindex $pairs 0] - 6.22}] [expr {[lindex $pairs 0] - 0.22}] \
    [expr {[lindex $pairs 1] - 6.22}] [expr {[lindex $pairs 2] - 6.22}] [expr {[lindex $pairs 3] - 6.22}]]
set track -36.0
foreach xd $outputs xr $frames {
    riser $xd [expr {$ydrv + 4.6}] $track
    rect metal3 [expr {$xd - 0.3}] [expr {$track - 0.165}] [expr {$xr + 0.3}] [expr {$track + 0.165}]
    rect metal3 [expr {$xr - 0.3}] $track [expr {$xr + 0.3}] [expr {$ygate - $lgate / 2.0 - 1.0}]
    set track [expr {$track - 1.0}]
}

# Supply rails, vss joined to the bar under the switches
set xend [expr {$last + 2.0}]
rect metal2 0 [expr {$railn - 0.3}] $xend [expr {$railn + 0.3}]
rect metal2 0 [expr {$railp - 0.3}] 46.0 [expr {$railp + 0.3}]
rect metal2 [expr {$xend - 1.0}] $railn $xend -12.0

# Ports
# out sits on the through switch's riser and vss under the load switch, because the extraction
# puts each port's node where its label is.
pin in metal3 0.6 -13.5 1.6 -12.5
pin out metal4 [expr {$xriser - 1.25}] 41.2 [expr {$xriser + 1.25}] 42.2
foreach x $pairs name {thru r3 r6 r9} {
    pin $name metal1 [expr {$x + 1.5}] [expr {$ydrv + 2.085}] [expr {$x + 2.0}] [expr {$ydrv + 2.315}]
}
pin vss metal3 46.0 -12.0 55.0 $ybar
pin vdd metal2 0 [expr {$railp - 0.3}] 1.0 [expr {$railp + 0.3}]

check att_rear
gds write build/layout/att_rear.gds
lef write build/layout/att_rear.lef -hide
quit -noprompt
