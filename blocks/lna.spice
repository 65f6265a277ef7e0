* Shunt-feedback LNA with positive-feedback load compensation
.subckt lna in out ib pd vdd vss

* input coupling, 19 ohm at 950 MHz against the 75 ohm match
* Six units are used because the short RF leaves little S11 margin at 950 MHz
* at the low-MIM corners, where the coupling's reactance adds to the input capacitance.
XCina g1 in sky130_fd_pr__cap_mim_m3_1 w=27.43 l=27.43
XCinb g1 in sky130_fd_pr__cap_mim_m3_1 w=27.43 l=27.43
XCinc g1 in sky130_fd_pr__cap_mim_m3_1 w=27.43 l=27.43
XCind g1 in sky130_fd_pr__cap_mim_m3_1 w=27.43 l=27.43
XCine g1 in sky130_fd_pr__cap_mim_m3_1 w=27.43 l=27.43
XCinf g1 in sky130_fd_pr__cap_mim_m3_1 w=27.43 l=27.43

* gain stage
* M1 at gm/Id near 9 and 8 mA keeps Cgs within the rfin budget
* Fingers of 3.75 um match the replica, so the 80:1 ratio holds at every corner.
* Its gates are contacted at both ends, which widens each source and drain strip to 0.35 um.
XM1 cn g1 vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=80 ad=105 as=105 pd=656 ps=656
* lvt cascode holds ib near 1.3 V, where the bias outputs at 1.71 V stay saturated
XM2 d ib cn vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=80 ad=87 as=87 pd=646.4 ps=646.4
* RL 88 ohm carries 7 mA, 0.62 V drop
XRLa vdd d vss sky130_fd_pr__res_high_po w=2.85 l=1.82
XRLb vdd d vss sky130_fd_pr__res_high_po w=2.85 l=1.82
XRLc vdd d vss sky130_fd_pr__res_high_po w=2.85 l=1.82
XRLd vdd d vss sky130_fd_pr__res_high_po w=2.85 l=1.82
* PMOS source beside RL, 0.9 mA at 10 times the bias diode
XMP d pbias vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12

* feedback follower, body tied to source in deep n-well
* lvt lifts s3 by 0.1 V, so the sink keeps 0.3 V of margin at 1.71 V
* The gates are contacted at both ends, which widens each source and drain strip to 0.35 um.
XM3 vdd d s3 s3 sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=70 as=70 pd=414 ps=414
* 20 replica fingers, 2.0 mA
* The follower's own second-order product falls as its current rises, so it runs 0.5 mA above
* what its IIP3 needs to hold the IIP2 at the s2d input.
XM3s s3 sink vss vss sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=20 ad=21.75 as=21.75 pd=161.6 ps=161.6

* shunt feedback, RF through a MIM so that no DC reaches M1
* two 24.7 um units give the capacitance of one 35 um plate
XCFa fb s3 sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
XCFb fb s3 sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
* RF is kept short because the input resistance follows the poly under the
* constant-gm bias. At l=2.69 it reached 117 ohm at 2150 MHz with ff devices,
* high poly and 85 C, and S11 missed -7 dB there.
XRF fb g1 vss sky130_fd_pr__res_high_po w=2.85 l=1.75

* positive feedback onto the cascode node
* 0.1 pF keeps the loop gain margin above 10.5 dB with the input open
XC2 s3 cn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* output follower, body tied to source in deep n-well
XM4 vdd d out out sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=20 ad=70 as=70 pd=414 ps=414
* 32 replica fingers, 3.2 mA
XM4s out sink4 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=32 ad=34.8 as=34.8 pd=258.56 ps=258.56

* output sink feed-forward
* Cff drives the M4 sink from g1, which moves against out. The sink then supplies
* much of the load current, so M4 runs near constant current and IM3 falls by 2 to 3 dB.
XCff sink4 g1 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRs4 sink sink4 vss sky130_fd_pr__res_high_po w=0.35 l=9.76

* bias replica of the M1 and M2 stack at 1/80
* Rc lifts ib 0.4 V above the replica gate. With the lvt cascode M1 then keeps
* 0.3 V above Vdsat at ss, which its IM3 at 1.71 V needs.
XRc ib rtop vss sky130_fd_pr__res_high_po w=0.35 l=3.5
XMrc rtop ib rmid vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XM1r rmid rtop vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* two 22.58 um units give the capacitance of one 32 um plate
XCcasa ib vss sky130_fd_pr__cap_mim_m3_1 w=22.58 l=22.58
XCcasb ib vss sky130_fd_pr__cap_mim_m3_1 w=22.58 l=22.58
* 4 kohm keeps the bias network off the RF input and settles the gate in 40 ns after wake-up
XRbig rtop g1 vss sky130_fd_pr__res_high_po w=0.35 l=3.31

* follower sinks, filtered
XRsink rtop sink vss sky130_fd_pr__res_high_po w=0.35 l=9.76
XCsink sink vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* PMOS source bias
XMpn pbias rtop vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XMpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
XCpb pbias vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* power-down clamps
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffc ib pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffr rtop pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffs sink pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffp pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lna
