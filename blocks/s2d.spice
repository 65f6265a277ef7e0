* Single-ended to differential transconductor
.subckt s2d in outp outn ib pd vdd vss

* input coupling and termination
XCin ga in sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 300 ohm termination sets the rear divider ratios, same poly as the sections
XRTa ga vb vss sky130_fd_pr__res_high_po w=2.85 l=4.00
XRTb ga vb vss sky130_fd_pr__res_high_po w=2.85 l=4.00

* source-coupled pair, 1.75 mA a side at gm/Id near 9
XMa dn ga tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
XMb dp vb tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
XCvb vb vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* tail, 35 times the bias diode
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.3 nf=40 ad=116 as=116 pd=823.2 ps=823.2

* current-source loads, common mode set through Rcm from both drains
XMla dn vcm vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=87 as=87 pd=617.4 ps=617.4
XMlb dp vcm vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=87 as=87 pd=617.4 ps=617.4
XRcma dn vcm vss sky130_fd_pr__res_high_po w=0.35 l=9.76
XRcmb dp vcm vss sky130_fd_pr__res_high_po w=0.35 l=9.76

* output coupling into the quad
XCop outp dp sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCon outn dn sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* tail bias
XMtd ib ib vss vss sky130_fd_pr__nfet_01v8 w=11.43 l=0.3 ad=3.31 as=3.31 pd=23.44 ps=23.44
XMc pb ib vss vss sky130_fd_pr__nfet_01v8 w=11.43 l=0.3 ad=3.31 as=3.31 pd=23.44 ps=23.44
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
XMpc vb pb vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16

* gate bias, replica of one pair device over the tail voltage
XMra vb vb xr vss sky130_fd_pr__nfet_01v8 w=5.7 l=0.15 ad=1.65 as=1.65 pd=11.98 ps=11.98
XRb xr vss vss sky130_fd_pr__res_high_po w=0.35 l=2.25

* power-down clamps
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMofft ib pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffb vb pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffp pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffl vcm pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wiring
Cw_dp dp vss 30f
Cw_dn dn vss 30f
Cw_ga ga vss 15f
Cw_tail tail vss 20f
.ends s2d
