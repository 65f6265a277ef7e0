* Fingers as Magic extracts them: a four-finger NMOS with its edge fingers'
* larger source areas, written in both orientations, two PMOS fingers, a
* one-finger NMOS of another width on the same nets, a poly resistor, a MIM
* and wiring capacitors
.subckt fingers in out bias vdd vss
X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=3.1 ps=20.62 w=10 l=0.15
X1 tail in out vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X2 out in tail vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X3 tail in out vss sky130_fd_pr__nfet_01v8 ad=3.1 pd=20.62 as=1.65 ps=10.33 w=10 l=0.15
X4 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X5 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.15
X6 vdd bias out vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.15
X7 tail vss vss sky130_fd_pr__res_high_po_2p85 l=3.4
X8 in vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 in out 1.2e-15
C1 out vss 8.4e-15
C2 tail vss 3.3f
.ends fingers
