# LNA layout

source [file join [file dirname [info script]] common.tcl]
load lna -force

# Input capacitor, six units, top plates g1 and bottom plates in
mimcolumn XCin 15 16 27.43 27.43 6

# Gain stack: M1 and M2 split in halves around their 1/80 replicas
# M1's even strips are its sources on vss, M2's its sources on cn. M1's gates
# are contacted at both ends, at a wider pitch, because their poly on g1 was
# the LNA's largest wiring noise and cost 0.6 dB of gain at 2150 MHz.
foreach {half x} {a 54.8 b 81.2} {
    place XM1$half sky130_fd_pr__nfet_01v8 $x 20 w 3.75 l 0.15 nf 40 viagb 100 viagt 100 \
        min_allc 0 gate_to_diffcont 0.175
    fingers $x 20 40 3.75 0.54
    set frame($half) [list [expr {[strip $x 40 0 0.54] - 0.6}] [expr {[strip $x 40 40 0.54] - 0.27 + 0.145}]]
    gateframe $x 20 40 3.75 0.54
    set source($half) [strap3 $x 20 40 3.75 0 -1.0 1.6 0.54]
    strap3 $x 20 40 3.75 1 1.0 1.6 0.54
}
foreach {half x} {a 56 b 80} {
    place XM2$half sky130_fd_pr__nfet_01v8_lvt $x 30 w 3.75 l 0.15 nf 40 viagb 100 viagt 100
    fingers $x 30 40 3.75
    gateframe $x 30 40 3.75
    strap3 $x 30 40 3.75 0 -1.0 1.6
    set drain($half) [strap3 $x 30 40 3.75 1 1.0 1.6]
}
place XM1r sky130_fd_pr__nfet_01v8 68 20 w 3.75 l 0.15 nf 1
place XMrc sky130_fd_pr__nfet_01v8_lvt 68 30 w 3.75 l 0.15 nf 1

# M1's sources down to the vss plane on metal5
foreach half {a b} {
    lassign $source($half) left right
    via3area $left 18.2 $right 19.8
    via4area $left 18.2 $right 19.8
}

# replica source onto M1a's last source strip
rect metal1 65.6 18.2 67.91 18.5

# cn between the stacks, and across the replicas on metal4
foreach x {50 56 62 74 80 86} {
    rect metal3 [expr {$x - 0.5}] 21.8 [expr {$x + 0.5}] 28.2
}
via3area 61.5 24.0 62.5 25.5
via3area 73.5 24.0 74.5 25.5
rect metal4 61.5 24.0 74.5 25.5

# d from both M2 halves joined on metal4
foreach half {a b} {
    lassign $drain($half) left right
    via3area $left 30.2 $right 31.8
}
rect metal4 [lindex $drain(a) 0] 30.2 [lindex $drain(b) 1] 31.8

# g1 along the top of the M1 gate frames on metal2, the halves joined over the replica
foreach half {a b} {
    lassign $frame($half) left right
    rect metal1 $left 22.035 $right 22.295
    rect via1 [expr {$left + 0.03}] 22.035 [expr {$right - 0.03}] 22.295
    rect metal1 $left 17.705 $right 17.965
    rect metal2 $left 17.705 $right 17.965
    rect via1 [expr {$left + 0.03}] 17.705 [expr {$right - 0.03}] 17.965
}
rect metal2 [lindex $frame(a) 0] 22.035 [lindex $frame(b) 1] 22.295

# M1 and M2 guard rings to the vss plane, because the bodies carry RF current through the rings
foreach x {49 55 61 74.2 80.2 86.2} {
    via1 $x 17.34
    rect metal2 [expr {$x - 0.5}] 15.1 [expr {$x + 0.5}] 17.47
    via2area [expr {$x - 0.8}] 15.1 [expr {$x + 0.8}] 16.9
    via3area [expr {$x - 0.8}] 15.1 [expr {$x + 0.8}] 16.9
    via4area [expr {$x - 0.8}] 15.1 [expr {$x + 0.8}] 16.9
}
foreach x {53 59 77 83} {
    via1 $x 27.34
    rect metal2 [expr {$x - 0.5}] 23.2 [expr {$x + 0.5}] 27.47
    via2area [expr {$x - 0.8}] 23.2 [expr {$x + 0.8}] 24.8
    via3area [expr {$x - 0.8}] 23.2 [expr {$x + 0.8}] 24.8
    via4area [expr {$x - 0.8}] 23.2 [expr {$x + 0.8}] 24.8
}
via12 41.1 20.0
rect metal1 40.97 19.885 43.63 20.115
rect metal3 40.85 11.835 41.35 50.5
via3 41.1 30.7
rect metal4 20 30.4 41.35 31.0

# ib along the top of the M2 row
rect metal1 65.4 32.035 69.9 32.265
rect metal1 42.77 32.035 46.03 32.265
rect metal1 67.855 27.6 68.145 27.965
rect metal1 67.855 22.035 68.145 22.4

# rmid between the replicas on metal3
via12 68.22 19.9
via12 68.22 29.4
rect metal3 68.055 19.735 68.385 29.565

# Load resistors, vdd on a metal2 plate above and d from M2a straight below
foreach {name x} {XRLa 48 XRLb 52.5 XRLc 57 XRLd 61.5} {
    place $name sky130_fd_pr__res_high_po_2p85 $x 44 l 1.82
    via1area [expr {$x - 1.2}] 45.05 [expr {$x + 1.2}] 46.7
    via1area [expr {$x - 1.2}] 41.3 [expr {$x + 1.2}] 42.95
    via2area [expr {$x - 1.2}] 41.3 [expr {$x + 1.2}] 42.3
    rect metal3 [expr {$x - 0.5}] 31.8 [expr {$x + 0.5}] 42.3
}
rect metal2 46.5 45.0 63.0 61.3
via2area 46.6 60.1 62.9 61.3
via3area 46.6 60.1 62.9 61.3
rect metal2 46.3 41.7 111.0 42.4

# PMOS source beside the load
place XMP sky130_fd_pr__pfet_01v8 76 48 w 10 l 0.15 nf 14
fingers 76 48 14 10
gateframe 76 48 14 10
set supply(XMP) [strap3 76 48 14 10 0 2.5 3.0]
strap3 76 48 14 10 1 -2.5 3.0
mcon 79.93 50.5
via1 79.93 50.5
rect metal2 79.4 50.37 80.1 50.63

# d from M2b and the PMOS source to the d line
foreach x {75.5 85} {
    rect metal3 [expr {$x - 0.5}] 31.8 [expr {$x + 0.5}] 42.4
    via2area [expr {$x - 0.5}] 41.7 [expr {$x + 0.5}] 42.4
}
rect metal3 75.0 42.4 76.0 44.0

# Followers in their own p-wells inside one deep n-well
# Their even strips are the sources, the odd strips the drains on vdd. Each
# gate is contacted at both ends, at a wider pitch, because the 10 um fingers'
# poly on d was a tenth of the chain's noise.
foreach {name x} {XM3 101.4 XM4 116.6} {
    place $name sky130_fd_pr__nfet_01v8_lvt $x 48 w 10 l 0.15 nf 20 min_allc 0 gate_to_diffcont 0.175
    fingers $x 48 20 10 0.54
    gateframe $x 48 20 10 0.54
    strap3 $x 48 20 10 0 -2.5 3.0 0.54
    set supply($name) [strap3 $x 48 20 10 1 2.5 3.0 0.54]
}
isowell 94 39.6 124.5 56.4
rect nwell 108.1 40.6 109.9 55.4

# bodies onto the sources
foreach x {107.37 122.57} {
    mcon $x 45.5
    via1 $x 45.5
    rect metal2 [expr {$x - 0.6}] 45.37 [expr {$x + 0.16}] 45.63
}

# gates from d
foreach x {95.515 110.715} {
    via1 $x 43.0
    rect metal2 [expr {$x - 0.16}] 41.88 [expr {$x + 0.16}] 43.13
}

# well tap to vdd
via1 123.8 39.9
rect metal2 123.64 39.77 123.96 61.3
via2area 123.3 59.3 124.3 61.3
via3area 123.3 59.3 124.3 61.3

# Follower sinks, sources down to the vss plane
foreach {name x nf} {XM3s 102 20 XM4s 118 32} {
    place $name sky130_fd_pr__nfet_01v8 $x 30 w 3.75 l 0.15 nf $nf
    fingers $x 30 $nf 3.75
    gateframe $x 30 $nf 3.75
    lassign [strap3 $x 30 $nf 3.75 0 -1.0 1.6] left right
    via3area $left 28.2 $right 29.8
    via4area $left 28.2 $right 29.8
    strap3 $x 30 $nf 3.75 1 1.0 1.6
}

# sink bodies down to the bias section's vss
foreach x {107.37 126.25} {
    mcon $x 28.0
    via1 $x 28.0
    rect metal2 [expr {$x - 0.13}] 14.5 [expr {$x + 0.13}] 28.13
}

# s3 and out from the followers to their sinks, s3 on past M3 to the feedback capacitor
foreach x {100 114 120} {
    rect metal3 [expr {$x - 0.5}] 31.8 [expr {$x + 0.5}] 44.0
}
rect metal3 94.9 44.0 97.2 47.0
rect metal3 94.9 47.0 95.7 66.5

# Positive feedback capacitor from s3 onto cn, above M2b, flipped so its bottom plate faces cn
mirror XC2 sky130_fd_pr__cap_mim_m3_1 92.0 37.5 w 7 l 7
rect metal3 89.6 28.2 90.8 34.0
rect metal4 95.0 36.0 100.5 38.0
via3area 99.5 36.0 100.5 38.0

# Feedback capacitor, top plates fb and bottom plates s3
mimcolumn XCF 60 75 24.7 24.7 2
rect metal3 72.9 65.5 95.7 66.5

# Feedback resistor from fb to g1
place XRF sky130_fd_pr__res_high_po_2p85 40 40 l 1.75
via12 40.5 38.045
rect metal3 40.3 37.88 41.35 38.21
via12 40.0 41.955
rect metal3 39.835 41.79 40.165 80.3
via3 40.0 80.0
rect metal4 39.78 79.6 47.6 80.4

# Sink feed-forward capacitor, bottom plate on g1, flipped so its strip faces g1
mirror XCff sky130_fd_pr__cap_mim_m3_1 52.7 51.2 w 15 l 15
rect metal3 40.85 44.5 44.6 50.5
rect metal4 60.5 56.0 108.8 57.0
via3 108.5 56.5
rect metal3 108.335 29.9 108.665 56.7
via12 108.5 30.0
rect metal1 108.4 29.885 109.95 30.115

# Supply rails: vdd on metal4 and metal5 above the load and the followers, vss on a metal5 plane over M1 and the sinks
foreach name {XMP XM3 XM4} {
    lassign $supply($name) left right
    via3area $left 49.0 $right 52.0
    rect metal4 $left 49.0 $right 55.6
}
via4area 71.5 53.6 126.0 55.6
rect metal5 71.5 53.6 126.0 61.3
rect metal4 44.6 59.3 130.0 61.3
via4area 44.6 59.3 130.0 61.3
rect metal5 43.4 15.0 92.8 25.0
rect metal5 92.0 15.0 96.5 17.0
rect metal5 96.0 15.0 127.0 30.0
rect metal2 91.0 14.3 95.0 16.3
via2area 91.0 14.3 95.0 16.3
via3area 91.0 14.3 95.0 16.3
via4area 91.0 14.3 95.0 16.3

# Bias section resistors: Rbig under g1, then Rc, Rsink and Rs4
place XRbig sky130_fd_pr__res_high_po_0p35 44 6 l 3.31
via12 44 8.655
rect metal3 43.835 8.49 44.165 12.165
via2 44.0 12.0
rect metal2 40.9 11.86 44.185 12.14
via2 41.1 12.0
via12 44 3.345
rect metal3 43.835 -3.165 44.165 3.51
via2 44 -3.0

place XRc sky130_fd_pr__res_high_po_0p35 49.5 6 l 3.5
via1 49.5 8.75
rect metal2 46.8 8.62 49.66 8.88
via2 47.0 8.75
rect metal3 46.835 -4.165 47.165 8.915
via2 47.0 -4.0
via12 49.5 3.25
rect metal3 49.335 -3.165 49.665 3.415
via2 49.5 -3.0

place XRsink sky130_fd_pr__res_high_po_0p35 52.5 6 l 9.76
via12 52.5 0.12
rect metal3 52.335 -3.165 52.665 0.285
via2 52.5 -3.0
via1 52.5 11.88
rect metal2 52.34 11.75 53.8 12.01
via2 53.6 11.88
rect metal3 53.435 -5.165 53.765 12.045
via2 53.6 -5.0

place XRs4 sky130_fd_pr__res_high_po_0p35 56 6 l 9.76
via12 56 0.12
rect metal3 55.835 -5.165 56.165 0.285
via2 56 -5.0
via1 56 11.88
rect metal2 55.84 11.75 57.3 12.01
via2 57.1 11.88
rect metal3 56.935 -9.165 57.265 12.045
via2 57.1 -9.0

# ib from its bus to the M2 gates, clear of M1's straps
rect metal3 42.735 -4.165 43.065 32.465
via2 42.9 -4.0
via12 42.9 32.3

# PMOS source bias
place XMpn sky130_fd_pr__nfet_01v8 60 6 w 3.75 l 0.15 nf 1
rect metal1 59.855 3.6 60.145 3.965
via1 59.78 4.8
rect metal2 58.8 4.67 59.94 4.93
via2 59.0 4.8
rect metal3 58.835 -6.165 59.165 4.965
via2 59.0 -6.0
via1 60.22 7.2
rect metal2 60.06 7.07 60.38 14.65
rect metal1 59.855 8.035 61.33 8.265
via12 61.2 8.3
rect metal3 61.035 -3.165 61.365 8.465
via2 61.2 -3.0
mcon 60.79 6.0
rect metal1 60.66 6.0 60.92 7.36
via1 60.79 7.2
rect metal2 60.06 7.07 60.95 7.33

place XMpd sky130_fd_pr__pfet_01v8 64.5 6 w 7 l 0.15 nf 2
fingers 64.5 6 2 7
gateframe 64.5 6 2 7
strap3 64.5 6 2 7 0 1.5 1.6
strap3 64.5 6 2 7 1 -1.5 1.6
rect metal3 63.035 6.7 63.9 8.3
rect metal3 64.335 4.7 65.78 5.3
via12 63.2 7.5
rect metal1 63.07 7.34 63.65 7.66
rect metal3 63.035 -6.165 63.365 8.3
via2 63.2 -6.0
mcon 65.55 5.0
via1 65.55 5.0
via2 65.55 5.0
via3 65.55 5.0
rect metal3 65.32 4.7 65.78 5.3
rect metal4 65.325 -1.8 65.775 5.2

# rtop from its bus to the replicas
rect metal3 66.735 -3.165 67.065 31.165
via2 66.9 -3.0
via2 66.9 31.0
via1 67.78 31.0
rect metal2 66.7 30.87 67.94 31.13
via12 66.9 17.85
rect metal1 66.77 17.735 68.145 17.965

# pbias from its bus to the PMOS source gate, between the replicas and M1b
rect metal3 69.235 -6.165 69.565 43.665
via2 69.4 -6.0
via12 69.4 43.5
rect metal1 69.27 43.385 72.27 43.615

# Power-down clamps, drain down to its bus, gate to pd and source up to vss or down to vdd
proc clamp {name device x w drain gate} {
    place $name $device $x 6 w $w l 0.15 nf 1
    set low [expr {6 - $w / 2.0 + 0.16}]
    set high [expr {6 + $w / 2.0 - 0.16}]
    via1 [expr {$x - 0.22}] $low
    rect metal2 [expr {$x - 1.2}] [expr {$low - 0.13}] [expr {$x - 0.06}] [expr {$low + 0.13}]
    via2 [expr {$x - 1.0}] $low
    rect metal3 [expr {$x - 1.165}] [expr {$drain - 0.165}] [expr {$x - 0.835}] [expr {$low + 0.165}]
    via2 [expr {$x - 1.0}] $drain
    if {[string match *pfet* $device]} {
        set pad [expr {6 + $w / 2.0 + 0.205}]
    } else {
        set pad [expr {6 + $w / 2.0 + 0.16}]
    }
    rect metal1 [expr {$x - 0.145}] $pad [expr {$x + 1.33}] [expr {$pad + 0.23}]
    via12 [expr {$x + 1.2}] [expr {$pad + 0.115}]
    rect metal3 [expr {$x + 1.035}] [expr {$gate - 0.165}] [expr {$x + 1.365}] [expr {$pad + 0.28}]
    via2 [expr {$x + 1.2}] $gate
    mcon [expr {$x + 0.79}] 6.0
    set under [expr {12 - $pad - 0.23}]
    rect metal1 [expr {$x - 0.145}] [expr {$under - 0.1}] [expr {$x + 0.145}] [expr {$under + 0.23}]
    if {[string match *pfet* $device]} {
        via1 [expr {$x + 0.22}] $high
        rect metal2 [expr {$x + 0.06}] [expr {$high - 0.13}] [expr {$x + 2.2}] [expr {$high + 0.13}]
        via1 [expr {$x + 0.79}] $high
        rect metal1 [expr {$x + 0.66}] 6.0 [expr {$x + 0.92}] [expr {$high + 0.16}]
        via2 [expr {$x + 2.0}] $high
        via3 [expr {$x + 2.0}] $high
        rect metal3 [expr {$x + 1.78}] [expr {$high - 0.3}] [expr {$x + 2.22}] [expr {$high + 0.3}]
        rect metal4 [expr {$x + 1.775}] -1.8 [expr {$x + 2.225}] [expr {$high + 0.225}]
    } else {
        via1 [expr {$x + 0.22}] $high
        rect metal2 [expr {$x + 0.06}] [expr {$high - 0.13}] [expr {$x + 0.38}] 14.65
        via1 [expr {$x + 0.79}] $high
        rect metal1 [expr {$x + 0.66}] 6.0 [expr {$x + 0.92}] [expr {$high + 0.16}]
        rect metal2 [expr {$x + 0.06}] [expr {$high - 0.13}] [expr {$x + 0.95}] [expr {$high + 0.13}]
    }
}
clamp XMoffc sky130_fd_pr__nfet_01v8 74 2 -4.0 -7.0
clamp XMoffr sky130_fd_pr__nfet_01v8 77.5 2 -3.0 -7.0
clamp XMoffs sky130_fd_pr__nfet_01v8 81 1 -5.0 -7.0
clamp XMpdn sky130_fd_pr__nfet_01v8 84.5 1 -8.0 -7.0
clamp XMpdp sky130_fd_pr__pfet_01v8 88 2 -8.0 -7.0
clamp XMoffp sky130_fd_pr__pfet_01v8 91.5 2 -6.0 -8.0

# sink from its bus to the M3 sink gate, sink4 bus up to the M4 sink gate
rect metal3 98.835 -5.165 99.165 25.565
via2 99.0 -5.0
via12 99.0 25.4
rect metal1 97.8 25.27 99.13 25.53
rect metal1 97.8 25.27 98.03 27.8
rect metal3 108.335 -9.165 108.665 29.9
via2 108.5 -9.0

# Bias buses
rect metal2 43.5 -3.15 80.0 -2.85
rect metal2 42.7 -4.15 80.0 -3.85
rect metal2 53.0 -5.15 105.0 -4.85
rect metal2 58.5 -6.15 131.0 -5.85
rect metal2 73.0 -7.15 90.0 -6.85
rect metal2 83.0 -8.15 93.0 -7.85
rect metal2 56.5 -9.15 109.0 -8.85
rect metal2 41.8 -10.15 115.0 -9.85

# Supplies of the bias section
rect metal4 43.5 -1.8 141.0 -1.2
rect metal2 41.8 14.35 127.0 14.65
via2 42.0 14.5
via2 42.0 -10.0
rect metal3 41.835 -10.165 42.165 14.665
rect metal4 128.275 -1.8 128.725 61.3

# Bias decoupling: ib and sink to vss, pbias to vdd
mirror XCcasa sky130_fd_pr__cap_mim_m3_1 56 -27 w 22.58 l 22.58
place XCcasb sky130_fd_pr__cap_mim_m3_1 82 -27 w 22.58 l 22.58
rect metal3 68.0 -37.0 70.0 -17.0
rect metal4 67.5 -28.0 70.5 -26.0
rect metal4 49.7 -16.0 50.3 -12.8
via3 50.0 -13.0
rect metal3 49.835 -13.165 50.165 -3.835
via2 50.0 -4.0
rect metal3 59.835 -15.8 60.165 -9.835
via2 60.0 -10.0
place XCsink sky130_fd_pr__cap_mim_m3_1 108 -27 w 22 l 22
rect metal4 103.7 -16.5 104.3 -12.8
via3 104.0 -13.0
rect metal3 103.835 -13.165 104.165 -4.835
via2 104.0 -5.0
rect metal3 113.835 -15.8 114.165 -9.835
via2 114.0 -10.0
place XCpb sky130_fd_pr__cap_mim_m3_1 134 -27 w 22 l 22
rect metal4 129.7 -16.5 130.3 -12.8
via3 130.0 -13.0
rect metal3 129.835 -13.165 130.165 -5.835
via2 130.0 -6.0
rect metal3 139.835 -15.8 140.165 -1.3
via3 140.0 -1.5

# Ports and probed nets
pin in metal3 2.0 4.0 4.0 6.0
pin out metal3 115.0 44.0 117.0 47.0
pin ib metal2 46.5 -4.15 47.5 -3.85
pin pd metal2 73.0 -7.15 74.0 -6.85
pin vdd metal5 78.0 59.3 84.0 61.3
pin vss metal5 64.0 15.0 72.0 21.0
foreach {net layer x1 y1 x2 y2} {
    d metal2 90 41.88 91 42.2
    s3 metal2 95.9 45.37 96.1 45.63
    g1 metal4 30 30.4 31 31.0
    cn metal3 85.835 25 86.165 26
    sink metal2 100 -5.15 101 -4.85
    sink4 metal2 100 -9.15 101 -8.85
    rtop metal2 70 -3.15 71 -2.85
    pbias metal2 100 -6.15 101 -5.85
    fb metal4 42 79.6 43 80.4
} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net FreeSans 0.2 0 0 0 c $layer
}

check lna
gds write build/layout/lna.gds
lef write build/layout/lna.lef -hide
quit -noprompt
