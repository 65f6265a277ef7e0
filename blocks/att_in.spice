* Input step attenuator
.subckt att_in in out step vdd vss

* gate drivers
XMn1 stepb step vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 stepb step vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 stepon stepb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 stepon stepb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* through switch, 13 ohm at ss_hot against the 15 ohm row
* Every switch has an odd finger count and a finger width at which Magic's resistance
* extraction spreads each strip's contacts evenly (see att_rear). Their contacts still add
* 150/W ohm (W in um) on each side, about 4 ohm to the through path.
* The gate is fed through 22 kohm so that it follows the signal. Driven hard, the gate ties the
* channel capacitance to the driver, whose resistance then loads rfin and adds 0.13 dB to the NF.
XRgate stepb gatethru vss sky130_fd_pr__res_high_po w=0.35 l=20.78
XMthru in gatethru out vss sky130_fd_pr__nfet_01v8 w=76.05 l=0.15 nf=9 ad=22.05 as=22.05 pd=157.32 ps=157.32

* pi section, 12 dB against the through path
* The section is not a matched 75 ohm pad. Its legs are set so that the switches move the
* section's loss as much as the through switch moves the through loss over corners, and so
* that the step moves little with the LNA's input impedance.
* shunt leg at the pad, 122 ohm poly plus 16 ohm switch
* The switch is 46 um rather than 44 um, which keeps the step centred once the leg's contacts
* and wiring (about 7 ohm) are extracted.
XRsh1a in sh1 vss sky130_fd_pr__res_high_po w=5.73 l=2.97
XRsh1b in sh1 vss sky130_fd_pr__res_high_po w=5.73 l=2.97
XMsh1 sh1 stepon vss vss sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=5 ad=13.34 as=13.34 pd=94.9 ps=94.9
* 0.28 pF raises the loss with frequency as the pad and bond wire do in the through state
XCsh1 in sh1 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
* shunt leg at the LNA, 124 ohm poly plus 14 ohm switch
XRsh2a out sh2 vss sky130_fd_pr__res_high_po w=5.73 l=3.04
XRsh2b out sh2 vss sky130_fd_pr__res_high_po w=5.73 l=3.04
XMsh2 sh2 stepon vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=5 ad=16.24 as=16.24 pd=114.9 ps=114.9
* series leg, 141 ohm poly plus 32 ohm switch, the switch as small as the 45 ohm row allows
XMser in stepon ser vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74
XRsera ser out vss sky130_fd_pr__res_high_po w=5.73 l=3.68
XRserb ser out vss sky130_fd_pr__res_high_po w=5.73 l=3.68

* DC path for the pad in the through state, 20 kohm against 75 ohm
XRbleed in vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5
.ends att_in
