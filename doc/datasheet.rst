AROFE datasheet
===============

AROFE is the L-band front end of a DVB-S2 satellite tuner in SKY130, built on
1.8 V devices for a supply of 1.71 to 1.89 V and a range of -20 to 85 C. It
takes the 75 ohm cable feed from 950 to 2150 MHz and drives the tuner's
quadrature passive mixer. A 3-bit code sets the attenuation from 0 to 21 dB in
3 dB steps, and a power-down input turns every block off between channel
scans.

The signal passes through five blocks. A switched pi attenuator (att_in) adds
12 dB at the input for codes 4 to 7. The LNA is an inductorless common-source
cascode with resistive shunt feedback through a source follower, which sets
the 75 ohm match. A positive-feedback MIM from the follower onto the cascode
node cancels part of the load capacitance, so the gain stays flat to 2150 MHz.
The rear attenuator (att_rear) selects a through path or a 3, 6 or 9 dB
divider. The converter (s2d) turns the signal into a differential current for
the mixer's quad, and a constant-gm generator (bias) feeds the LNA and the
converter and reports when it has started. The stages are AC-coupled through
MIM capacitors. A wake-up sequencer on the 27 MHz clock holds the maximum
attenuation while the bias settles and then applies your code.

::

   75 ohm   1 nH                       MIM           MIM                  MIM            MIM
   source --bond wire--> rfin --[att_in]--||--[lna]--||--[att_rear]--||--[s2d]==||==> outp/outn --> quad --> IF ports
                                   ^ step              ^ thru r3 r6 r9            ^ ib_s2d
   clk, pd, code[2:0] --> [sequencer] <-- ok ------------------------------------ [bias] <-- pd
                                                                                   --> ib_lna, ib_s2d

Pins
----

The analog core is the subcircuit ``arofe`` in ``blocks/arofe.spice``. The
sequencer is the module ``sequencer`` in ``rtl/sequencer.sv``. In the tuner,
the sequencer drives the core's attenuator controls and reads its ``ok``
output.

.. list-table:: Core (``arofe``)
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - rfin
     - input
     - RF input from the pad, matched to the 75 ohm cable through the bond wire
   * - outp, outn
     - output
     - Differential output into the mixer's quad
   * - pd
     - input
     - Power-down, active high. It turns off the bias and with it every block
   * - ok
     - output
     - Asserted once the bias has started after PD is released
   * - step
     - input
     - Input attenuator, high for the 12 dB section
   * - thru, r3, r6, r9
     - input
     - Rear attenuator, one of the four high: through path or the 3, 6 or 9 dB divider
   * - vdd
     - supply
     - 1.71 to 1.89 V
   * - vss
     - ground
     -

.. list-table:: Sequencer (``sequencer``)
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 27 MHz clock
   * - pd
     - input
     - Power-down, the same signal as the core's
   * - ok
     - input
     - From the core's ``ok``, synchronised inside
   * - code[2:0]
     - input
     - Attenuation code from the host register
   * - step
     - output
     - To the core's ``step``
   * - rear[3:0]
     - output
     - To the core's ``r9``, ``r6``, ``r3`` and ``thru`` (bit 3 to bit 0), one bit high
   * - ready
     - output
     - Asserted once the code is applied and the output has settled

Every figure in this datasheet is taken in the tuner fixture
(``benches/fixture.spice``), which stands for the chip around the IP. Its
ports and parts are listed below. Gain is the differential voltage at the
quad's input over the voltage that the source delivers into a matched load,
and the noise figure is referred to a 290 K source.

.. list-table:: Tuner fixture (``fixture``)
   :header-rows: 1
   :widths: 16 84

   * - Port
     - Contents
   * - src
     - 75 ohm source at 290 K, then a 1 nH bond wire (0.32 ohm, a Q of 30 at 1550 MHz) into ``rfin``
   * - rfin
     - 0.2 pF of pad and ESD to ground
   * - outp, outn
     - Double-balanced quad of four nfet_01v8 devices (20/0.15 um, two fingers)
   * - lop, lon
     - Quad gates. They are held at vdd and 0 V for small-signal and two-tone runs and driven by a
       945 MHz LO through 50 ohm otherwise
   * - rif
     - IF port resistance to the 0.6 V virtual ground of the transimpedance stage, 25 to 50 ohm (default 50)

Gain control
------------

Code n gives a nominal attenuation of 3n dB. The input step is on for codes 4
to 7, and the rear attenuator takes n mod 4. The sequencer decodes the code as
follows, so you only need to write the 3-bit code.

.. list-table::
   :header-rows: 1
   :widths: 12 20 20 24 24

   * - Code
     - step
     - Rear section
     - rear[3:0]
     - Attenuation (dB)
   * - 0
     - low
     - thru
     - 0001
     - 0
   * - 1
     - low
     - r3
     - 0010
     - 3
   * - 2
     - low
     - r6
     - 0100
     - 6
   * - 3
     - low
     - r9
     - 1000
     - 9
   * - 4
     - high
     - thru
     - 0001
     - 12
   * - 5
     - high
     - r3
     - 0010
     - 15
   * - 6
     - high
     - r6
     - 0100
     - 18
   * - 7
     - high
     - r9
     - 1000
     - 21

The steps are untrimmed. Their spread over the band, the corners and mismatch
is given in the characteristics below, and every code at every corner in the
record of the eight-code band sweep.

Power-down and wake-up
----------------------

While PD is high, the bias and every block are off, and the sequencer holds
code 7 (step high, r9 high) with READY low. The core then draws only its
leakage current.

When you release PD, the bias starts and raises ``ok``. The sequencer passes
the release through a two-stage synchroniser and then holds code 7 for 8 more
clock cycles, which overlaps the bias start-up. On the next rising clock edge
at which the hold is over and ``ok`` has been seen high on two edges, it
applies your code. READY is asserted 8 clock cycles after the code. With the
bias started in time, the code therefore arrives on the 11th rising clock edge
after PD falls and READY on the 19th.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event
     - Rising clock edge after PD falls
     - Time at 27 MHz
   * - Release seen by the sequencer
     - 2nd
     - 37 to 74 ns
   * - Code applied
     - 11th
     - 370 to 407 ns
   * - READY asserted
     - 19th
     - 667 to 704 ns

The times depend on where PD falls within the clock period. If ``ok`` rises
late, the code waits for the third rising edge after it. If ``ok`` falls while
PD is low, the sequencer returns to code 7 and drops READY at once, and it
applies the code again three edges after ``ok`` returns. Code changes while
READY is high are passed through on the next rising edge.

The wake-up row of the characteristics counts from the release of PD until a
950 MHz tone's gain at code 0 is within 0.5 dB of its final value. READY
follows the code by a fixed 8 cycles and does not watch the output. In the
sign-off run of the characteristics below, the gain settled within 0.63 us of
the release at every corner and READY rose at 0.70 us, so
you can start measuring when READY is asserted.

Electrical characteristics
--------------------------

The second-order intercept is a row of the project's own, because the band
spans more than an octave: the second harmonic of a carrier at 950 to
1075 MHz lands in band. It is measured with tones at 1000 and 1100 MHz, from
the products at 2100 and 2000 MHz. It meets the +1.37 dBm of the reference
design at tt, ss_hot and the fast corners and misses it at ss_cold; the table
gives the figures, and the design notes record the attempts to close it.

With the wiring's resistance extracted, the front end misses three rows at
code 0: the gain (at least 10 dB) at ff_hot, the gain with 25 ohm IF ports at
ff_hot and ff_cold, and the noise figure (at most 7 dB) at every corner but
ss_cold. The tables quote these rows from the resistance extractions, and
``signoff/pending`` lists them as open. On the capacitance-only extractions
the same rows are met; that extraction gives a wire no resistance, so those
figures are not the IP's.

.. include:: datasheet_characteristics.rst

Typical curves
--------------

The curves are taken at tt (1.8 V, 27 C) with all five blocks extracted.
The gain and S11 of every code and the steps come from the band sweep in
10 MHz steps on the capacitance-only extractions. The gain and S11 of code 0
with wire resistance, drawn in black, and the noise figure come from the sparam
and noise benches of ``signoff/arofe_rc.toml`` at the 13 frequencies of the
sign-off benches.

.. figure:: datasheet_gain_s11.png

   Gain and S11 of every code, codes 4 to 7 dashed. The dotted line is the -7 dB limit on S11 at
   code 0. Codes 0 to 3 nearly share one S11 curve and codes 4 to 7 another, because the input step sets
   the match.

.. figure:: datasheet_nf.png

   Noise figure at code 0 with wire resistance extracted. The dotted line is the 7 dB limit,
   which it misses at tt.

.. figure:: datasheet_steps.png

   Adjacent steps, gain at code n less gain at code n + 1, steps from codes 4 to 6 dashed. The steps
   that differ only in the input step lie on top of each other (0 to 1 and 4 to 5, for example).
   The dotted lines are the 2.4 and 3.6 dB limits.

.. figure:: datasheet_wake.png

   Wake-up at code 0 with the sequencer acting. PD is released at 50 ns. The shaded band is the
   output swing of a -40 dBm tone at 950 MHz and the red line its amplitude over windows of 95
   cycles.

.. figure:: sweep_gain.png

   Gain of every code at the five corners, tt bold.

Layout
------

Every block is drawn in Magic from the PDK's device generators and passes
DRC, LVS and the LEF check. Their extracted netlists replace the schematics in
every figure marked extracted. The rows marked extracted with R are simulated
on Magic's extraction with wire resistance, every finger a device. The others
are simulated on Magic's capacitance-only extraction with each device's
parallel fingers written once with a multiplier, which gives the same answer
as the separate fingers and runs about five times faster (design notes, "Every
finger a device", which names the runs).

.. figure:: layout_att_in.png

   att_in

.. figure:: layout_lna.png

   LNA

.. figure:: layout_att_rear.png

   att_rear

.. figure:: layout_s2d.png

   s2d

.. figure:: layout_bias.png

   bias

Using the model
---------------

The Python model (``arofe/model.py``) describes the front end as a cascade of
two-port networks, one for each block in each of its states, taken from runs
of that block alone at the corner you choose. It gives the gain of every code
across the band, the step errors, the noise figure and IIP3 without a run of
the whole chain. The model bench takes every block from the
capacitance-only extraction with merged fingers and compares the model with
the transistor chain on those same netlists: its gain at 1550 MHz agrees with
them within 0.0008 dB at every code and corner (row ``model_agreement`` in the
characteristics below). The model, its noise figure and its Touchstone files
therefore hold for the capacitance-only extraction only, which gives a wire no
resistance. In the sign-off runs of both extractions of the same design
(characteristics below), the capacitance-only extraction reads 0.5 to 1.5 dB
more gain and 2.0 to 2.8 dB less noise figure at code 0 than the extraction
with resistance on which the limits are judged, over the corners and the band;
at ff_hot, the worst corner, 1.10 dB more gain (11.01 against 9.91 dB) and
2.80 dB less noise figure (6.92 against 9.72 dB). The files show the 10 dB
gain and 7 dB noise figure rows met where the IP misses them.

Run it at every corner with::

   make model

This prints a table of each code's gain, step and step error at 1550 MHz, the
noise figure and IIP3 at code 0, and the model's IIP3 of every code at 950,
1550 and 2150 MHz. It writes the same tables to ``doc/model_record.rst`` and
the cascade of each code as a Touchstone file to
``build/model/touchstone/CORNER/model_codeN.s2p``. Port 1 of each file is the
node behind the 75 ohm source and port 2 the quad's differential input, with
the quad and the IF ports inside, so you can load the files into your own
simulator or into scikit-rf to study a board match or a different source.

The IIP3 of every code across the band comes from the model only. Each
stage's own IIP3 is measured at 960 and 980 MHz in its code 0 state and held
across the band and the codes, while the gain to each stage follows the code
and the frequency. Use the transistor two-tone run (``signoff sim
signoff/arofe.toml iip3``) where you need a figure that the limits judge.

Regenerating the datasheet
--------------------------

The characteristics and curves are generated. To bring them up to date, run
the sign-off, the band sweep and the generator in this order::

   make signoff
   make sweep-gain
   make datasheet

``make signoff`` runs both ``signoff/arofe.toml`` (capacitance only) and
``signoff/arofe_rc.toml`` (wire resistance). ``make datasheet`` reads
``spec/values.csv`` and ``report.json`` of the last run of each, in
``build/signoff/arofe`` and ``build/signoff/arofe_rc``, and the sweep's runs in
``build/sweep``, and stops with an error when any of them is missing. It
reruns the sparam and wake benches at tt into ``build/datasheet/tt`` and the
sparam and noise benches on the resistance extractions into
``build/datasheet/rc`` for the curves. A row missed in those runs is quoted as
missed; any other failure of them stops it. It refuses to write when a sparam
run differs from the sweep or from its sign-off run by more than 0.02 dB,
because the design has then changed since. Note that ``signoff sim`` without
``--out`` writes into the sign-off run's folder, and the generator will then
refuse the mixed folder.
