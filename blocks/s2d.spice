* Single-ended to differential transconductor
.subckt s2d in outp outn ib pd vdd vss

* input coupling and termination
* 5 pF as three units, the MIM generator stops at 30 um
* Top plates on in and bottom plates on ga keep the bottom plates' substrate
* capacitance off s2d_in, where it would move the rear attenuator's steps.
XCin1 in ga sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCin2 in ga sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XCin3 in ga sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* 300 ohm termination sets the rear divider ratios, same poly as the sections
XRTa ga vb vss sky130_fd_pr__res_high_po w=2.85 l=4.00
XRTb ga vb vss sky130_fd_pr__res_high_po w=2.85 l=4.00

* NMOS pair, 1.8 mA a side at gm/Id near 10
* Each side is two halves, drawn common-centroid. Five 8 um fingers rather than four of
* 10 um, because each finger's gate is contacted at one end only: the shorter fingers give
* back about 0.2 dB of gain with resistance extracted. Fingers under 7 um change model bin.
XMa1 dn ga tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9
XMa2 dn ga tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9
XMb1 dp vb tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9
XMb2 dp vb tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9
XCvb1 vb vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCvb2 vb vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* tail, 53 times the bias diode
XMt tail ib vss vss sky130_fd_pr__nfet_01v8 w=460 l=0.3 nf=46 ad=133.4 as=133.4 pd=946.7 ps=946.7

* PMOS pair on the same current
* XMla takes the input through MIMs and XMlb's gate is bypassed, so the loads add
* transconductance instead of noise. The pair's sources share sp, which keeps the
* drive balanced and the common-mode current into the quad small.
* gm/Id near 8, the gate adds about 0.2 pF to the input
* Each side is two halves, drawn common-centroid.
XMla1 dn gpa sp vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
XMla2 dn gpa sp vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
XMlb1 dp gpb sp vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
XMlb2 dp gpb sp vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* top current source
* A resistor here let sp follow the single-ended input, and the common-mode swing of the
* pair current turned into a differential second-order product (IIP2 about 9 dB lower).
* The common-mode loop drives its gate from a tap just under vcm. 540/0.15 keeps it 0.1 V
* clear of triode at ss_hot, and 0.05 V at the crossings with resistance extracted, where
* the p-diffusion contacts of its strips and of the loads' sources take about 14 mV.
XMtop sp gt vdd vdd sky130_fd_pr__pfet_01v8 w=540 l=0.15 nf=54 ad=156.6 as=156.6 pd=1111.32 ps=1111.32
* 3.6 pF each, large against the 0.2 pF gate
XCpa1 in gpa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCpa2 in gpa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCpb1 gpb vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCpb2 gpb vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* differential load and common-mode feedback
* About 177 ohm a side from each drain to vcm sets the gain. It also keeps most of the
* signal current off the quad's switches, whose resistance bends with the swing.
XRcma1 dn vcm vss sky130_fd_pr__res_high_po w=2.85 l=3.4
XRcma2 dn vcm vss sky130_fd_pr__res_high_po w=2.85 l=3.4
XRcma3 dn vcm vss sky130_fd_pr__res_high_po w=2.85 l=3.4
XRcmb1 dp vcm vss sky130_fd_pr__res_high_po w=2.85 l=3.4
XRcmb2 dp vcm vss sky130_fd_pr__res_high_po w=2.85 l=3.4
XRcmb3 dp vcm vss sky130_fd_pr__res_high_po w=2.85 l=3.4
* 7 pF holds vcm at RF ground. Without it the common-mode part of the
* single-ended drive swings both drains and costs about 2 dB of IIP3 at ss_cold.
XCcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* The PMOS gates sit at 51% of gt and gt at 96% of vcm, which lifts the drains for the
* NMOS pair at ss_hot and leaves sp room for the top source. The 51% tap splits the
* headroom between the top source and the PMOS pair. XRup pulls gt a little towards vdd
* and so sets the drains' level: two 41 um units hold the drains where the 480/0.15 top
* source with two 50 um units had them, because lower drains cost the second-order
* intercept (1.5 dB at ss_cold for 60 mV). With resistance extracted, the PMOS pair then
* keeps 0.052 V at ff on high poly at 85 C, and the top source 0.053 V at ss on low poly
* at 85 C. Same poly as the divider. XMsh opens the divider in power-down, and XRup then
* holds the top source off.
XRup1 vdd up vss sky130_fd_pr__res_high_po w=0.35 l=41
XRup2 up gt vss sky130_fd_pr__res_high_po w=0.35 l=41
XRsh0 vcm gt vss sky130_fd_pr__res_high_po w=0.35 l=4
XRsh1 gt gc vss sky130_fd_pr__res_high_po w=0.35 l=54.8
XRsh2 gc sh vss sky130_fd_pr__res_high_po w=0.35 l=57.2
XMsh sh pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 7 kohm is a compromise. Longer feeds hold the gates near vdd for too long
* after power-down and delay the wake-up, shorter ones load the termination.
XRga gpa gc vss sky130_fd_pr__res_high_po w=0.35 l=6
XRgb gpb gc vss sky130_fd_pr__res_high_po w=0.35 l=6

* output coupling into the quad, bottom plates on the quad side
XCop1 dp outp sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCop2 dp outp sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCop3 dp outp sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCon1 dn outn sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCon2 dn outn sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCon3 dn outn sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* tail bias
XMtd ib ib vss vss sky130_fd_pr__nfet_01v8 w=8.66 l=0.3 ad=2.51 as=2.51 pd=17.9 ps=17.9
* 50 uA is enough for the gate bias
XMc pb ib vss vss sky130_fd_pr__nfet_01v8 w=5.72 l=0.3 ad=1.66 as=1.66 pd=12.02 ps=12.02
* 7.1 um rather than 7 puts a contact at the middle of each strip, where the resistance
* extraction feeds a one-finger device's channel: at 7 um it reads about 200 ohm through
* the p-diffusion, and the mirror's 60 uA drops 14 mV from vdd at ff_hot.
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=7.1 l=0.15 ad=2.059 as=2.059 pd=14.78 ps=14.78
XMpc vb pb vdd vdd sky130_fd_pr__pfet_01v8 w=7.1 l=0.15 ad=2.059 as=2.059 pd=14.78 ps=14.78

* gate bias, replica of one pair device over the tail voltage
XMra vb vb xr vss sky130_fd_pr__nfet_01v8 w=2.28 l=0.15 ad=0.66 as=0.66 pd=5.14 ps=5.14
* 10 kohm holds the tail 0.1 V clear of triode at ss_cold
XRb xr vss vss sky130_fd_pr__res_high_po w=0.35 l=9

* power-down clamps
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMofft ib pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffb vb pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffp pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffl vcm pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends s2d
