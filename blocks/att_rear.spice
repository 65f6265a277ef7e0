* Rear attenuator, unmatched dividers into the s2d termination
.subckt att_rear in out thru r3 r6 r9 vdd vss

* input coupling, 5.3 pF in three units
XCina a in sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCinb a in sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCinc a in sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* 5 kohm drains the wake-up step through the input MIM in 27 ns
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

* switch gates through 22 kohm
* Every switch gate is fed through its own resistor so that it follows the signal. A gate tied
* hard to its driver turns the junction and overlap capacitance into a lossy load, which cost
* 0.18 dB of through loss.
XRgthru gthru gatethru vss sky130_fd_pr__res_high_po w=0.35 l=20.78
XRg3 g3 gate3 vss sky130_fd_pr__res_high_po w=0.35 l=20.78
XRg6 g6 gate6 vss sky130_fd_pr__res_high_po w=0.35 l=20.78
XRg9 g9 gate9 vss sky130_fd_pr__res_high_po w=0.35 l=20.78
XRgload thrub gateload vss sky130_fd_pr__res_high_po w=0.35 l=20.78

* through path, 13 ohm at ss_hot against the 15 ohm row
* Nine fingers, because at eight Magic's resistance extraction ties each outer strip's
* terminal through a single contact (about 87 ohm). Some finger widths do the same at any
* count (8.8, 9.0, 9.6 and 13 um among them), so every switch here uses a width that does not.
XMthru a gatethru out vss sky130_fd_pr__nfet_01v8 w=76.05 l=0.15 nf=9 ad=22.05 as=22.05 pd=157.32 ps=157.32

* sections against the through path into the s2d input
* Each MIM across a section resistor matches its time constant to the output node with Cload
* switched in. The poly is 5.73 um wide for matching.
* In the band the MIMs carry most of the section current, so the capacitor ratios set the steps
* more than the poly does. Poly, MIMs and switch widths were fitted together against the s2d
* input at all five corners, because each switch's spread partly cancels the LNA's output
* resistance. They were refitted on the extracted layout, where the fringe between the plates
* adds about 4% to every MIM and the bottom plates load the section nodes. With wire resistance
* extracted, each switch's diffusion contacts add 150/W ohm (W in um) on each side, which
* lowers the 2 to 3 step, so XC9 was trimmed from 16.24 to 16.06 um.
* 3 dB, 108 ohm poly, 3.4 pF
XMs3 a gate3 m3 vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=5 ad=16.24 as=16.24 pd=114.9 ps=114.9
XR3a m3 out vss sky130_fd_pr__res_high_po w=5.73 l=2.60
XR3b m3 out vss sky130_fd_pr__res_high_po w=5.73 l=2.60
XC3a out m3 sky130_fd_pr__cap_mim_m3_1 w=28.96 l=28.96
XC3b out m3 sky130_fd_pr__cap_mim_m3_1 w=28.96 l=28.96
* 6 dB, 243 ohm poly, 1.1 pF
* four fingers of 9.25 um, since three would leave the finger off the 5 nm grid
XMs6 a gate6 m6 vss sky130_fd_pr__nfet_01v8 w=37 l=0.15 nf=4 ad=10.73 as=10.73 pd=76.32 ps=76.32
XR6 m6 out vss sky130_fd_pr__res_high_po w=5.73 l=3.09
XC6 out m6 sky130_fd_pr__cap_mim_m3_1 w=23.44 l=23.44
* 9 dB, 426 ohm poly, 0.52 pF
* The 3 to 4 step is the input step less this section, and the section is sized to centre it
* together with the 2 to 3 step at every corner. Each 0.5 um of MIM side moves the two steps
* by about 0.28 dB in opposite directions.
XMs9 a gate9 m9 vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=3 ad=10.44 as=10.44 pd=73.74 ps=73.74
* two series units, so that every unit in the row is about 3 um long
XR9a m9 n9 vss sky130_fd_pr__res_high_po w=5.73 l=2.56
XR9b n9 out vss sky130_fd_pr__res_high_po w=5.73 l=2.56
XC9 out m9 sky130_fd_pr__cap_mim_m3_1 w=16.06 l=16.06

* section load
* Cload, 0.57 pF of MIM, is switched in whenever the through path is off. The s2d input adds
* 0.36 to 0.53 pF over corners and band, which no MIM tracks, so Cload is kept the larger part
* of the section load. In the through state only the off switch's junction loads it.
XCload out x sky130_fd_pr__cap_mim_m3_1 w=16.90 l=16.90
* ten fingers of 6.5 um, since 13 um fingers meet the single-contact outer terminal
XMload x gateload vss vss sky130_fd_pr__nfet_01v8 w=65 l=0.15 nf=10 ad=18.85 as=18.85 pd=135.8 ps=135.8
* 11 kohm holds x at ground in the through state
XRload x vss vss sky130_fd_pr__res_high_po w=0.35 l=10.02
.ends att_rear
