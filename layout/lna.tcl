# LNA layout

source [file join [file dirname [info script]] common.tcl]
load lna -force

# Input capacitor, six units, top plates g1 and bottom plates in
mimcolumn XCin 15 16 27.43 27.43 6

# Gain stack: M1 and M2 split in halves around their 1/80 replicas
place XM1a sky130_fd_pr__nfet_01v8 56 20 w 3.75 l 0.15 nf 40
straps 56 20 40 3.75 -1.0 1.0
place XM1b sky130_fd_pr__nfet_01v8 80 20 w 3.75 l 0.15 nf 40
straps 80 20 40 3.75 -1.0 1.0
place XM1r sky130_fd_pr__nfet_01v8 68 20 w 3.75 l 0.15 nf 1
place XM2a sky130_fd_pr__nfet_01v8_lvt 56 30 w 3.75 l 0.15 nf 40
straps 56 30 40 3.75 -1.0 1.0
place XM2b sky130_fd_pr__nfet_01v8_lvt 80 30 w 3.75 l 0.15 nf 40
straps 80 30 40 3.75 -1.0 1.0
place XMrc sky130_fd_pr__nfet_01v8_lvt 68 30 w 3.75 l 0.15 nf 1

# cn between the stacks
foreach x {50 56 62 74 80 86} {
    via2 $x 21.0
    via2 $x 29.0
    rect metal3 [expr {$x - 0.165}] 20.835 [expr {$x + 0.165}] 29.165
}

# g1 across the replica on metal2, then to the input capacitor on metal4
via1 50 22.25
via1 84 22.25
rect metal2 49.84 22.12 84.16 22.38
rect metal1 44.3 19.885 46.03 20.115
via1 44.6 20.0
via2 44.0 20.0
rect metal2 43.8 19.87 44.76 20.13
rect metal3 43.835 19.835 44.3 50.0
via3 44.07 30.7
rect metal4 20 30.4 44.3 31.0

# ib along the top of the M2 row
rect metal1 65.4 32.035 69.9 32.265
rect metal1 67.855 27.6 68.145 27.965
rect metal1 67.855 22.035 68.145 22.4

# vss under M1 across the replica, replica source onto it
rect metal2 46.24 18.87 89.76 19.13
via1 67.78 19.0

# rmid between the replicas on metal3
via12 68.22 19.9
via12 68.22 29.4
rect metal3 68.055 19.735 68.385 29.565

# cn joined across the replica
rect metal2 65.6 20.87 70.4 21.13

# Load resistors, vdd on top and d below
foreach {name x} {XRLa 48 XRLb 52.5 XRLc 57 XRLd 61.5} {
    place $name sky130_fd_pr__res_high_po_2p85 $x 44 l 1.76
    foreach dx {-0.8 0 0.8} {
        via1 [expr {$x + $dx}] 45.96
        via1 [expr {$x + $dx}] 42.04
    }
}
rect metal2 46.3 45.8 62.4 46.12
rect metal2 46.3 41.88 111.0 42.2

# PMOS source beside the load
place XMP sky130_fd_pr__pfet_01v8 76 48 w 10 l 0.15 nf 14
straps 76 48 14 10 2.5 -2.5
rect metal2 75.87 41.88 76.13 45.5
mcon 79.93 50.5
via1 79.93 50.5
rect metal2 79.4 50.37 80.1 50.63

# d from the M2 drains up to the load
foreach x {50 60 75 85} {
    via2 $x 31.0
    via2 $x 42.04
    rect metal3 [expr {$x - 0.165}] 30.835 [expr {$x + 0.165}] 42.205
}

# Followers in their own p-wells inside one deep n-well
place XM3 sky130_fd_pr__nfet_01v8_lvt 102 48 w 10 l 0.15 nf 20
straps 102 48 20 10 2.5 -2.5
place XM4 sky130_fd_pr__nfet_01v8_lvt 116 48 w 10 l 0.15 nf 20
straps 116 48 20 10 2.5 -2.5
isowell 94 39.6 124.5 56.4
rect nwell 108.1 40.6 109.9 55.4

# bodies onto the sources
foreach x {107.37 121.37} {
    mcon $x 45.5
    via1 $x 45.5
    rect metal2 [expr {$x - 0.6}] 45.37 [expr {$x + 0.16}] 45.63
}

# gates from d
foreach x {96.715 110.715} {
    via1 $x 43.0
    rect metal2 [expr {$x - 0.16}] 41.88 [expr {$x + 0.16}] 43.13
}

# well tap to vdd
via1 123.8 39.9
rect metal2 123.64 39.77 123.96 58.3

# Follower sinks
place XM3s sky130_fd_pr__nfet_01v8 102 30 w 3.75 l 0.15 nf 15
straps 102 30 15 3.75 -1.0 1.0
place XM4s sky130_fd_pr__nfet_01v8 118 30 w 3.75 l 0.15 nf 32
straps 118 30 32 3.75 -1.0 1.0
foreach x {106.17 126.25} {
    mcon $x 29.0
    via1 $x 29.0
    rect metal2 [expr {$x - 0.6}] 28.87 [expr {$x + 0.16}] 29.13
}

# s3 and out from the followers to their sinks
foreach {x top} {100 66.5 114 45.5 120 45.5} {
    via2 $x 31.0
    via2 $x 45.5
    rect metal3 [expr {$x - 0.165}] 30.835 [expr {$x + 0.165}] $top
}

# Positive feedback capacitor from s3 onto cn
place XC2 sky130_fd_pr__cap_mim_m3_1 92 21 w 7 l 7
rect metal3 86.0 23.0 87.8 24.0
rect metal4 92.0 24.0 93.0 34.3
via3 92.5 34.0
rect metal3 92.3 33.835 100.165 34.165

# Feedback capacitor, top plates fb and bottom plates s3
mimcolumn XCF 60 75 24.7 24.7 2
rect metal3 72.9 65.5 100.165 66.5

# Feedback resistor from fb to g1
place XRF sky130_fd_pr__res_high_po_2p85 40 40 l 1.75
via12 40.5 38.045
rect metal3 40.3 37.88 44.3 38.21
via12 40.0 41.955
rect metal3 39.835 41.79 40.165 80.3
via3 40.0 80.0
rect metal4 39.78 79.6 47.6 80.4

# Sink feed-forward capacitor, bottom plate on g1, flipped so its strip faces g1
mirror XCff sky130_fd_pr__cap_mim_m3_1 52.7 51.2 w 15 l 15
rect metal3 43.835 44.5 44.6 50.5
rect metal4 60.5 56.0 108.8 57.0
via3 108.5 56.5
rect metal3 108.335 29.9 108.665 56.7
via12 108.5 30.0
rect metal1 108.4 29.885 109.95 30.115

# Supply rails
rect metal2 0 57.7 130 58.3
foreach x {46.45 79.93 104 118} {
    rect metal2 [expr {$x - 0.13}] 45.8 [expr {$x + 0.13}] 58.0
}

# Bias section resistors: Rbig under g1, then Rc, Rsink and Rs4
place XRbig sky130_fd_pr__res_high_po_0p35 44 6 l 3.31
via12 44 8.655
rect metal3 43.835 8.49 44.165 20.0
via12 44 3.345
rect metal3 43.835 -3.165 44.165 3.51
via2 44 -3.0

place XRc sky130_fd_pr__res_high_po_0p35 49.5 6 l 3.5
via1 49.5 8.75
rect metal2 46.8 8.62 49.66 8.88
via2 47.0 8.75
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

# ib from its bus to the M2 gates
rect metal3 46.835 -4.165 47.165 32.465
via2 47.0 -4.0
via12 47.0 32.3
rect metal1 46.87 32.035 47.13 32.46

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
straps 64.5 6 2 7 1.0 -1.0
via1 63.535 7.0
rect metal2 63.0 6.87 64.98 7.13
via2 63.2 7.0
rect metal3 63.035 -6.165 63.365 7.165
via2 63.2 -6.0
rect metal2 63.86 4.87 65.7 5.13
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

# pbias from its bus to the PMOS source gate
rect metal3 71.335 -6.165 71.665 43.665
via2 71.5 -6.0
via12 71.5 43.5
rect metal1 71.37 43.385 72.27 43.615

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
rect metal3 96.835 -5.165 97.165 30.165
via2 97.0 -5.0
via12 97.0 30.0
rect metal1 96.87 29.885 98.03 30.115
rect metal3 108.335 -9.165 108.665 29.9
via2 108.5 -9.0

# Bias buses
rect metal2 43.5 -3.15 80.0 -2.85
rect metal2 46.5 -4.15 80.0 -3.85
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
foreach {x top} {50 19.13 62 19.13 74 19.13 86 19.13 102 29.13 118 29.13} {
    rect metal2 [expr {$x - 0.13}] 14.5 [expr {$x + 0.13}] $top
}
rect metal4 128.275 -1.8 128.725 58.3
via2 128.5 58.0
via3 128.5 58.0
rect metal3 128.27 57.7 128.73 58.3
rect metal2 128.2 57.7 129.0 58.3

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
pin out metal2 121.2 45.37 121.53 45.63
pin ib metal2 46.5 -4.15 47.5 -3.85
pin pd metal2 73.0 -7.15 74.0 -6.85
pin vdd metal2 0 57.7 1.0 58.3
pin vss metal2 41.8 14.35 42.8 14.65
foreach {net layer x1 y1 x2 y2} {
    d metal2 90 41.88 91 42.2
    s3 metal2 97.1 45.37 97.6 45.63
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
