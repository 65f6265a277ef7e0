* Input step attenuator
.subckt att_in in out step vdd vss

* gate drivers
XMn1 stepb step vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 stepb step vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 stepon stepb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 stepon stepb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* through switch, 8 ohm at ss_cold and 1.71 V for 0.5 dB in 75 ohm
XMthru in stepb out vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5

* pi section, 12 dB against the through path with switch resistance folded in
* shunt legs 119 ohm: 94 ohm poly plus 25 ohm switch
XRsh1a in sh1 vss sky130_fd_pr__res_high_po w=2.85 l=2.03
XRsh1b in sh1 vss sky130_fd_pr__res_high_po w=2.85 l=2.03
XRsh1c in sh1 vss sky130_fd_pr__res_high_po w=2.85 l=2.03
XRsh1d in sh1 vss sky130_fd_pr__res_high_po w=2.85 l=2.03
XMsh1 sh1 stepon vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XRsh2a out sh2 vss sky130_fd_pr__res_high_po w=2.85 l=2.03
XRsh2b out sh2 vss sky130_fd_pr__res_high_po w=2.85 l=2.03
XRsh2c out sh2 vss sky130_fd_pr__res_high_po w=2.85 l=2.03
XRsh2d out sh2 vss sky130_fd_pr__res_high_po w=2.85 l=2.03
XMsh2 sh2 stepon vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* series leg 158 ohm: 133 ohm poly plus 25 ohm switch
XMser in stepon ser vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XRsera ser out vss sky130_fd_pr__res_high_po w=2.85 l=2.24
XRserb ser out vss sky130_fd_pr__res_high_po w=2.85 l=2.24
XRserc ser out vss sky130_fd_pr__res_high_po w=2.85 l=2.24

* DC path for the pad in the through state, 20 kohm against 75 ohm
XRbleed in vss vss sky130_fd_pr__res_high_po w=0.35 l=20.5
.ends att_in
