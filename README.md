# AROFE

AROFE is the L-band front end of a DVB-S2 satellite tuner, built in SKY130 on
1.8 V devices. It takes the 75 ohm cable feed from 950 to 2150 MHz and drives
the tuner's quadrature passive mixer with a differential current. It gives at
least 10 dB of gain, attenuates 0 to 21 dB in 3 dB steps for strong
multiplexes, and powers down between channel scans. Its LNA has no inductor: a
common-source cascode with resistive shunt feedback through a source follower
sets the 75 ohm match, and a positive-feedback MIM from the follower onto the
cascode node cancels part of the load capacitance to hold the gain flat to
2150 MHz.

```
 75 ohm   1 nH                       MIM           MIM                  MIM            MIM
 source --bond wire--> rfin --[att_in]--||--[lna]--||--[att_rear]--||--[s2d]==||==> outp/outn --> quad --> IF ports
                                 ^ step              ^ thru r3 r6 r9            ^ ib_s2d
 clk, pd, code[2:0] --> [sequencer] <-- ok ------------------------------------ [bias] <-- pd
                                                                                 --> ib_lna, ib_s2d
```

| Block | File | Contents |
|---|---|---|
| att_in | blocks/att_in.spice, layout/att_in.tcl | 0 or 12 dB switched pi attenuator, drawn. The pi is unmatched so that its switches track the through switch over corners |
| lna | blocks/lna.spice, layout/lna.tcl | Shunt-feedback cascode LNA, drawn. M1 is an 80-finger mirror of its replica, the cascode and both followers are lvt, the followers sit in isolated p-wells, and the output sink is driven from the gate |
| att_rear | blocks/att_rear.spice, layout/att_rear.tcl | Through path or a 3, 6 or 9 dB compensated divider into the s2d input, with a MIM switched in when the through path is off, drawn |
| s2d | blocks/s2d.spice, layout/s2d.tcl | NMOS pair and a PMOS pair on the same current, the PMOS gate driven through MIMs, the PMOS pair fed from a current source under the common-mode loop, resistive loads to a decoupled common mode, drawn |
| bias | blocks/bias.spice, layout/bias.tcl | Constant-gm reference with start-up, power-down and an `ok` detector, and a trim that flattens the LNA's current over temperature and mobility, part of which also steadies the s2d's, drawn |
| arofe | blocks/arofe.spice | Top level with estimated wire loads between the blocks |
| sequencer | rtl/sequencer.sv | Wake-up sequencer on the 27 MHz clock |

Code n attenuates by 3n dB. The input step is on for codes 4 to 7, and the
rear attenuator takes n mod 4. After PD falls, the sequencer synchronises the
release in two clock cycles and holds code 7 for 8 more and until the bias
reports `ok`. It then applies the code and raises `ready` 8 cycles later, once
the gain has settled.

## Results

Every drawn block is signed off with wire resistance extracted
(`parasitics = "rc"` in its configuration), and `signoff/arofe_rc.toml`
simulates gain, noise figure, S11, the steps and the operating point of the
whole chain on the five blocks' resistance extractions, every finger a device.
Gain, noise figure and S11 are quoted from that configuration. The transients
and the mismatch runs stay on Magic's capacitance-only extraction with each
device's parallel fingers merged (`signoff/arofe.toml`), because with
resistance they do not finish in CI.

The figures below come from `signoff run` of both configurations of
2026-12-24 in the work tree at commit 041fff9 (RL at 88 ohm), on this 8-core
machine. Both ended SIGNOFF OPEN on rows of `signoff/pending` only. With the
wiring's resistance the front end misses three rows at code 0: the gain at
ff_hot, the gain with 25 ohm IF ports at ff_hot and ff_cold, and the noise
figure at every corner but ss_cold. Each stands in `signoff/pending` with
three recorded attempts (doc/attempts/, where the rejected RL of 95 ohm has
its figures).

| Row on the resistance extractions | Limit | Typical (tt) | Worst | Worst corner | Status |
|---|---|---|---|---|---|
| Gain at code 0, 950 to 2150 MHz | at least 10 dB | 12.97 to 13.98 dB | 9.91 dB | ff_hot | missed, pending with three attempts |
| Gain with 25 ohm IF ports | at least 10 dB | 12.08 to 13.00 dB | 9.01 dB (ff_cold 9.57 dB) | ff_hot | missed at ff_hot and ff_cold, pending with three attempts |
| Noise figure at code 0 | at most 7 dB | 7.33 to 8.06 dB | 9.72 dB (ss_hot 9.07, ff_cold 7.56, ss_cold 6.99 dB) | ff_hot | missed at every corner but ss_cold, pending with three attempts |
| S11 at code 0 | at most -7 dB | -12.10 to -9.28 dB | -7.50 dB | ss_hot | met |
| Each adjacent step | 2.4 to 3.6 dB | 2.80 to 3.13 dB | 2.51 to 3.37 dB | ss_hot | met |
| Saturation margins | at least 0.05 V | 0.164 V | 0.088 V | ff_hot | met |
| M1 current | 6.4 to 9.6 mA | 7.73 mA | 6.63 to 9.39 mA | | met |
| Largest rail drop of any block | at most 10 mV | 6.36 mV | 8.72 mV | ff_hot | met |

The table below is from the capacitance-only run of the same design. Gain,
noise figure, S11 and the gain with 25 ohm IF ports are met there, but that
extraction gives a wire no resistance, and the same rows on the resistance
extractions above are the IP's figures.

| Row of the specification | Limit | Typical (tt) | Worst | Worst corner | Source | Status |
|---|---|---|---|---|---|---|
| Gain at code 0, 950 to 2150 MHz | at least 10 dB | 14.13 to 14.62 dB | 11.01 dB | ff_hot | extracted, capacitance only | met on capacitance only, missed with resistance |
| Noise figure at code 0, 290 K source | at most 7 dB | 5.10 to 5.58 dB | 6.92 dB | ff_hot | extracted, capacitance only | met on capacitance only, missed with resistance |
| S11 at code 0 | at most -7 dB | -10.50 to -9.11 dB | -7.91 dB | ff_cold | extracted, capacitance only | met, and met with resistance |
| Each adjacent step, untrimmed | 2.4 to 3.6 dB | 2.90 to 3.15 dB | 2.74 to 3.28 dB | ss_hot | extracted | met |
| Each step, 30 mismatch samples at each corner | 2.4 to 3.6 dB | 2.90 to 3.20 dB | 2.66 to 3.31 dB | ff_cold | extracted | met |
| IIP3 at code 0, 960 and 980 MHz | at least -10 dBm | -1.5 dBm | -5.74 dBm | ss_cold | extracted | met |
| Active power at 1.8 V and 27 C | at most 32 mW | 31.3 mW | | tt | extracted | met |
| PD release to gain within 0.5 dB, sequencer acting | at most 1 us | 0.50 us | 0.63 us | ss_cold | extracted | met |
| Whole circuit with the sequencer, 1550 MHz | at least 10 dB | 14.87 dB | 11.70 dB | ff_hot | extracted | met |
| LNA loop phase margin | at least 45 deg | 91.2 deg | 83.1 deg | ss_cold | extracted | met |
| LNA loop gain margin | at least 10 dB | 12.1 dB | 10.61 dB | ss_cold | extracted | met |
| Bias start-up after a supply ramp or PD release | at most 300 ns | 73 to 116 ns | 149 ns | ss_hot | extracted | met |
| Model against transistors, gain at 1550 MHz, every code | at most 0.5 dB | 0.0006 dB | 0.0008 dB | ff_hot | model, capacitance only | met |
| Sequencer bench failures and unknown outputs after reset | 0 | 0 and 0 | | | logic | met |
| Sequencer setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 25.24 and 0.205 ns | | | logic, routed | met |
| Sequencer routed design rule violations | 0 | 0 | | | logic, routed | met |
| IIP3 stretch | at least -7 dBm | -1.5 dBm | -5.74 dBm | ss_cold | extracted | met |
| Power-down current stretch, ff_hot | at most 2 uA | | 0.93 uA | ff_hot | extracted | met |

The project's own rows of that run are met, except IIP2 and the IIP3 share at
the s2d input: LNA M1 current 6.70 to 9.50 mA, saturation margins at least
0.090 V (0.082 V under mismatch, both at ff_hot), gain under mismatch
10.77 dB at worst and gain with 25 ohm IF ports 10.12 dB at worst (both on
capacitance only; with resistance the 25 ohm gain misses, as above), and every
block's power-down current at most 0.34 uA. `make check` also runs
`signoff/arofe_crossings.toml`, which holds the cases once missed at the
crossings of the ranges, and each block's configuration (`att_in.toml`,
`lna.toml`, `att_rear.toml`, `s2d.toml`, `bias.toml`), which checks DRC, LVS,
extraction with resistance, the LEF abstract and the block's own row; neither
was part of the two runs above.

IIP2 at code 0 (tones at 1000 and 1100 MHz, the f1+f2 and 2f1 products) must
reach the reference's +1.37 dBm at every corner. It reads +4.7 dBm at tt,
-0.24 dBm at ss_cold, +1.55 dBm at ss_hot, +8.4 dBm at ff_cold and
+15.5 dBm at ff_hot. Four attempts are recorded in doc/attempts/ and on the
row. The front share at the s2d input reads at least +5.58 dBm (ss_hot)
against its +4.5 dBm budget. The IIP3 share at the LNA output reads at least
1.12 dBm (ss_hot) against its +1 dBm budget, and the share at the s2d input
0.92 dBm at ss_hot and 0.97 dBm at ss_cold, which misses it and stands in
`signoff/pending`.

### Budgets

The architecture sets design targets inside the limits. These are missed, and
stand in `signoff/pending` with their figures. Gain, noise figure, S11 and the
steps are given with resistance, and on capacitance only in brackets.

| Target | Budget | Figure |
|---|---|---|
| Gain at code 0, typical and worst | 14 to 16 dB, at least 11.5 dB | 12.97 to 13.98 dB at tt, 9.91 dB at ff_hot (14.13 to 14.62 dB, 11.01 dB) |
| Noise figure, typical and worst | at most 4.5 and 6.2 dB | 7.33 to 8.06 dB at tt, 9.72 dB at ff_hot (5.10 to 5.58 dB, 6.92 dB) |
| S11, typical and worst | at most -10 and -8 dB | -9.28 dB at tt, -7.50 dB at ss_hot (-9.11 dB, -7.91 dB at ff_cold) |
| Each step, worst | 2.7 to 3.3 dB | 2.51 to 3.37 dB at ss_hot (2.74 to 3.28 dB, met) |
| LNA loop gain margin | at least 12 dB | 10.61 dB at ss_cold |
| Active power | at most 28 mW | 31.3 mW |
| IIP2, typical | at least +8 dBm | +4.7 dBm at tt |
| Wiring cost at ff_hot: gain with 25 ohm IF ports, noise figure | at most 0.5 dB, at most 0.2 dB | 1.11 dB (10.12 against 9.01 dB), 2.80 dB (6.92 against 9.72 dB) |

The typical steps (2.80 to 3.13 dB with resistance, 2.90 to 3.15 dB on
capacitance only), the steps under mismatch (2.66 to 3.31 dB), IIP3 (-1.5 dBm
at tt, -5.74 dBm at worst), the wake-up, the bias start-up and the phase
margin (83.1 deg) meet theirs.

## Set-up and use

The machine needs ngspice 45 with d_cosim and libvvp, Icarus Verilog 13,
Magic, netgen, KLayout, OpenROAD-flow-scripts under `FLOW_HOME`, the SKY130
kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run of
`signoff` whose last line is SIGNOFF PASS is signed off. The Python packages
(numpy, scikit-rf, matplotlib and pytest, listed in `pyproject.toml`) are
installed by the first target that needs them. On a fresh machine of that
kind, the gain, noise figure and S11 at code 0 are printed by

```
make typ CODE=0
```

and every test and the whole sign-off run with

```
make check
```

`make check` builds the sequencer for ngspice, draws the five blocks with
Magic, runs the Python tests, and runs `signoff run` on every configuration in
`signoff/`. `arofe.toml` simulates every bench at every corner with all five
blocks extracted (`make merged` writes Magic's extraction of each block to
build/merged/ with each device's parallel fingers merged by `arofe.merge`),
runs the model against the transistors and takes the
sequencer through the OpenROAD flow. `att_in.toml`, `lna.toml`,
`att_rear.toml`, `s2d.toml` and `bias.toml` check and extract the drawn blocks
(DRC in KLayout and Magic, LVS in netgen, the LEF abstract) against a row of
their own. `arofe_crossings.toml` holds the cases once missed at the
crossings of the ranges as rows at all six crossings. The planted faults run
with them.

| Target | What it does |
|---|---|
| `make typ CODE=n` | Gain, noise figure and S11 at 950, 1550 and 2150 MHz at tt |
| `make corners CODE=n` | The same at each corner |
| `make wake` | Settling of the 950 MHz gain after PD falls, with the sequencer acting |
| `make merged` | Magic's extraction of each drawn block, through `signoff extract`, with each device's parallel fingers merged, in build/merged/ for the chain's configurations |
| `make layout` | Draws the five blocks, runs their sign-off (DRC, LVS, extraction, LEF) and prints the tt figures of the chain on the extractions |
| `make layout-png` | Pictures of the drawn blocks and the routed sequencer in doc/ |
| `make crossings` | Each block's short benches at the crossings of the ranges, outside CI |
| `make flow` | The sequencer through the OpenROAD flow on sky130hd, with its slack and routing violations |
| `make model` | The model bench at each corner, a table of the model's gain, steps, NF and IIP3, its Touchstone files in build/model/touchstone/, and doc/model_record.rst |
| `make sweep-gain` | The eight-code band sweep on the transistors at each corner, recorded in doc/sweep_gain.rst with doc/sweep_gain.png |
| `make datasheet` | The datasheet's tables and curves, from the last `make signoff` and `make sweep-gain` and fresh tt runs |
| `make test` | The Python tests |
| `make check` | Everything that CI runs |


## Benches

Each bench is a plain ngspice deck in `benches/` around the tuner fixture
(`benches/fixture.spice`). The fixture holds the 75 ohm source, the
bond wire (1 nH, 0.32 ohm), 0.2 pF of pad and ESD, the nfet quad and 50 ohm IF
ports to 0.6 V. Gain is the differential voltage at the quad's input over half
the source's open-circuit voltage. The source resistor is noiseless, and the
noise bench adds its 290 K noise in the formula, because ngspice 45 takes a
resistor's instance temperature as an offset from TNOM in its noise.

| Bench | What it prints |
|---|---|
| sparam | gain_db and s11_db at code 0, 950 to 2150 MHz |
| noise | nf_db at code 0 from .noise |
| steps | step_db for each adjacent code pair and frequency |
| iip3 | iip3_dbm from two tones at 960 and 980 MHz, and the IIP3 at the LNA output and the s2d input |
| iip2 | iip2_dbm from two tones at 1000 and 1100 MHz, once from the f1+f2 product at 2100 MHz and once from the 2f1 product at 2000 MHz, and the same at the LNA output and the s2d input |
| power | power_mw at code 0 |
| wake | settle_us, PD release to the 950 MHz gain within 0.5 dB of final |
| chain | gain_db of a 1550 MHz tone through the whole circuit with the sequencer |
| pdcurrent | idd_pd_ua and the current of each block in power-down |
| stability | LNA loop phase and gain margins, codes 0 and 7, 75 ohm and open input |
| kick | decay of a current kick into the LNA drain |
| startup | bias start-up after a supply ramp and after PD release |
| lnaop | LNA operating point and saturation margins, devices found by their nets |
| lna_gain | the LNA's own gain between its neighbours (signoff/lna.toml) |
| att_in_step | the 12 dB input step at the LNA input (signoff/att_in.toml) |
| att_rear_step | the rear attenuator's own steps at the s2d input (signoff/att_rear.toml) |
| s2d_gain | the s2d's gain from its input pin to the quad input (signoff/s2d.toml) |
| bias_current | the LNA bias current into the LNA's replica (signoff/bias.toml) |
| switches | resistance of every attenuator switch |
| cmkick | decay of a charge kick into the s2d common mode |
| seqsim | sequencer testbench failures and unknown outputs |
| seqflow | the sequencer's worst setup and hold slack over the slow and fast Liberty corners, and its routing violations |
| sweep | gain and S11 of all eight codes over the band (sweep/sweep.toml, outside CI) |
| model | gain_error_db against the transistor chain for each code at 1550 MHz, and the model's own model_gain_db, model_step_db, model_nf_db and model_iip3_dbm |

The extractors in the Python package `arofe` read the raw files that the decks
write. The wake and chain benches run the sequencer in Icarus through ngspice's
d_cosim. The stability and kick benches are commands that cut the LNA's
feedback node in a copy of the netlist under test, at every MIM on it. The
operating-point bench finds each device group by its model, gate and channel
nets (benches/lnaop.devices), so it reads the extracted fingers as well as the
schematic devices.

## Model

The model in `arofe/model.py` cascades two-port networks (scikit-rf) that come
from runs of each block at the corner. The model bench (`python3 -m
arofe.modelbench`) simulates every block alone through the netlist under test:
the fixture from its source resistor to rfin, att_in in both states, the LNA
with its own bias block, att_rear in each of its four states, and s2d with the
fixture's quad and IF ports as its load. A block's Z-parameters come from AC
current injected at each port in turn, so no source or load disturbs its bias.
Its noise comes from .noise at both ports with the other port open, and with
port 1 closed by three noiseless terminations, which give the correlation of
the two noise voltages. The wire loads of blocks/arofe.spice are placed with
the block that drives each net. IIP3 at code 0 is the in-phase cascade of each
stage's own IIP3, which a short two-tone run at 960 and 980 MHz measures with
the stage between R, L or C equivalents of its neighbours at 970 MHz.

The same deck runs the whole transistor chain at all eight codes, and the
bench prints the model's gain error against it at 1550 MHz. The model's steps
are a project row of their own (model_step, 2.4 to 3.6 dB).

The model bench takes every block from the capacitance-only extraction with
merged fingers (the netlists of `signoff/arofe.toml`) and compares the model
with the transistor chain on those same netlists. Its agreement, its noise
figure and its Touchstone files therefore hold for the capacitance-only
extraction only, which gives a wire no resistance. In the two sign-off runs
of Results, that extraction reads 0.5 to 1.5 dB more gain and 2.0 to 2.8 dB
less noise figure at code 0 than the resistance extraction on which the limits
are judged, over the corners and the band; at ff_hot, 1.10 dB more gain (11.01
against 9.91 dB) and 2.80 dB less noise figure (6.92 against 9.72 dB). The
Touchstone files therefore show the 10 dB gain and 7 dB noise figure rows met
where the IP misses them.

The model bench at each corner (`make model` of 2026-12-24 in the work tree at
commit 041fff9, the design of the sign-off runs in Results) gives the figures
below. The iip3 column is the transistor two-tone run of the capacitance-only
sign-off.

| Corner | Worst gain error | Model steps, 950 to 2150 MHz | Model NF at 1550 MHz | Transistor chain NF at 1550 MHz | Model IIP3 at 970 MHz | iip3 bench | Model IIP3 of code 0 over the band |
|---|---|---|---|---|---|---|---|
| tt | 0.0006 dB | 2.90 to 3.15 dB | 5.20 dB | 5.20 dB | -1.5 dBm | -1.5 dBm | -1.6 to -1.1 dBm |
| ss_cold | 0.0006 dB | 2.86 to 3.25 dB | 4.32 dB | 4.32 dB | -5.9 dBm | -5.7 dBm | -5.9 to -5.6 dBm |
| ss_hot | 0.0006 dB | 2.75 to 3.28 dB | 6.06 dB | 6.06 dB | -3.7 dBm | -3.5 dBm | -3.7 to -3.2 dBm |
| ff_cold | 0.0007 dB | 2.74 to 3.22 dB | 4.56 dB | 4.56 dB | -1.9 dBm | -1.9 dBm | -1.9 to -1.5 dBm |
| ff_hot | 0.0008 dB | 2.74 to 3.16 dB | 6.60 dB | 6.60 dB | -2.8 dBm | -2.8 dBm | -2.8 to -2.2 dBm |

The gain error is that of a linear cascade of the same devices at the same
operating points, so it stays far under the 0.5 dB row. The model's noise
figure agrees with the noise bench on the same netlists to 0.001 dB, and its
IIP3 with the iip3 bench to within 0.2 dB. Records too long for sign-off, such
as the steps and IIP3 of every code across the band, come from the model's
Touchstone files and say so.

## Layout

Every block is drawn by a Magic script in `layout/`, which places the kit's
generated devices and joins them with short straps (`make gds` writes the GDS
and a LEF abstract of each block to build/layout/). Every MIM is a unit of at
most 30 um.

| Block | Matching |
|---|---|
| att_in | pi legs as unit res_high_po segments in one row with dummies |
| lna | M1 and M2 split around their replicas in one row, followers in their own p-wells in one deep n-well |
| att_rear | section poly as unit segments in one row with dummies, section and load MIMs as units with their bottom plates on the section nodes and the load switch, so s2d_in carries only top plates |
| s2d | NMOS and PMOS pairs each split in halves in A B B A order with dummies, loads as unit segments with dummies, input and PMOS-gate MIMs with their bottom plates on the internal nodes |
| bias | PMOS mirror units split in halves placed point-symmetrically in two rows with dummies, NMOS core with the diode in the centre of the interleaved units, resistors as unit segments with dummies |

The pictures are doc/layout_att_in.png, doc/layout_lna.png,
doc/layout_att_rear.png, doc/layout_s2d.png and doc/layout_bias.png (`make
layout-png`). A planted fault, the contact of M1's
gate moved onto its drain net (tests/faults/lna_gate_on_drain.patch), must
fail the LNA's LVS.

The sequencer goes through the kit's stock OpenROAD flow on sky130hd by one
script (`flow/run.sh`, configuration in `flow/`). It is timed at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty views with a 5% derate
on cells and nets, on a 60 by 60 um die at a 27 MHz clock. `make layout-png` draws the routed
GDS into doc/layout_sequencer.png.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each
must fail its row at some corner.

| Fault | Patch | Fails |
|---|---|---|
| Start-up device of the bias left unconnected | tests/faults/bias_startup_open.patch | bias_startup |
| Sequencer skips its hold at code 7 | tests/faults/seq_skip_hold.patch | logic_bench |
| Series resistance of att_rear's 3 dB section halved | tests/faults/rear_section_halved.patch | step, and the model's own model_step |
| M1's gate contact moved onto its drain net | tests/faults/lna_gate_on_drain.patch | the LNA's LVS |

The halved section resistor moves the step from about 3.0 to 2.5 dB, because
the section's MIMs carry most of its current in the band, so it fails the step
rows at ff_cold only (2.35 dB in the faults check of the capacitance-only sign-off run of Results),
in the transistors and in the model alike.

## Documents

- doc/design_review.rst: the faults found in the plan and the test that covers each
- doc/design_notes.rst: the design failures met so far, with cause and fix
- doc/crossings.rst: the block benches at the crossings of the ranges
- doc/datasheet.rst: the user guide to the IP, with its characteristics and curves
- doc/sweep_gain.rst: the eight-code band sweep at every corner
- doc/model_record.rst: the model's gain, steps and IIP3 of every code at every corner
