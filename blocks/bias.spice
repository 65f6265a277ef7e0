* Constant-gm bias reference

.subckt bias pd ok ib_lna ib_s2d vdd vss

* Power-down inverter
* minimum devices, it only drives the gp clamp
xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NMOS core
* 10/1 unit runs 50 uA at gm/Id near 10
xm1 gn gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* four units, K = 4 against the diode
xm2a gp gn src vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2b gp gn src vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2c gp gn src vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2d gp gn src vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 1.78 kohm sets 50 uA in each core branch at tt
xr1 src vss vss sky130_fd_pr__res_high_po w=1.41 l=6.5

* PMOS mirror
* 40/1.5 unit carries 50 uA. L of 1.5 keeps each output within 1.5% from 0.4 to 1.1 V at 1.71 V.
* ib_lna sits near 1.3 V, so its outputs have the least margin, 0.08 V at ss with low poly at 85 C.
* Every unit is drawn as two 20/1.5 halves at opposite places of one common-centroid array.
xm3a gn gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm3b gn gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm4a gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm4b gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* LNA bias output
* Two units and a narrower third less the trim sink give 99 uA at tt. M1 then stays within
* 6.67 to 9.5 mA at the five corners, where the core alone would spread it from 6 to 11.5 mA.
xolna1a ib_lna gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xolna1b ib_lna gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xolna2a ib_lna gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xolna2b ib_lna gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* Poly alone moves M1 by a factor of 1.41, which leaves 6% of the 6.4 to 9.6 mA window for
* transistors, temperature and supply. The 37.7 um unit and the 38.4 um sink centre M1
* between ss with low poly at -20 C (9.56 mA) and ff with high poly at 85 C and 1.71 V (6.45 mA).
xolna3a ib_lna gp vdd vdd sky130_fd_pr__pfet_01v8 w=18.85 l=1.5 nf=2 ad=2.733 as=5.466 pd=19.43 ps=38.86
xolna3b ib_lna gp vdd vdd sky130_fd_pr__pfet_01v8 w=18.85 l=1.5 nf=2 ad=2.733 as=5.466 pd=19.43 ps=38.86

* LNA bias trim
* Two units feed the trim diode, and xtrr draws the diode's Vgs over R from them.
* xtrs takes 1.28 times the diode's remainder from ib_lna. What reaches the LNA is then
* 0.38 of the core current plus 1.28 times Vgs over R, which no longer follows mobility.
xotr1a trim gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xotr1b trim gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xotr2a trim gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xotr2b trim gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 30/1 runs 35 uA at tt and never less than 10 uA
xtrd trim trim vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
* 10.4 kohm takes 63 uA at 0.66 V
* Five 7.82 um segments give the 44 um strip's value at 27 C, within 0.5% from -20 to 85 C,
* and are drawn as units beside xr1 and xr2.
xtrra trim trr1 vss sky130_fd_pr__res_high_po w=1.41 l=7.82
xtrrb trr1 trr2 vss sky130_fd_pr__res_high_po w=1.41 l=7.82
xtrrc trr2 trr3 vss sky130_fd_pr__res_high_po w=1.41 l=7.82
xtrrd trr3 trr4 vss sky130_fd_pr__res_high_po w=1.41 l=7.82
xtrre trr4 vss vss sky130_fd_pr__res_high_po w=1.41 l=7.82
* 38.4/1 against 30/1 of the diode
xtrs ib_lna trim vss vss sky130_fd_pr__nfet_01v8 w=38.4 l=1 nf=4 ad=5.568 as=8.352 pd=39.56 ps=59.34

* s2d bias output
* Two units less 2/3 of the trim diode's current give 75 uA at tt. A plain copy of the
* core ran 60% higher with low poly at ss and 85 C, and the s2d pair lost its headroom there.
xos2d1a ib_s2d gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xos2d1b ib_s2d gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xos2d2a ib_s2d gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xos2d2b ib_s2d gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 20/1 in the diode's 10 um fingers
xtrs2d ib_s2d trim vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Power-down clamps
* 1/0.15 pulls the gp line, ten large gates, to vdd within 30 ns
xpdgp gp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum device, gn carries only the diode and a few gates
xpdgn gn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum device, trim has only the diode and the sink gate
xpdtr trim pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start-up
* 1/0.5 pulls gp down against the diode within a few ns
xsu gp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/8 sources 1 to 2 uA, the only static cost of the start-up
xkickp kick pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2/0.5 outruns the pull-up once the core runs, so kick stays near 10 mV at every corner
xkickn kick gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum device, holds kick low in power-down
xkickpd kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Current detector
* one unit copies the 50 uA reference
xdetpa det gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xdetpb det gp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* same width as the degenerated device
xdet1 det gn dsrc vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdet2 det gn dsrc vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdet3 det gn dsrc vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdet4 det gn dsrc vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 1.18 times the core resistor puts the trip at 80% of the final current at tt.
* The square-law ratio of 1.118 trips near 88%, because the devices run in moderate inversion.
xr2 dsrc vss vss sky130_fd_pr__res_high_po w=1.41 l=7.9
* minimum devices, hold det low while starting and in power-down
xdetsu det kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdetpd det pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Output buffer
* minimum inverters, the load is one logic input
xbuf1p okb det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1n okb det vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf2p ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf2n ok okb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Ramp hold-down
* Below about 1 V of supply the PMOS devices are off and det, okb and ok float during a ramp.
* These capacitors hold ok low by coupling until the devices take over.
* 8x8 (0.13 pF) is several times the coupling of the PMOS copy into det
xcdet det vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* 4x4 (32 fF) outweighs the junctions of the minimum inverters
xcokb vdd okb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcok ok vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends bias
