# Placement helpers for the block layouts, sizes in um

# Place a generated kit device with its origin at x y, flattened into the block
proc place {name device x y args} {
    orient $name $device 0 $x $y {*}$args
}

# The same, flipped left to right
proc mirror {name device x y args} {
    orient $name $device h $x $y {*}$args
}

proc orient {name device orientation x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $def $orientation child 0 0 parent ${x}um ${y}um
    identify $name
    flatten -doinplace $name
    select clear
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via1 with its metal1 and metal2 pads, centred on x y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# Check the block with Magic's rules and report what it finds
proc check {cell} {
    select top cell
    drc check
    drc catchup
    set count [drc listall count]
    puts "$cell: drc $count"
    foreach {why boxes} [drc listall why] {
        puts "$cell: $why at [lrange $boxes 0 2]"
    }
}

# Via2 with its metal2 and metal3 pads, centred on x y
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Local interconnect to metal1 contact, centred on x y
proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Source and drain strip k of a device centred on x; pitch is the kit's
# 0.48 um, or 0.54 um for a device drawn with gate contacts at both ends
proc strip {x nf k {pitch 0.48}} {
    if {$nf == 1} {
        return [expr {$x + ($k - 0.5) * 0.44}]
    }
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

# Strap a placed MOS device: the even strips join on metal2 at y + even,
# the odd strips at y + odd, and every gate pad joins a metal1 frame whose
# left side stands at gate_x.
proc straps {x y nf wf even odd} {
    set first [strip $x $nf 0]
    set last [strip $x $nf $nf]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            via1 [strip $x $nf $k] [expr {$y + $even}]
        } else {
            via1 [strip $x $nf $k] [expr {$y + $odd}]
        }
    }
    rect metal2 [expr {$first - 0.16}] [expr {$y + $even - 0.13}] [expr {$last + 0.16}] [expr {$y + $even + 0.13}]
    rect metal2 [expr {$first - 0.16}] [expr {$y + $odd - 0.13}] [expr {$last + 0.16}] [expr {$y + $odd + 0.13}]

    # gate frame
    set top [expr {$y + $wf / 2.0 + 0.16}]
    set bottom [expr {$y - $wf / 2.0 - 0.16}]
    set left [expr {$first - 0.6}]
    set right [expr {$last - 0.24 + 0.145}]
    if {$nf == 1} {
        set right [expr {$x + 0.145}]
    }
    rect metal1 $left $top $right [expr {$top + 0.23}]
    rect metal1 $left [expr {$bottom - 0.23}] $right $bottom
    rect metal1 $left [expr {$bottom - 0.23}] [expr {$left + 0.23}] [expr {$top + 0.23}]
}

# Deep n-well from x1 y1 to x2 y2, ringed by n-well with an n-tap along its
# bottom on metal1 (tie it to vdd)
proc isowell {x1 y1 x2 y2} {
    rect dnwell $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y1 + 1.03}]
    rect nwell [expr {$x1 - 0.4}] [expr {$y2 - 1.03}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x1 + 1.03}] [expr {$y2 + 0.4}]
    rect nwell [expr {$x2 - 1.03}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    set y [expr {$y1 + 0.3}]
    rect nsubdiff [expr {$x1 + 0.3}] [expr {$y - 0.2}] [expr {$x2 - 0.3}] [expr {$y + 0.2}]
    rect locali [expr {$x1 + 0.34}] [expr {$y - 0.085}] [expr {$x2 - 0.34}] [expr {$y + 0.085}]
    rect nsubdiffcont [expr {$x1 + 0.42}] [expr {$y - 0.085}] [expr {$x2 - 0.42}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.42}] [expr {$y - 0.145}] [expr {$x2 - 0.42}] [expr {$y + 0.145}]
    rect mcon [expr {$x1 + 0.48}] [expr {$y - 0.085}] [expr {$x2 - 0.48}] [expr {$y + 0.085}]
}

# Column of equal MIM units centred on x from y0 upward, w across and l along
# the column. The bottom plates (metal3) merge, and metal4 bridges join the top
# plates away from the bottom plate's metal4 strip, which is on the right, or on
# the left when the units are flipped (orientation h).
proc mimcolumn {prefix x y0 w l count {orientation 0}} {
    set pitch [expr {$l + 2.0}]
    set left [expr {$orientation eq "h" ? 1.5 : 0.0}]
    set right [expr {$orientation eq "h" ? 0.0 : 1.5}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$y0 + $i * $pitch}]
        orient ${prefix}$i sky130_fd_pr__cap_mim_m3_1 $orientation $x $y w $w l $l
        if {$i > 0} {
            rect metal3 [expr {$x - $w / 2.0 - 0.93}] [expr {$y - $pitch + $l / 2.0}] \
                [expr {$x + $w / 2.0 + 0.93}] [expr {$y - $l / 2.0}]
            rect metal4 [expr {$x - $w / 2.0 + $left}] [expr {$y - $pitch + $l / 2.0 - 0.5}] \
                [expr {$x + $w / 2.0 - $right}] [expr {$y - $l / 2.0 + 0.5}]
        }
    }
}

# Via3 with its metal3 and metal4 pads, centred on x y
proc via3 {x y} {
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.16}] [expr {$x + 0.22}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Via1 and via2 stacked, centred on x y
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# Source and drain strips of a placed MOS device: each strip is covered over
# the whole finger width by a via1 column and a 0.28 um metal2 strip, so that
# no finger reaches its strap through a single cut
proc fingers {x y nf wf {pitch 0.48}} {
    set low [expr {$y - $wf / 2.0}]
    set high [expr {$y + $wf / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set s [strip $x $nf $k $pitch]
        rect metal1 [expr {$s - 0.13}] $low [expr {$s + 0.13}] $high
        rect metal2 [expr {$s - 0.14}] $low [expr {$s + 0.14}] $high
        rect via1 [expr {$s - 0.13}] [expr {$low + 0.03}] [expr {$s + 0.13}] [expr {$high - 0.03}]
    }
}

# Metal3 strap across a device's strips of one parity (0 for the even
# strips, 1 for the odd), centred at y + offset and height tall, with a via2
# column on each of its strips; returns the strap's x extent
proc strap3 {x y nf wf parity offset height {pitch 0.48}} {
    set centre [expr {$y + $offset}]
    set half [expr {$height / 2.0}]
    set first [strip $x $nf $parity $pitch]
    set last [strip $x $nf [expr {$nf - ($nf - $parity) % 2}] $pitch]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set s [strip $x $nf $k $pitch]
        rect via2 [expr {$s - 0.14}] [expr {$centre - $half + 0.025}] [expr {$s + 0.14}] [expr {$centre + $half - 0.025}]
    }
    rect metal3 [expr {$first - 0.165}] [expr {$centre - $half}] [expr {$last + 0.165}] [expr {$centre + $half}]
    return [list [expr {$first - 0.165}] [expr {$last + 0.165}]]
}

# Metal1 frame joining every gate pad of a placed device, its left side at the first strip less 0.6
proc gateframe {x y nf wf {pitch 0.48}} {
    set first [strip $x $nf 0 $pitch]
    set last [strip $x $nf $nf $pitch]
    set top [expr {$y + $wf / 2.0 + 0.16}]
    set bottom [expr {$y - $wf / 2.0 - 0.16}]
    set left [expr {$first - 0.6}]
    set right [expr {$last - $pitch / 2.0 + 0.145}]
    if {$nf == 1} {
        set right [expr {$x + 0.145}]
    }
    rect metal1 $left $top $right [expr {$top + 0.23}]
    rect metal1 $left [expr {$bottom - 0.23}] $right $bottom
    rect metal1 $left [expr {$bottom - 0.23}] [expr {$left + 0.23}] [expr {$top + 0.23}]
}

# Via3 array over a rectangle of metal3 and metal4
proc via3area {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# Via4 array over a rectangle of metal4 and metal5
proc via4area {x1 y1 x2 y2} {
    rect metal4 $x1 $y1 $x2 $y2
    rect metal5 $x1 $y1 $x2 $y2
    rect via4 [expr {$x1 + 0.19}] [expr {$y1 + 0.19}] [expr {$x2 - 0.19}] [expr {$y2 - 0.19}]
}

# Via2 array over a rectangle of metal2 and metal3
proc via2area {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
}

# Via1 array over a rectangle of metal1 and metal2
proc via1area {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
}

# Switch with full-width strips, the upper half of its strips of one parity strapped on
# metal3 and the lower half of the other; returns the upper and lower strap extents
# The straps stop 0.05 um inside the strip ends for via2's end enclosure, and 0.4 um apart
# because both are wide metal3.
proc place_switch {name x y nf wf upper} {
    place $name sky130_fd_pr__nfet_01v8 $x $y w $wf l 0.15 nf $nf
    fingers $x $y $nf $wf
    gateframe $x $y $nf $wf
    set offset [expr {$wf / 4.0 + 0.075}]
    set height [expr {$wf / 2.0 - 0.25}]
    set high [strap3 $x $y $nf $wf $upper $offset $height]
    set low [strap3 $x $y $nf $wf [expr {1 - $upper}] [expr {-$offset}] $height]
    return [list $high $low]
}

# Guard ring side of a switch onto metal3, at the ring's bottom (side -1) or top (side 1)
# The row stops short of the left strip so that the gate frame can leave past it.
proc bodytie {x y nf wf side} {
    set ring [expr {$y + $side * ($wf / 2.0 + 0.785)}]
    set left [expr {[strip $x $nf 0] - 0.1}]
    set right [expr {[strip $x $nf $nf] + 0.5}]
    rect mcon $left [expr {$ring - 0.085}] $right [expr {$ring + 0.085}]
    rect metal1 [expr {$left - 0.06}] [expr {$ring - 0.16}] [expr {$right + 0.06}] [expr {$ring + 0.16}]
    rect via1 [expr {$left + 0.05}] [expr {$ring - 0.13}] [expr {$right - 0.05}] [expr {$ring + 0.13}]
    rect metal2 [expr {$left - 0.06}] [expr {$ring - 0.14}] [expr {$right + 0.06}] [expr {$ring + 0.14}]
    rect via2 [expr {$left + 0.05}] [expr {$ring - 0.14}] [expr {$right - 0.05}] [expr {$ring + 0.14}]
    rect metal3 [expr {$left - 0.06}] [expr {$ring - 0.165}] [expr {$right + 0.06}] [expr {$ring + 0.165}]
}
