* Rear attenuator, unmatched dividers into the s2d termination
.subckt att_rear in out thru r3 r6 r9 vdd vss

* input coupling
XCin a in sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 5 kohm drains the wake-up step through the input MIM in 25 ns
XRbleed a vss vss sky130_fd_pr__res_high_po w=0.35 l=4.39

* gate drivers
XMn1t thrub thru vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1t thrub thru vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2t gthru thrub vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2t gthru thrub vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn13 r3b r3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp13 r3b r3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn23 g3 r3b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp23 g3 r3b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn16 r6b r6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp16 r6b r6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn26 g6 r6b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp26 g6 r6b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn19 r9b r9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp19 r9b r9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn29 g9 r9b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp29 g9 r9b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* through path, 8 ohm at ss_cold
XMthru a gthru out vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5

* sections against the through path into 300 ohm, switch 25 ohm folded in
* Each MIM across a section resistor matches its time constant to the s2d input, so the step stays flat to 2150 MHz.
* 3 dB, 129 ohm poly
XMs3 a g3 m3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XR3a m3 out vss sky130_fd_pr__res_high_po w=2.85 l=2.14
XR3b m3 out vss sky130_fd_pr__res_high_po w=2.85 l=2.14
XR3c m3 out vss sky130_fd_pr__res_high_po w=2.85 l=2.14
XC3 out m3 sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* 6 dB, 339 ohm poly
XMs6 a g6 m6 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XR6 m6 out vss sky130_fd_pr__res_high_po w=2.85 l=1.72
XC6 out m6 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7
* 9 dB, 639 ohm poly
XMs9 a g9 m9 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XR9 m9 out vss sky130_fd_pr__res_high_po w=2.85 l=4.35
XC9 out m9 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends att_rear
