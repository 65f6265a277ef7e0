* Tuner fixture around the front end
.subckt fixture src rfin outp outn lop lon vss rif=50

* 75 ohm cable source, noiseless
* ngspice 45 takes a resistor's instance temp as an offset from TNOM in its noise, so temp=16.85
* made 43.85 C at every corner. The noise bench adds the source's 290 K noise itself.
Rsource src port 75 noisy=0

* bond wire, 1 nH with Q of 30 at 1550 MHz
Lbond port bond 1n
Rbond bond rfin 0.32

* pad and ESD estimate
Cpad rfin vss 0.2p

* mixer quad, held on or LO-driven
XMq1 outp lop ifp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMq2 outp lon ifn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMq3 outn lop ifn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMq4 outn lon ifp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* IF ports, the transimpedance stage's virtual ground, 25 to 50 ohm
Rifp ifp ifcm {rif}
Rifn ifn ifcm {rif}
Vifcm ifcm vss 0.6
.ends fixture
