Design notes
============

Each note records a failure met while the front end was designed, with its
cause and the fix. Figures are from ``signoff sim signoff/arofe.toml BENCH
--corner tt`` on the schematics, unless the note says otherwise.

Bias inputs left floating
-------------------------

The first LNA and s2d netlists named their mirror input ``vcas`` and ``vt``
and never used the ``ib`` port, so no bias current reached them and the
chain gain read -80 dB. The port net is now the mirror input in both blocks.

Rear steps grew with frequency
------------------------------

With plain series dividers into the 300 ohm s2d termination, the 3 dB step
read 2.9 dB at 950 MHz and 3.65 dB at 2150 MHz, and the 3 to 4 step fell to
0.56 dB at 2150 MHz. The s2d input (pair gate, wiring and section parasitics)
acts as about 275 fF against the divider's source resistance. A MIM across
each section resistor now matches its time constant to the termination's
(648, 230 and 127 fF for the 3, 6 and 9 dB sections), so the ratio holds at
high frequency. The steps at tt now lie between 2.81 and 3.09 dB.

Input step short of 12 dB
-------------------------

The pi section was first designed for 75 ohm on both sides and gave 11.5 dB
in the chain, because the switch resistance came out higher than the hand
estimate. The legs were resized to 94 ohm shunt and 133 ohm series poly.

Switches more resistive than estimated
--------------------------------------

The through switches read 12.6 ohm at tt and the section switches 37.6 ohm,
against hand estimates of 8 and 25 ohm. At ff_hot they read 14.3 and
42.9 ohm, more than at ss_cold, because mobility at 85 C matters more than
the process corner. The sections were retuned by simulation. The through
switches still cost about 0.7 dB in the input step and are a candidate for
more width once the corners are closed.

Slow gain settling after wake-up
--------------------------------

The first wake run settled in 1.5 us. M1's gate is biased through a large
resistor and sees the input and feedback MIMs (8.9 pF), which gave a 178 ns
time constant with 20 kohm. The rear attenuator's input node was also kicked
below ground through its MIM when the follower woke and bled back through
20 kohm. The gate resistor is now 4 kohm (0.07 dB more noise figure) and the
bleed 5 kohm, and the gain settles 0.50 us after PD falls.

Settling read on a mixing product
---------------------------------

With 16-cycle windows the settling extractor saw a steady 0.5 dB ripple. The
LO-driven quad puts a product at 2 f_LO - f_RF (940 MHz) on its input, 10 MHz
from the tone. The wake bench now demodulates over 95 cycles (100 ns), which
hold whole cycles of 940, 950 and 960 MHz.

Sequencer counted every clock edge twice
----------------------------------------

With bridge thresholds of 0.6 and 1.2 V, the adc_bridge gave X between them,
and Verilog took both 0 to X and X to 1 as rising edges. The code was applied
after 6 cycles. Every bridge now has in_low equal to in_high at half supply.

Co-simulation stopped on a time reversal
----------------------------------------

At four of the five corners the chain and wake runs stopped with "time
reversal in Icarus Shim VPI". ngspice rejected an analog step just after a
clock edge that Icarus had already run past, and the Icarus shim can't run
back. It only reports a step back of more than one Verilog time unit, so the
sequencer now uses a 1 ns time precision (its clock period is 37 ns). The runs
then completed at every corner.

ok floated during the supply ramp
---------------------------------

Below about 0.9 V of supply, ``ok`` rose to 0.6 times vdd because nothing in
the detector conducted. Small MIMs to vss on the detector nodes hold it below
12 mV until the reference runs. The detector's resistor ratio is 1.18 rather
than the square-law 1.118, because the devices run in moderate inversion, so
``ok`` trips at 80% of the final current at tt (78 to 83% over the corners).

Kick extractor passed a dead drain
----------------------------------

The first kick extractor refused a kick only when the drain did not move at
all, so a flat trace with rounding noise gave a ratio and passed. Its pytest
case with a flat signal failed. The extractor now refuses a peak below 1 uV.

Mirror ratio drifted with the finger width
------------------------------------------

M1 was drawn in 10 um fingers and its replica in one 3.75 um finger. The two
widths fall in different bins of the kit's model, so M1's current over the
reference current ran from 83 to 104 over the corners instead of 80. M1 and
M2 now use 80 fingers of 3.75 um, the replica's width, and the ratio stays
between 79.5 and 84.

A Vgs over R reference ran out of supply
----------------------------------------

The first repair for M1's current spread was a Vgs/R loop with a PMOS diode
at L = 1.5 um on top of an NMOS Vgs. At 1.71 V the stack does not fit, and the
loop settled with its gate node stuck at vdd. It was replaced by a trim in the
bias block: a diode with a resistor across it, fed from the constant-gm core,
whose 4/3 mirror is taken from ``ib_lna``. M1 then stays between 6.9 and 9.3 mA
at the five corners (``lnaop``).

Follower sinks limited IIP3 at the slow corners
-----------------------------------------------

Longer sink devices (L of 0.3 and 0.5 um) and wider followers did not raise
the LNA's IIP3, because the distortion came from M4's signal current, not from
the sink's output conductance. The M4 sink's gate is now driven from g1, which
moves against ``out``, through a 15 um MIM and 10 kohm. The sink then carries
much of the load current, which gives 2 to 3 dB of IIP3 and lowers the noise
figure by 0.2 to 0.3 dB. The followers and the cascode are nfet_01v8_lvt, so
the sinks keep at least 0.17 V above Vdsat under mismatch at 1.71 V.

M1 close to its Vdsat at ss
---------------------------

Raising Rc first lifted ``ib`` to 1.41 V, which left the bias PMOS outputs
0.07 V above Vdsat at ss_hot and slowed the bias start-up to 171 ns. With the
lvt cascode, Rc of 3.5 um keeps M1 0.3 V above Vdsat at ss and ``ib`` near
1.3 V, and the start-up takes 118 ns at worst.

Gain margin with the new M1
---------------------------

With the 80-finger M1, C2 of 8.7 um left 10.2 dB of gain margin at ss_cold with
the input open. C2 is now 7 um (0.1 pF), which gives 12.3 dB.

The driven PMOS pushed common-mode current into the quad
--------------------------------------------------------

With the s2d's PMOS loads turned into a pair whose gate takes the input, and
both PMOS sources tied to vdd, the driven device put half of its signal current
into the quad as common mode, where the switches turned it into differential
distortion (IIP3 -11.2 dBm at ss_cold). The PMOS sources now share a node fed
through 68 ohm, which balances the drive.

The s2d drains' common mode moved at RF
---------------------------------------

The common-mode part of the single-ended drive swung both drains, because the
load centre tap only fed the PMOS gates. A 7 pF MIM from the tap to vss holds it
at RF ground and gives about 2 dB of IIP3 at ss_cold.

The s2d pair ran short of headroom at ss_hot
--------------------------------------------

With the PMOS gates at the drains' common mode, the drains sat low and the NMOS
pair kept 0.11 to 0.16 V above Vdsat at ss_hot. A res_high_po divider now sets
the gates 31% below the common mode, opened by an nfet in power-down so that it
draws nothing there, and the pair keeps 0.23 V.

S11 at the fast, high-poly crossings
------------------------------------

With ff devices and high poly and MIM, S11 read -6.56 dB at 2150 MHz and
85 C, against -7.04 dB at the worst sign-off corner. The crossing has less
capacitance at rfin than ff_cold, so the miss came from the resistive part.
The constant-gm bias holds gm times R, so the loop gain stays put while RF
itself rises with the poly, and the input resistance reached 117 ohm. Runs
with single parts changed showed that the feed-forward MIM (about 150 fF) and
att_in (about 160 fF) cost the same at every corner. RF is now 1.75 um long
instead of 2.69 um, and the input coupling has six units instead of four,
because the shorter RF left the 950 MHz end short at the low-MIM corners. S11
now reads -8.05 dB at worst (ff_cold, ``signoff run signoff/arofe.toml`` of
2026-12-23) and at least -8.14 dB at every crossing (``make crossings`` of the
same day).
The LNA's IIP3 share rose above its budget too, at some cost in gain, noise
figure and the loop's gain margin.

The input step and the 3 to 4 step after the shorter RF
-------------------------------------------------------

The shorter RF lowered the LNA's input resistance, which the unmatched input
pi sees, so the 12 dB input step rose by about 0.13 dB. With it the 3 to 4
step (the input step less the rear 9 dB section) reached 3.45 dB at ss_cold and
3.51 dB under mismatch, past the 3.45 dB budget, while the input step still
read 11.74 dB at the slow, low-poly crossing at 85 C. att_in's shunt legs are
now 0.04 um shorter (2.97 and 3.04 um units), which lifts its step to at least
11.78 dB at every crossing, and the rear 9 dB section is larger (XR9 7.5 um,
498 ohm, and XC9 16.06 um), which moves about 0.17 dB from the 3 to 4 step into
the 2 to 3 step. The steps then read 2.74 to 3.32 dB at the corners and 2.72
to 3.37 dB under mismatch (``signoff sim signoff/arofe.toml steps``,
2026-12-23). A first fit of the input step, 0.12 um shorter legs, met the
crossings with more margin but, together with the shorter RF, left too little
room for the 3 to 4 step.

M1's current at the poly crossings
----------------------------------

M1 ran 9.64 mA with ss devices and low poly at -20 C, over its 9.6 mA row.
Split by cause, the poly alone moves M1 by a factor of 1.41, because both trim
terms follow about 1/R and the core follows closer to R^-1.5. That leaves
little of the 1.5 window for temperature, devices and supply. The third LNA
bias unit is now 37.7 um wide instead of 40 um and the trim sink 38.4 um
instead of 40 um, which leaves the trim diode, its resistor and ib_s2d as they
were. M1 then reads 9.56 mA at that crossing (``make crossings`` of
2026-12-23) and 6.45 mA with ff devices and high poly at 85 C and 1.71 V
(``signoff sim`` of lnaop on a scratch copy of the crossings configuration),
within the row by 0.5% and 0.75%. A
spread of about 1.48 is the best that these two sizes can reach.

The s2d pair at the crossing of slow devices and low poly
---------------------------------------------------------

At ss devices with low poly and MIM, 85 C and 1.71 V, the s2d pair kept only
0.018 V above Vdsat. ib_s2d was a plain copy of the constant-gm core, so it ran
150 uA there against 94 uA at ss_hot. The slow PMOS loads then needed 64 mV more
Vsg over a 55 mV larger drop in XRtop, and the 0.69 gate divider passed the
loss to the drains. Lowering the tail replica's resistor or lifting the divider
only moved the margin onto the tail at ss_cold or the PMOS at the fast
crossing. ib_s2d is now two units less 2/3 of the LNA trim diode's current, so
it follows mobility less, and the tail diode is narrower to hold the tail at
3.6 mA at tt. The margin there is 0.117 V, and at least 0.117 V at every
crossing (``signoff sim crossings/crossings.toml lnaop``, 2026-12-23).

Wake-up slowed by the s2d gate feed
-----------------------------------

After power-down the PMOS gates start at vdd and were held there by a 40 kohm
feed into 3.8 pF, while the tail pulled the drains to 0 V, so the gain settled
in 0.7 us at the ss corners. The feed is now 7 kohm, and the wake-up takes
0.5 to 0.6 us again.

The input step spread over the corners
--------------------------------------

The through switch's 7.7 to 16.7 ohm swing moved the through loss by 0.5 dB,
while the matched pi section cancelled its own switch drift, so the 12 dB step
spread from 11.71 to 12.34 dB. The pi is now deliberately unmatched: large
shunt switches and a series switch at the 45 ohm row make its loss move with
the through switch, and a 0.28 pF MIM across the pad-side shunt leg removes the
remaining slope.

The rear 9 dB section was under-compensated at ff
-------------------------------------------------

Measured alone, the input step was flat within 0.1 dB, so the 0.56 dB slope of
the 3 to 4 step came from the rear 9 dB section. Its compensation MIM moves
with the capacitor corner while the s2d gate capacitance moves the other way.
A MIM switched onto the rear output whenever the through path is off makes
the section's load mostly MIM, so it tracks the compensation.

Switches sized at the wrong corner
----------------------------------

The switches had been sized at ss_cold, but mobility at 85 C makes them 1.35
times more resistive at ss_hot, which failed the switch rows. They are sized at
ss_hot now.

Hard-driven switch gates loaded the signal
------------------------------------------

A minimum inverter holding a switch gate turns the channel and junction
capacitance into a resistive load, which cost 0.13 dB of noise figure at rfin
and 0.18 dB of rear through loss. Each gate is fed through 22 kohm.

The blocks redesigned in parallel broke the steps
-------------------------------------------------

The LNA, the s2d and the attenuators were each repaired against the others'
old versions. Together every row held except the steps: the new s2d input
(about 340 fF against 185 fF) made the 9 dB rear section give about 10 dB, so
the 3 to 4 step fell to 1.5 to 2.1 dB. The rear sections and their
compensation and load MIMs were set again against the combined chain.

Layout: the cascode node shorted to vss
---------------------------------------

The first LVS of the LNA merged ``cn`` and ``g1`` into vss. The metal2 risers
that tie M1's source bar to the vss rail had been drawn up to the sink rows,
across both cascode bars. They now stop at M1's source bar. The two halves of
M1 and M2, split around their replicas, also needed a metal2 bridge for
``cn`` under the replica, or netgen saw two cascode nets.

Layout: dummy resistors on the input bus
----------------------------------------

The first att_in layout put vias on the dummy resistors at the ends of the pi
row like on the others, and the ``in`` bus ran over the left dummy. Since the
dummies are tied to their guard rings, ``in`` was shorted to the substrate.
Dummies now get no vias.

Benches that named devices failed on the extraction
---------------------------------------------------

An extracted netlist numbers its devices and splits each finger into a device
of its own, so the operating-point bench, which probed ``xm1`` and the like,
and the stability bench, which cut s3 at instances named ``XCF`` and ``XC2``,
could not run on the drawn LNA. The operating-point bench now finds each
device group by its model, gate and channel nets and sums or takes the worst
over the fingers, and the stability bench cuts s3 at every MIM on it. The
internal nets that the benches use are labelled in the layout.

READY rose before the gain had settled
--------------------------------------

READY followed the code by 4 clock cycles (148 ns). In the wake runs of
``signoff run signoff/arofe.toml`` of 2026-12-23 at ss_cold and ss_hot the 950 MHz gain came within 0.5 dB of its
final value 0.59 and 0.60 us after the release of PD, about 0.05 us after
READY. The gain after a code change settles through the rear coupling MIM and
the s2d gate feed, which are slowest at ss. READY now follows the code by 8
cycles (296 ns), at the 19th rising clock edge after PD falls.

Source noise at 43.85 C
-----------------------

The model's noise figure, a cascade of the blocks' noise matrices behind a
290 K source, sat 0.10 to 0.16 dB under the noise bench at every corner. Runs
of a lone resistor showed the cause: ngspice 45 takes a resistor's instance
``temp`` as an offset from TNOM when it computes the resistor's noise, so the
fixture's ``temp=16.85`` made the 75 ohm source noisy at 43.85 C at every
corner, and the bench's noise figure was high by that amount. The source
resistor is now noiseless, and the noise bench adds the 290 K source noise in
its formula, NF = 1 + inoise^2 / (4 k T0 Rs). The bench and the model then
agree to 0.001 dB (``signoff sim signoff/arofe.toml noise model --corner tt``,
4.62 to 5.08 dB).

Model noise runs checked against a blind termination
----------------------------------------------------

Each block's noise matrix is solved from runs with the ports open and closed
by two terminations, and a third termination checks the result. The check was
first scaled to the open-circuit output noise, which is tiny for the fixture
(only the bond wire's 0.32 ohm), so it failed on a correct run. It is now
scaled to the largest term of each equation. The first third termination,
30 ohm, lay in line with the 300 ohm one for a real Z11, so a wrong
capacitive run passed unseen. It is now 30 ohm with 3 pF.

The 3 dB section's resistor barely sets its step
------------------------------------------------

The planted fault halves the series resistance of att_rear's 3 dB section
(four poly units in parallel instead of two, 62 ohm for 123 ohm). Halving the
units' length took the section only to 80 ohm, because the contact heads do
not scale. Even halved, the section's resistor moves the step from 3.0 dB to
about 2.5 dB at tt, because in the band the section's MIMs carry most of the
current. The fault fails the step rows at ff_cold only, where the lowest step
reads 2.37 dB for the 2.4 dB limit, in the transistors and in the model alike
(the faults check of ``signoff run signoff/arofe.toml`` of 2026-12-23).
The design keeps this property, since it makes the steps depend on MIM ratios
that match well.

Band sweep deck wrote no file
-----------------------------

The first band sweep wrote each code's result with ``write
sweep_code$&code.raw``, which ngspice read as a variable named ``&code.raw``
and stopped on. The deck now writes ``sweep_code{$&code}.raw``.

Every mixed run read as schematic
---------------------------------

The sign-off's values file names the netlist of a figure schematic whenever
any block of its bench has no layout, and att_rear, s2d and bias are never
drawn. Taken as it stands, every figure of the datasheet would have read
schematic although att_in and the LNA were extracted. The datasheet generator
reads each run's ``cells.spice`` instead and calls a figure extracted where
att_in or the LNA came from their layouts.

Flow reports that could not tell a miss from a pass
---------------------------------------------------

The sequencer's first flow bench read the router's DRC report and the flow's
final timing report. The DRC report is empty when routing is clean, so an
empty file could not be told from a missing result, and the final report gives
one worst slack over both Liberty corners, so a corner that was never loaded
would go unnoticed. The bench now reads the router's final violation count
from the route stage's metrics, and a hook at the final stage writes the worst
setup and hold path of each corner, with its units line, for the parser. Both
parsers fail on a missing corner, a missing count or a slack whose sign
disagrees with its MET or VIOLATED label.

Tie cells beside other cells
----------------------------

Synthesis gives the sequencer two conb_1 tie cells, for the constant inputs of
the first synchroniser stages. The flow pads them by one site on each side
before every legalisation (detailed placement, clock tree and global route),
because conb_1 beside some cells breaks the kit's npc.2 rule.

IIP3 shares at the slow corners, attempts
-----------------------------------------

The LNA's own IIP3 share rose from -7.7 to 0.8 dBm at ss_hot, and the share at
the s2d input from -7.7 to 0.5 dBm, and at ss_cold they read 0.97 and 0.77 dBm, short of their +1 dBm budget at
the two slow corners.
These attempts were run on the LNA at the five corners (``signoff sim`` of
``iip3``) and did not close the last 0.2 to 0.5 dB:

1. Follower sinks at L of 0.3 and 0.5 um: no gain at tt, and 1 to 2 dB worse
   at ss.
2. Followers widened to 400 um: slightly worse than 200 um.
3. The feed-forward also onto M3's sink: s3 became cleaner but the drain
   worse, with no net gain.
4. RL 25% larger with more current in the PMOS source: 0.24 dB more gain at
   ff_cold but 1.1 dB less IIP3 at ss. Rejected.

The shares were met once RF was shortened for S11 (see S11 at the fast,
high-poly crossings). The mechanism was not traced further.

Open against the budgets
------------------------

These are design targets of the architecture, not limits, and they stay in
``signoff/pending``. Figures are from ``signoff run signoff/arofe.toml`` of
2026-12-23 at commit 4da1090, with att_in and the LNA extracted.

- Gain at code 0 is 11.26 dB at worst (ff_hot) against the 11.5 dB target.
  The shorter RF that holds S11 at the crossings took 0.8 dB there, and the
  s2d trim 0.3 dB.
- Noise figure is 5.0 to 5.4 dB at tt against the 4.5 dB target, and 6.70 dB
  at worst against 6.2 dB.
- S11 is -9.2 dB at tt against the -10 dB target. The worst corner reads
  -8.05 dB and meets its -8 dB target.
- The steps read 2.78 to 3.20 dB at tt and 2.74 to 3.31 dB at worst, just
  outside the 2.8 to 3.2 and 2.7 to 3.3 dB targets.
- The LNA loop's gain margin is 10.78 dB at ss_cold against the 12 dB target.
- Supply power is 30.5 mW against the 28 mW target (the limit is 32 mW).

Second-order intercept of the s2d
---------------------------------

The first IIP2 runs (``signoff sim signoff/arofe.toml iip2``, tones at 1000 and
1100 MHz) gave +2.1 dBm at tt and -2.7 dBm at ss_cold, against +7.2 and
+5.2 dBm from the input step, the LNA and the rear attenuator alone (the
share at the s2d input). The s2d and the quad took 5 to 8 dB off. The LNA's
product and the s2d's add nearly in phase at every corner but ff_hot, where
they partly cancel.

A deck of the s2d alone with the fixture's quad, driven through 40 ohm with
tones of 40 mV at tt (a working deck, not kept), showed the mechanism. The
PMOS pair's sources sat on 68 ohm of poly, so sp followed the input's common
mode and the pair current swung with it. That swing modulates the pair's
transconductance against the differential drive, which is a differential
second-order product, and it puts a common mode on the quad's input that
the quad's switches turn into one too. With the quad replaced by 90 ohm
resistors the product fell by 6 dB at tt and 9 dB at ss_cold, so the quad
carries about half of it.

Attempts, each recorded with the chain's IIP2 at ss_cold, its worst corner:

1. A PMOS current source (480/0.15) under the pair in place of the poly, its
   gate driven by the common-mode loop from a tap at 96% of vcm, the pair's
   gates moved from 69% to 52% of vcm to leave it 0.11 V of saturation
   margin at ss_hot. The s2d's own product fell by 9 dB at tt and 7 dB at
   ss_cold. The chain reads +5.3 dBm at tt, +0.8 dBm at ss_cold, +2.1 dBm at
   ss_hot, +8.7 dBm at ff_cold and +20 dBm at ff_hot (``signoff sim
   signoff/arofe.toml iip2`` at the five corners, att_in and the LNA
   extracted). Kept.
2. MIMs of 30 to 150 fF from the NMOS gate to both drains, to cancel the
   common-mode current that the tail and source capacitances leak: the phase
   of the product turned, its size did not change (within 0.8 dB at ss_cold),
   and every femtofarad loads s2d_in. Rejected.
3. The tail and top capacitances halved (tail 230/0.3 in place of 460/0.3,
   top 320 um): no change at ss_cold. A tail of 230/0.15 gained 2.9 dB
   there, but only because its current fell by 12% at ss_cold while it rose
   by 12% at ss_hot, which moves the gain and the noise figure. Rejected.

After these attempts the s2d's side at ss_cold is about +8.8 dBm referred to
the input, and the front share is +5.2 dBm, so the row misses by 0.6 dB
there. The rest of the product is the quad's and the common mode that the
tail and top capacitances still leak. The LNA's own product, +5.0 dBm at its
output at ss_cold, was not attacked, because the LNA is drawn.

With all five blocks drawn the chain read -0.21 dBm at ss_cold (commit
218ca05), and after the s2d's gate pull-up of "The s2d's PMOS devices at the
crossings" it reads -0.65 dBm at ss_cold and +0.98 dBm at ss_hot, the front
share at least +4.75 dBm (``signoff run signoff/arofe.toml`` at commit
d6d0f4a). The row stays in ``signoff/pending`` with these attempts on it.

IIP2 budget
-----------

The LNA's product and the s2d's add in phase at the slow corners, so the
budget adds their amplitudes: 1/sqrt(IIP2) of the chain is the sum of
1/sqrt(IIP2) of the front (the share at the s2d input) and of the s2d side,
in milliwatts. The front share must be at least +4.5 dBm, its row
``iip2_rear_share``, which leaves the s2d side at least +11.8 dBm for the
chain's +1.37 dBm.

Layout: the drawn s2d input cost the steps and the 25 ohm gain
--------------------------------------------------------------

With the s2d drawn, the 3 to 4 step at ff_hot fell from 2.82 to 2.31 dB and the
gain with 25 ohm IF ports to 9.83 dB. The input MIMs' bottom plates sit on
``ga`` (53 fF) and the PMOS-gate MIMs' on ``gpa`` (37 fF), away from s2d_in as
planned, but both nodes hang on several picofarads of MIM against only 300 ohm
and a 0.2 pF gate, so their capacitance appears at s2d_in almost in full. The
first ``gpa`` route added 58 fF more. The PMOS-gate capacitor now sits over the
stack, which shortened ``gpa`` to 57 fF in all. The rear sections and load MIM
were fitted again against the extracted chain, from the change of every step
at the five corners with each size, and the s2d loads went from 2.5 to 3.4 um,
which raises the s2d's differential load without moving its DC levels. The
steps then read 2.72 to 3.28 dB and the 25 ohm gain 10.31 dB at ff_hot
(``signoff sim signoff/arofe.toml steps`` and ``sparam --at rif=25``).

Layout: the drawn rear attenuator moved the steps
-------------------------------------------------

The fringe between the MIMs' plates adds about 4.5% to every section MIM, and
the bottom plates and wiring load the section nodes. With att_rear drawn the
3 to 4 step reached 3.48 dB at ss_cold and the 1 to 2 step fell to 2.67 dB at
ss_hot. The bottom plates face the section nodes and the load switch, so the
s2d input carries only top plates and wiring, and the sections were fitted
again. 37 and 65 um switches split into 3 and 6 fingers fell off the 5 nm grid
and now have 4 and 5 fingers.

Layout: bias start-up slowed by the kick node
---------------------------------------------

The drawn bias block first started 138 ns after the release of PD at tt,
against 93 ns on the schematic. The ``kick`` node is charged by 1 to 2 uA and
had picked up about 16 fF of wiring. Shorter tracks, and the small pull-up in
its own n-well beside the NMOS devices, brought it to 112 ns at tt and 146 ns
at ss_hot, under the 300 ns row (``signoff sim signoff/arofe.toml startup``
with the bias extracted). The start-up fault now also cuts the device's
via in the layout, since the chain simulates the drawn block.

The halved rear resistor barely moves the drawn steps
-----------------------------------------------------

The planted fault that halves the 3 dB section's resistance was caught by the
step rows at ff_cold only (2.37 dB) before the section was drawn. On the drawn
and refitted chain the section's MIMs carry even more of its current, and the
fault was run again by the sign-off's faults check. The patch now halves the
drawn resistor row as well as the schematic.

Transient benches past the sign-off's run limit
-----------------------------------------------

With all five blocks extracted the netlists carry every finger and every
wiring capacitor of the s2d and the bias block, and the long transients slowed
several times. In the clean-clone run of ``.ci/run`` at commit 3eb9aea the
iip3 runs took about 20 minutes a corner and the wake runs at tt and the slow
corners passed the sign-off's default limit of 30 minutes a run, which fails
the row. The wake and chain benches were then allowed 120 minutes a run, and
iip3, iip2 and the model 60. CI on that commit ran for 87 minutes (5230 s)
before it stopped on the crossings configuration (next notes). See "Every
finger a device" for the fix; the longer run limits are gone again.

Every finger a device
---------------------

Magic extracts each finger of a multi-finger transistor as a device of its
own. The five drawn blocks held 595 transistors where the schematics hold 68
(the LNA alone 272, the s2d 166 counting dummies), and each is a full BSIM4
evaluation at every time point. The iip2 bench at tt took 171 s on the
extraction against 29 s on the schematics (``signoff sim`` of one run, one
thread each, at commit a0c76ce). The transient benches on eight cores then set CI's length.

Fingers that share all four nets, the model, the width and the length are
one transistor in parallel. ``arofe.merge`` writes each such group once, with
``m`` (ngspice copies the device exactly) and ``mult`` (the kit scales the
mismatch by 1/sqrt(w l mult), so a group keeps the mismatch of its fingers
together), and with the mean of the fingers' drain and source areas, which
keeps the junction totals. Capacitors, resistors and MIMs pass through, so the
wiring capacitance is Magic's own. The 595 fingers become 96 device lines. The
chain configurations (``arofe.toml``, ``arofe_crossings.toml``) simulate that
netlist through ``extracted``, and each block's own configuration still checks
and simulates Magic's unmerged one. The same iip2 run gave 4.4883 dBm on the
merged netlist and 4.4884 dBm on the unmerged one, in 35 s (commit 0a470f0).
The first merge stopped on the bias block, whose dummy fingers carry source
areas that Magic writes with a scale letter (``ps=1.07734k``); the merge now
reads them with the package's SPICE number reader. tests/test_merge.py
runs a case of seven fingers through ngspice both ways and finds the operating
current and the 1 GHz input admittance equal to 1e-6.

The s2d's PMOS devices at the crossings
---------------------------------------

CI on the drawn core failed the crossings row of saturation margins: the s2d's
PMOS pair kept 0.031 V at ff, 1.89 V, 85 C on high poly (``x_ff_high_rc_hot``),
against 0.05 V. The PMOS current source under the pair (first IIP2 attempt)
had not been run at the crossings. The margins share one budget. The common
mode of the drains, vcm, sits where the top source's gate, a tap at 96% of
vcm, gives it the tail's current, so vcm rises as the PMOS threshold falls.
The pair's gates sit at 52% of vcm, so the pair keeps about its threshold less
0.48 vcm, which is least at fast, hot devices on 1.89 V, and the top source
keeps the rest of vdd above its source, which is least on slow devices with
the larger currents of low poly (0.051 V at ``x_ss_low_rc_hot``). Moving the
pair's gate tap only trades one for the other. Lowering vcm widens both, at the
cost of the NMOS pair's headroom.

- A 60 um pull-up from vdd to the top source's gate, with the tap at 8 um: 0.070
  and 0.072 V at the two crossings (``signoff sim`` of lnaop at commit 751363a), but vcm fell by about 60 mV and the chain's
  IIP2 at ss_cold by 1.8 dB, to -2.02 dBm (``signoff run signoff/arofe.toml``
  at commit 751363a). Rejected.
- The top source twice as wide (960 um): the NMOS pair gained 0.05 V at
  ss_cold, but the PMOS pair fell to -0.004 V at the crossing, and IIP2 at
  ss_cold fell by 0.8 dB on the schematics (``signoff sim --schematic`` of
  lnaop and iip2 on commit 0a470f0 with the size changed in a scratch copy), so the headroom is not the whole
  of the s2d's second-order product. Rejected.
- Kept: a 100 um pull-up in two 50 um units, the same poly as the divider, which
  lowers vcm by about 20 mV. The PMOS pair keeps 0.060 V at
  ``x_ff_high_rc_hot``, the top source 0.056 V at ``x_ss_low_rc_hot``, and
  every device at least 0.098 V at the five corners (``signoff sim`` of lnaop in
  both configurations at commit e645b53). IIP2 reads -0.65 dBm at ss_cold and
  +0.98 dBm at ss_hot, against -0.21 and +1.38 dBm before
  (``signoff sim signoff/arofe.toml iip2`` at the five corners, same commit).

Records that called the drawn chain half schematic
--------------------------------------------------

The band sweep and model records named the extracted blocks and then added
"the other blocks from their schematics" whatever was left, and the model
record said "att_in and the LNA extracted" in fixed words. With all five drawn,
the first regenerated sweep read "att_in and att_rear and bias and lna and s2d
extracted and the other blocks from their schematics". Both generators now
read each run's cells.spice for the blocks that were not extracted too, and
say "every block extracted" when there are none (tests/test_sweep.py).

Layout: Magic rule errors in the first drawings
-----------------------------------------------

The first drawings of the three blocks failed Magic's rules. In the bias block
a placement helper added the row position twice (843 metal2 spacing errors),
and devices with a gate contact on one side only are drawn 0.155 to 0.18 um
off their placement point, so the gate straps missed their pads. In the s2d
the unused gate pad of the one-finger 0.3 um devices was under the metal1
minimum area, and the metal3 drops stopped 0.5 um short of the MIM bottom
plates, whose edge lies 0.2 um outside the capacitor. In att_rear the via3
pads of the output bus sat 0.94 um from a capacitor top plate where 1.34 um is
needed. Each was mended in its script, and ``signoff run`` of each block's
configuration ends SIGNOFF PASS.

Wiring drawn for LVS, signed off on capacitance
-----------------------------------------------

Every block was first drawn to pass LVS and signed off on Magic's
capacitance-only extraction, which gives a wire no resistance. Each finger met
its strap through one via1, the straps were 0.26 to 0.4 um of metal2, and the
supply pins 1.0 by 0.3 um of metal2. Extracted with resistance (``parasitics =
"rc"``), the landed blocks read an LNA gain of 6.38 dB at ff_hot, an s2d gain
of -1.59 dB at ff_cold, an input step of 9.78 dB and a 3 dB rear step of
1.79 dB, and the whole chain 3.97 to 7.74 dB of gain and 11.8 to 14.0 dB of
noise figure at tt (``signoff sim signoff/arofe_rc.toml sparam noise steps
lnaop --corner tt`` at commit 3b048fe). The cause was the sign-off, which could
not see what the wiring costs. Every block's configuration now extracts
resistance, ``signoff/arofe_rc.toml`` holds the chain's small-signal rows on the
five resistance extractions, and every block was redrawn by the rules of the
next note.

Wiring drawn for its currents
-----------------------------

Each source and drain strip carries a via1 column and a metal2 strip over its
whole finger (``fingers`` in layout/common.tcl), and metal3 straps cross the
strips of one net with a via2 column on each (``strap3``). Supplies and
grounds run on stacked metal with via arrays, at no more than half the
technology LEF's density at 90 C. The pins sit where the current enters,
because the extraction's port node is the label's place.

In the LNA, shorting one net's wire resistors at a time in the extracted
bench showed where the gain went. The first redraw (metal3 straps, metal5 vss
plane over M1 and the sinks, metal4 and metal5 vdd rail) gave 8.93 dB at
ff_hot. Tying the transistors' bodies to the vss pin in that netlist gave
1.1 dB more, because M1's and M2's guard rings reached vss only through the
local interconnect, so RF current in the body moved the bulk. Both rings now
carry metal1 on three sides and drop to the vss plane through via stacks,
which gave 9.88 dB. A metal2 strap with a via1 row over both gate bars of M1
gave 10.05 dB. The feedback capacitor moved above M2b, because M1b's metal3
straps now ran under its old place.

M1's source contacts
--------------------

The wiring from the LNA's vss pin to M1's 80 sources reads 0.625 ohm with
every source tied, against the 0.5 ohm target. Of that, 0.54 ohm is in the
resistors that Magic puts between each terminal and its strip (the diffusion
contacts at 185 ohm a cut, one column of about 11 on each 3.75 um strip), and
the metal from the strips to the pin is under 0.1 ohm. The kit's generator
draws one contact column on each strip at this gate length, so the target
cannot be met by wiring. It stays in ``signoff/pending`` with its figure, and
RL is 88 ohm instead of 86 ohm, which wins back the gain that the 0.625 ohm
costs (lna_gain 10.17 dB at ff_hot with resistance, ``signoff run
signoff/lna.toml``).

Merged netlists extracted with resistance
-----------------------------------------

``make merged`` extracted each block through its own configuration, which now
sets ``parasitics = "rc"``. The extraction then gave every finger terminal a
node of its own, no two fingers shared their nets, and the merge would have
left the transient configurations on the unmerged netlists. The merged
netlists now come from layout/extract.toml, a configuration of the five drawn
blocks with capacitance only, which no sign-off runs.

Device groups not found on a resistance extraction
--------------------------------------------------

The operating-point bench found no M1 on the resistance extraction, because
each terminal there is a node ``NET__LABEL`` of its own. It now compares the
net before the double underscore (tests/test_lnaop.py). The same bench prints
each block's largest rail drop on those netlists (``--rails``), from an
operating point at every corner, as the row ``rc_rail_drop``.

Second-order intercept of the LNA
---------------------------------

The LNA's own product was analysed at ss_cold on the drawn chain with the
redrawn LNA, in scratch copies of one iip2 run (``signoff sim
signoff/arofe.toml iip2 --corner ss_cold`` at commit 3d6576a, each device
changed in the copy's netlist). Referred to the input at the LNA's output it
read +4.21 dBm, and the chain -0.83 dBm.

| Change | At the LNA output | At the s2d input | Chain |
|---|---|---|---|
| none | +4.21 dBm | +4.44 dBm | -0.83 dBm |
| feedback follower sink at 2.0 mA, not 1.5 mA | +5.39 dBm | +5.65 dBm | -0.12 dBm |
| feedback follower sink at 2.5 mA | +6.06 dBm | +6.35 dBm | +0.26 dBm |
| output follower sink at 4.0 mA, not 3.2 mA | +4.91 dBm | +5.16 dBm | -0.41 dBm |
| positive-feedback capacitor halved | +4.75 dBm | +4.99 dBm | -0.51 dBm |
| cascode 1.5 times wider | +4.42 dBm | +4.66 dBm | -0.75 dBm |
| sink feed-forward capacitor removed | +4.12 dBm | +4.32 dBm | -0.43 dBm |

The product comes mostly from the feedback follower, whose current swings with
the RF, C2 and the feedback MIM that it drives, and then from the output
follower. The cascode and M1 play a small part. The positive-feedback
capacitor sets the gain at 2150 MHz and the loop's gain margin (10.52 dB at
ss_cold), so it was not cut. Attempt 4, on the LNA side: the feedback
follower's sink has 20 fingers in place of 15 (2.0 mA). Kept. It costs
0.9 mW, and power reads 31.3 mW at tt against the 32 mW limit, which leaves no
room for 2.5 mA or for the output follower's 4.0 mA together. The chain reads
-0.14 dBm at ss_cold and the share at the s2d input +5.73 dBm (``signoff sim
signoff/arofe.toml stability iip2 --corner ss_cold`` at commit 21f12d1), so the
row stays in ``signoff/pending``.

Switch widths that the extraction connects through 87 ohm
---------------------------------------------------------

At some finger widths (8.4, 8.8, 9.0, 9.6, 10.4 and 13 um, and even finger
counts at 9.5, 11 and 19 um) Magic's resistance extraction joins the terminal
of one outer strip through about 87 ohm, in a lone device as in the blocks.
The first att_in redraw lost about 0.07 dB of its step that way. Each switch
width of both attenuators was extracted alone before use. The through switches
are 9 fingers of 8.45 um, att_in's shunt at the LNA 5 of 11.2 um, its series
switch 3 of 8 um, and att_rear's load switch 10 of 6.5 um. att_in's shunt at
the pad is 5 fingers of 9.2 um (46 um, not 44 um), because that leg's contacts
and wiring add about 7 ohm and the step had moved down.

Switch contacts in the attenuators' paths
-----------------------------------------

The extraction counts about one 185 ohm contact per 0.4 um of strip, so each
side of a switch costs about 150/W ohm (W in um). att_in's through path keeps
about 4 ohm of contacts, which costs about 0.25 dB of the chain's gain and noise
figure at tt, and att_rear's through path 0.15 to 0.29 dB of gain (wire
resistors of each block set to zero in ``signoff sim signoff/arofe_rc.toml
sparam noise --corner tt``). The contacts also lowered the rear 2 to 3 step, so
the 9 dB section's MIM is 16.06 um (was 16.24 um), which brings the chain's 3
to 4 step at tt from 3.06 to 3.18 dB down to 2.96 to 3.05 dB. att_rear's out bus
stays 1 um of metal4, because 2 um of metal4 and metal5 added 13 fF to vss at
the s2d input.

Resistor heads counted twice
----------------------------

A resistor's head, covered by a via1 array, still reads 2.66 ohm from its metal2
to the resistor terminal for a 5.73 um head (4.24 ohm with three via1), and
about 28 ohm for a 1.41 um head in the bias block (52 ohm with one via1). The
kit's res_high_po model holds its own end resistance, so the extraction counts
the head again. In the bias block the source resistor's head alone costs
0.59 uA of ib_lna at ss_hot. The rail drop of ``rc_rail_drop`` is read at the
transistors' terminals, because a resistor's extracted terminal lies past its
own head.

Bias block tracks
-----------------

With metal2 now running up every strip of the bias block, its tracks moved to
metal3 and its risers to metal4. The first drawing broke the 1.34 um spacing of
other nets' metal3 from a MIM top plate (capm.11) twice, once at a top-plate
via3 and once at the notch of a vss strap narrower than its bottom plate. A
riser of 1.2 um under a 0.6 um track took only two via3 cuts, each at 0.36 of
the LEF figure, so the supply risers are 2.0 um. ``bias_lna_current`` reads
82.96 uA at ss_hot with resistance against 81.35 uA before (``signoff run
signoff/bias.toml``), and the start-up 113.2 ns at tt.

Supply and ground paths
-----------------------

Each path runs from the block's pin to its transistors. Currents are at ff_hot
from an operating point of the block's own bench, or of lnaop on the chain, on
the resistance extraction. The ratio is the path's density at its narrowest
point against the technology LEF's figure at 90 C, so the drawing rule is 0.5.
The drop is the simulated largest drop at a transistor terminal (``rc_rail_drop``
of ``signoff run signoff/arofe_rc.toml``, and each block's own operating point),
diffusion contacts included.

.. list-table::
   :header-rows: 1

   * - Block and path
     - Current
     - Narrowest width
     - Cuts at the narrowest point
     - Ratio
     - Drop
   * - LNA vdd pin to RL
     - 7.9 mA
     - 2 um rail of metal4 and metal5, 16.5 um metal2 plate
     - via2 and via3 arrays of 16.3 by 1.2 um, via1 array on each head
     - 0.23
     - 8.7 mV
   * - LNA vdd pin to the PMOS source and both followers
     - 8.0 mA
     - 2 um metal4 rail under a metal5 plate, 0.28 um metal2 strip
     - via3 and via4 arrays over each strap, one via1 column a strip
     - 0.26 (strip, with its metal1)
     - 8.7 mV
   * - LNA vss pin to M1
     - 9.4 mA
     - metal5 plane, 1.6 um metal3 and metal4 straps, 0.28 um metal2 strip
     - about 12 via4 and 140 via3 a half, 3 via2 and 12 via1 a strip
     - 0.32 (strip, with its metal1)
     - 7.9 mV
   * - LNA vss pin to the follower sinks
     - 6.5 mA
     - metal5 plane, 1.6 um straps, 0.28 um strips
     - via3 and via4 arrays over each strap
     - 0.3
     - 7.9 mV
   * - s2d vdd pin to the top source
     - 4.84 mA
     - 21.1 um metal5 strap, 0.28 um metal2 strip per two fingers
     - 48 via4, 845 via3, 10 via2 and 31 via1 a strip
     - 0.23
     - 4.8 mV
   * - s2d vdd to its bias mirror
     - 0.13 mA
     - 0.33 um metal3 drop
     - one via2
     - 0.13
     - 6.2 mV
   * - s2d vss pin from the tail
     - 4.84 mA
     - 27.5 um metal4 and metal3 riser, 0.28 um metal2 strip
     - 544 via3, 9 via2 and 31 via1 a strip
     - 0.27
     - 1.9 mV
   * - s2d vss from the bias section
     - 0.12 mA
     - 1.3 um metal2 rail
     - 9 via2 and 6 via3
     - 0.13
     - 6.6 mV
   * - att_in vss (RF return of the shunt legs)
     - 81 nA DC, about 5 mA a volt at RF
     - 3 um bar of metal2 to metal4, pin 8 by 3 um of metal4
     - 3 via2 and 3 via1 columns on each shunt strap
     - under 0.01
     - 0.01 mV
   * - att_rear vss (load switch and rings)
     - 0.32 uA DC
     - 3.6 um bar of metal2 and metal3
     - 5 via2 and 5 via1 columns
     - under 0.01
     - 0.04 mV
   * - bias vdd to its mirror rows
     - 0.36 mA a row
     - 0.6 um metal3 track
     - 4 via3 at the riser
     - 0.19
     - 2.1 mV
   * - bias vss to its core and trim
     - 0.22 mA
     - 0.6 um metal3 track
     - 4 via3 at the riser
     - 0.11
     - 4.1 mV

No path is above half its limit and no rail drops more than 10 mV. The
attenuators' supplies carry only their gate drivers' leakage.

Wiring cost
-----------

Both extractions of one commit (72a8947, RL at 95 ohm), ``signoff run`` of each
block's configuration with and without ``parasitics = "rc"``, and of
``signoff/arofe.toml`` (capacitance only, merged) and ``signoff/arofe_rc.toml``.
Worst over the five corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Capacitance only
     - With resistance
     - Budget
   * - lna_gain
     - 11.01 dB (ff_hot, drawing of 3d6576a)
     - 10.61 dB (ff_hot)
     -
   * - s2d_gain
     - 3.20 dB (ff_hot)
     - 2.60 dB (ff_hot)
     -
   * - att_in_step
     - 11.87 to 12.13 dB
     - 11.84 to 12.14 dB
     - 0.05 dB
   * - rear_step
     - 2.74 to 3.02 dB
     - 2.75 to 3.09 dB (0.16 dB on the 0 to 1 step at ss_hot)
     - 0.05 dB
   * - bias_lna_current
     - 83.18 uA (ss_hot)
     - 82.96 uA (ss_hot)
     -
   * - chain gain at code 0
     - 11.25 dB (ff_hot)
     - 10.16 dB (ff_hot)
     -
   * - gain with 25 ohm IF ports
     - 10.36 dB (ff_hot)
     - 9.27 dB (ff_hot)
     - 0.5 dB
   * - noise figure
     - 6.84 dB (ff_hot)
     - 9.60 dB (ff_hot)
     - 0.2 dB
   * - S11
     - -8.08 dB (ff_cold)
     - -7.57 dB (ss_hot)
     -
   * - steps
     - 2.72 to 3.28 dB
     - 2.51 to 3.38 dB (ss_hot)
     - 0.05 dB
   * - saturation margin
     - 0.090 V (ff_hot)
     - 0.088 V (ff_hot)
     -

The committed design keeps RL at 88 ohm (attempt 3 of the resistance rows),
which reads 9.91 dB of gain, 9.01 dB with 25 ohm IF ports (9.57 dB at
ff_cold) and 9.72 dB of noise figure at ff_hot with resistance (``signoff run
signoff/arofe_rc.toml`` of 2026-12-24 at commit 041fff9). The gain, 25 ohm gain and noise figure rows of arofe_rc stay in
``signoff/pending`` with three attempts each. Most of the noise is the gate
poly of the s2d's pairs and of M1, which a Magic resistance extraction shows and
a capacitance-only one does not. The next step is shorter pair fingers in the
s2d (not under 7 um, where the model bin changes and costs 0.5 dB at ff_cold).

IIP3 shares after the redraw
----------------------------

With every block redrawn, the IIP3 share at the s2d input reads 0.37 dBm at
ss_hot with RL at 95 ohm and 0.92 dBm with RL at 88 ohm (a scratch copy of the
ss_hot iip3 run of ``signoff run signoff/arofe.toml`` at commit 72a8947), against
+1 dBm. The LNA's share reads 1.12 dBm with RL at 88 ohm. The row was met before
the redraw and is listed in ``signoff/pending`` until it is attacked.

Layout: the s2d's redraw
------------------------

- With two vdd pins Magic put the port node at the last label, the east one,
  so the bench fed vdd through 1.85 ohm of rail. The entry pins are now
  labelled last, and vdd reads 0.94 ohm tied and vss 0.36 ohm.
- The ib bus carried the tail diode's 0.1 mA for 80 um, so the tail's gate sat
  about 3 mV high and its current 3.8% high. The diode now sits beside the ib
  pin (0.5% high).
- The p-diffusion contacts of the top source and the loads take about 14 mV,
  so the top source kept 0.043 V at ``x_ss_low_rc_hot``. It is 540 um wide
  (was 480 um), with the pull-up and the gate divider retrimmed to keep the
  drains' level. A shorter pull-up alone cost 0.24 dB of IIP2 at ss_cold.
- The pair at 8 fingers of 5 um lost 0.5 dB at ff_cold with every wire shorted,
  because the model bin changes under 7 um. It has 5 fingers of 8 um.
- The bias mirror's 7 um fingers were fed at a point between two contacts in the
  extraction and dropped 14 to 16 mV. They are 7.1 um.

s2d_gain reads 2.60 dB at ff_hot with resistance and 3.20 dB on capacitance only
(``signoff run signoff/s2d.toml`` of 2026-12-24, 00:01).

Attempt records that the sign-off read as files
-----------------------------------------------

The first ``signoff run signoff/arofe.toml`` of this work stopped the IIP2 row
with an error, because the sign-off now reads each ``out_of_reach`` entry as the
path of an attempt's record. Each attempt has its own file in doc/attempts/.

Datasheet quoted from the capacitance-only run
----------------------------------------------

The datasheet's gain, noise figure, S11 and 25 ohm gain rows came from
``signoff/arofe.toml``, whose capacitance-only extraction gives a wire no
resistance, and read met where ``signoff/arofe_rc.toml`` misses them (9.91 dB of
gain and 9.72 dB of noise figure at ff_hot, ``signoff run`` of 2026-12-24 at
commit 041fff9). The generator now quotes those rows from the resistance run.
Its curve run on the resistance extractions then stopped, because ``signoff
sim`` exits 1 when a row is missed (the noise figure at tt); it now takes exit
status 1 when the run printed missed rows, and the noise plot's axis, fixed at
8 dB, now reaches past the largest figure.
