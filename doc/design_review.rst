Design review
=============

The plan of the front end was reviewed before design, and again once the first
circuits existed (S1, S2), and once more after the first landing at the
typical corner (C1 to C7). C8 to C12 came from a review of the changed blocks
and from the runs at the crossings of the ranges, and D1 to D6 from a review of
the signed-off design with att_in and the LNA drawn. E1 to E6 came from a review
of the drawn chain with resistance extracted, and G1 to G5 from a review of the
plan to redraw its wiring. Each finding below broke the
design with a concrete case. The table gives the case, its severity, the fix, and the bench or run
that covers it. Every bench named here runs at all five corners of the
sign-off configuration unless its row says otherwise, and what is still open
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With RF DC-coupled from M3's source to M1's gate, the supply sets M1's
       current. At ss_cold only 0.2 to 0.3 V is left across RL, and the gain
       falls by 3 to 4 dB. A 1 mm M1 would restore it but puts 1.4 to 1.8 pF
       on rfin.
     - blocker
     - M1 is a 1/80 mirror of ``ib_lna`` through a cascoded replica and
       4 kohm, RF reaches the gate through a MIM, and a PMOS source carries
       1 mA beside RL.
     - ``lnaop`` rows ``lna_m1_current``, ``lna_rl_drop`` and
       ``saturation_margin``, then ``sparam`` and ``noise`` at every corner
   * - R2
     - A matched rear pad needs a 50 ohm termination, so the follower gains
       0.43 and IIP3 falls to about -10.4 dBm.
     - serious
     - The s2d termination is 300 ohm, and the rear sections are series
       dividers from the follower.
     - ``iip3`` at every corner, rows ``iip3_lna_share`` and
       ``iip3_rear_share``
   * - R3
     - Sections defined by absolute loss leave the 0 to 1 step at 2.0 dB.
     - serious
     - Each section is set against its own through path, and the 3 to 4 step
       is the difference of the 12 dB step and the 9 dB section.
     - ``steps`` at every code and corner, 30-sample ``step_mismatch``
   * - R4
     - A 500 ohm IF load lets an s2d into 580 ohm pass, which gives 8 dB once
       the transimpedance stage is added.
     - serious
     - Each IF port is 50 ohm to 0.6 V, and s2d is a transconductor with
       current-source loads.
     - ``sparam``, ``noise`` and ``iip3`` with that fixture
   * - R5
     - A probe between M3 and RF leaves the C2 loop closed, and the unplugged
       input is never run.
     - serious
     - Tian's probe cuts M3's source before RF and C2 split, at codes 0 and 7
       with a 75 ohm and an open input.
     - ``stability`` rows ``lna_phase_margin`` and ``lna_gain_margin``,
       ``kick`` row ``lna_kick``
   * - R6
     - With PD low during the supply ramp, the sequencer starts from random
       flip-flops and can raise ``ready`` or drive two sections.
     - serious
     - The bias block gives ``ok`` above 80% of its current, and the
       sequencer resets on PD or the absence of ``ok``.
     - ``seqsim`` random-start test, ``startup`` supply ramp with PD low
   * - R7
     - With M1's gate pulled low in power-down, 2.8 mA runs through M3 and
       RF.
     - minor
     - RF is AC-coupled, and every bias node is clamped to a rail.
     - ``pdcurrent`` at ff_hot with each branch as a row
   * - R8
     - Switches sized for 1.8 V of overdrive are 1.5 times too resistive at
       ss_cold.
     - minor
     - Switches are sized at ss_hot, where mobility at 85 C makes them 1.35
       times more resistive than at ss_cold.
     - ``switches`` rows ``switch_through`` and ``switch_section``
   * - S1
     - Nothing sets the DC level of the s2d drains. With current-source loads
       5% off, the drains leave the loads' or the pair's saturation, and
       neither the corner runs nor the step mismatch run shows it.
     - serious
     - The load gates are driven from both drains through 10 kohm
       res_high_po (common-mode feedback). Gain and saturation margins are
       run under mismatch.
     - rows ``gain_mismatch`` and ``saturation_margin_mismatch`` (30 samples
       at every corner, s2d pair, tail and load included)
   * - S2
     - The IF condition of at most 50 ohm allows a 10 ohm port, which lowers
       the gain by about 2.7 dB and fails the 10 dB limit.
     - serious
     - The transimpedance stage must present 25 to 50 ohm. Gain is held at
       25 ohm and IIP3 at 50 ohm.
     - row ``gain_low_if`` (``sparam`` with 25 ohm IF ports), ``iip3`` at
       50 ohm
   * - C1
     - The noise figure was 7.0 to 7.2 dB at ss_hot and 7.7 to 8.3 dB at
       ff_hot. At ff_hot the s2d made half of the added noise, its PMOS
       loads a fifth, on a fifth of the supply current.
     - serious
     - The s2d's PMOS pair now takes the input through MIMs, so the loads
       add transconductance on the same current instead of noise, and the
       drains are loaded by resistors to a decoupled common mode. The LNA's
       output sink is driven from g1, which takes 0.2 to 0.3 dB off the noise
       figure, and the attenuator switch gates are fed through 22 kohm.
     - ``nf`` at every corner, LNA and att_in extracted
   * - C2
     - IIP3 was -10.3 dBm at ss_cold. At ss_hot the LNA's followers dropped a
       whole Vgs from a 0.94 V drain and their sinks kept 0.05 V above Vdsat,
       so the LNA's own share fell to -7.7 dBm and a sink left saturation
       under mismatch.
     - serious
     - The followers and the cascode are nfet_01v8_lvt, Rc keeps M1 0.3 V
       above Vdsat at ss, and the output sink's gate is driven against the
       output. The s2d's resistive loads keep the signal current off the
       quad's switches.
     - ``iip3``, ``iip3_lna_share``, ``iip3_rear_share`` and
       ``saturation_margin_mismatch`` at every corner
   * - C3
     - The 3 to 4 step spread 0.56 dB across the band at ff_hot and held most
       of the mismatch spread. Measured alone, the 12 dB input step was flat
       within 0.1 dB, so the slope came from the rear 9 dB section, whose
       compensation MIM and the s2d gate capacitance move in opposite
       directions over the corners.
     - serious
     - A MIM switched onto the rear output whenever the through path is off
       makes the section's load track its compensation MIMs. The input pi is
       deliberately unmatched, so its switches move its loss as the through
       switch moves the through loss, and a MIM across its pad-side shunt leg
       removes the remaining slope. The rear sections were set again against
       the new s2d input.
     - ``step`` and ``step_mismatch`` at every corner, ``att_in_step`` on
       att_in alone (extracted)
   * - C4
     - M1 ran 6.7 mA at ss_cold and 12.0 mA at ff_hot, because the
       constant-gm current follows mobility and the poly.
     - minor
     - ``ib_lna`` is three core units less a 4/3 mirror of a diode with a
       resistor across it, which takes out the rise with temperature and
       mobility. M1 and M2 use fingers of the replica's width, which holds
       the 80 to 1 ratio.
     - ``lna_m1_current`` at every corner
   * - C5
     - The wake and chain benches bridged the sequencer at a fixed 1.8 V and
       0.9 V, and the settling figure moved in 100 ns steps.
     - minor
     - The bridges follow the corner's supply, and the settling extractor
       judges a 100 ns window every 10 ns.
     - ``wake`` and ``function`` at every corner
   * - C6
     - The LNA loop's gain margin was 9.996 dB at ss_cold with the input open,
       met by rounding only, and the figure was read off the sweep's grid.
     - minor
     - C2 is 7 um (0.1 pF), and the margin is interpolated to the -180 deg
       crossing.
     - ``lna_gain_margin`` at every corner
   * - C7
     - M3 and M4 tie their bodies to their sources, ideal wire loads sat in
       the drawn blocks, and three MIMs exceeded the generator's 30 um.
     - serious
     - M3 and M4 sit in their own p-wells in one deep n-well with an n-well
       split between them and an n-tap ring to vdd. The wire loads left
       att_in and the LNA, whose extractions carry the real ones, and every
       MIM is a set of units of at most 30 um.
     - ``lvs`` and ``drc`` of att_in and the LNA, and every row of the chain
       on their extractions
   * - C8
     - The s2d's common-mode loop (drains, vcm, the divider and the PMOS
       gates) had no bench. A loop that rang or crept would spoil the
       wake-up settling, and nothing would show it.
     - minor
     - A 1 pC kick into vcm at code 0 must decay to a tenth within 300 ns.
       The loop undershoots by about a tenth of the kick and settles in
       about 200 ns (``signoff sim signoff/arofe.toml cmkick`` at tt,
       2026-12-23).
     - ``s2d_cm_kick`` at every corner, ``make crossings``
   * - C9
     - At the crossing of ff devices with high poly and MIM, S11 read -6.56 dB
       at 2150 MHz. The constant-gm bias holds gm times R, so RF rises with
       the poly and the input resistance reached 117 ohm.
     - serious
     - RF is shorter and the input coupling has six units. The shorter RF
       raised the input step, so att_in's shunt legs and the rear 9 dB section
       were set again to keep the 3 to 4 step centred.
     - ``crossing_s11`` and ``crossing_step`` at six crossings, ``s11`` and
       ``step`` at every corner
   * - C10
     - At ss devices with low poly at 85 C, the s2d pair kept 0.018 V above
       Vdsat, because ib_s2d followed the poly and mobility untrimmed.
     - minor
     - ib_s2d takes 2/3 of the LNA trim diode's current off two core units.
     - ``crossing_saturation_margin`` at six crossings
   * - C11
     - At ss devices with low poly at -20 C, M1 ran 9.64 mA over its 9.6 mA
       row.
     - minor
     - The third LNA bias unit and the trim sink are narrower, which centres
       M1 between the two poly extremes.
     - ``crossing_m1_current`` at six crossings
   * - C12
     - att_in's own step read 11.68 dB at ss devices with low poly at 85 C,
       under its 11.75 dB row.
     - minor
     - The shunt legs are 0.04 um shorter.
     - ``crossing_att_in_step`` at six crossings

   * - D1
     - The second harmonic of a 1000 MHz carrier lands at 2000 MHz, in band.
       Tones at 1000 and 1100 MHz gave an IIP2 of +2.0 dBm at tt and
       -2.7 dBm at ss_cold, under the reference's +1.37 dBm. Referred from the
       LNA output it was +5.0 to +9.7 dBm, so the s2d and the quad took 5 to
       8 dB off.
     - serious
     - The s2d's PMOS pair runs from a current source under the common-mode
       loop in place of poly. Three attempts are recorded in the design
       notes. The row still misses at the slow corners (-0.65 dBm at
       ss_cold on the drawn chain, ``signoff run signoff/arofe.toml`` at
       commit d6d0f4a) and stands in ``signoff/pending``.
     - ``iip2`` and ``iip2_rear_share`` at every corner, the extractor's
       known-answer tests (tests/test_iip2.py)
   * - D2
     - att_rear, s2d and bias ran as schematics, so every analog row was met
       on the schematic only. 50 fF more on s2d_in moved the smallest step at
       ff_hot from 2.79 to 2.61 dB, and a MIM bottom plate adds about
       0.019 fF/um2.
     - serious
     - The three blocks are drawn. MIM bottom plates face the internal nodes
       of the s2d, and the rear sections and load MIM were fitted again
       against the extracted chain. The s2d loads are longer to win back the
       gain that the drawn s2d input costs.
     - signoff/att_rear.toml, signoff/s2d.toml and signoff/bias.toml, and
       every row of signoff/arofe.toml with all five blocks extracted
   * - D3
     - The documents called the mixed view (two blocks extracted, three
       schematic) extracted, where the sign-off says met on the schematic.
     - minor
     - The documents use the sign-off's words. All five blocks are now
       extracted.
     - README and datasheet
   * - D4
     - The gain with 25 ohm IF ports given here was stale (12.5 to 12.8 dB
       against 13.32 to 13.58 dB from ``make typ CODE=0``).
     - minor
     - The figure below names its run.
     - ``gain_low_if`` at every corner
   * - D5
     - The noise bench's noiseless source with the 290 K term added in its
       formula had no known-answer test.
     - minor
     - A matched 6 dB pad in place of the chain must read
       F = 1 + (L - 1) T / 290 K within 0.05 dB at -20 and 85 C.
     - tests/test_noise_method.py, with tests/cases/noise_pad.spice
   * - D6
     - No block had an abstract for the team that places it.
     - minor
     - Each block's Magic script writes a LEF abstract beside its GDS.
     - the ``lef`` check of each block's configuration
   * - E1
     - Capacitance-only extraction gives a wire no resistance. With resistance
       the LNA's own gain read 6.38 dB at ff_hot, the s2d's -1.59 dB at
       ff_cold, the input step 9.78 dB and the 3 dB rear step 1.79 dB, and the
       chain 3.97 dB of gain and 14.0 dB of noise figure at tt.
     - blocker
     - Every block redrawn for its currents, each block's configuration and
       the chain's small-signal runs extracted with resistance, and the circuit
       changed where wiring was not enough (RL, M1's and the followers' gates
       contacted at both ends).
     - each block's row in its own configuration with ``parasitics = "rc"``,
       the rows of signoff/arofe_rc.toml, and the wiring-cost table in the
       design notes
   * - E2
     - The LNA's vss pin was 1.0 by 0.3 um of metal2 and carried 11 to 14 mA
       where the technology LEF allows 0.84 mA for that width. Every block's
       supply pins were that size.
     - blocker
     - Straps, rails, pins and cuts sized at no more than half the LEF's
       density at 90 C. The LNA's vdd and vss are metal5 planes with via
       arrays.
     - the current-density table in the design notes, and ``rc_rail_drop``
   * - E3
     - IIP2 read -0.65 dBm at ss_cold against +1.37 dBm, with three attempts on
       the s2d only, while the LNA's own product was as large.
     - serious
     - The LNA's product was analysed at ss_cold (followers, cascode,
       feedback) and the feedback follower now runs at 2.0 mA (attempt 4).
     - ``iip2`` and ``iip2_rear_share`` at every corner, the row pending
   * - E4
     - With 0.35 pF of pad and ESD at rfin, S11 at ff_cold reads -6.98 dB.
     - serious
     - None yet: the pad tolerance becomes a row of the core's assembly.
     - listed in ``signoff/pending``
   * - E5
     - The README quoted a CI time from another machine.
     - minor
     - Each figure names its run and its machine.
     - README
   * - E6
     - The datasheet and README called gain, noise figure and 25 ohm gain met
       from capacitance-only runs.
     - serious
     - Those rows are quoted from the resistance extractions.
     - ``make datasheet``
   * - G1
     - The tightest gain row is the gain with 25 ohm IF ports, with 0.41 dB of
       margin on capacitance only, and the attenuators' through paths were
       unbudgeted.
     - serious
     - One budget of 0.5 dB for the chain's code-0 gain at ff_hot with 25 ohm
       IF ports, and the circuit gains what the wiring costs.
     - ``rc_gain_low_if`` at every corner and the wiring-cost table
   * - G2
     - A 0.3 ohm source rule for M1 is below what its contacts allow (0.40 ohm
       before any metal).
     - serious
     - The target is 0.5 ohm with contacts. The drawn LNA reads 0.64 ohm, of
       which 0.54 ohm is the terminal resistance of one contact column per
       strip, so the target is pending and RL wins back the gain.
     - ``lna_gain`` with resistance, the figure in the design notes
   * - G3
     - In the assembled core the rails would add about 0.84 ohm per 100 um of
       metal4 between rfin's ground and the LNA's vss pin.
     - serious
     - None yet: the LNA's vss gets a strap of its own to a pin beside rfin
       when the core is assembled.
     - listed in ``signoff/pending``
   * - G4
     - No limit held the supply drop, and the saturation margin had 48 mV of
       room at ff_hot on capacitance only.
     - serious
     - Each rail drops at most 10 mV at ff_hot from its pin to its farthest
       transistor, and lnaop runs on the resistance extractions.
     - ``rc_rail_drop``, ``rc_saturation_margin`` and ``rc_m1_current`` at
       every corner
   * - G5
     - The crossings ran on capacitance only, while the input step at
       ``x_ss_low_rc_hot`` had 0.03 dB of margin.
     - minor
     - signoff/arofe_crossings.toml extracts resistance.
     - every crossing row with resistance

With 25 ohm IF ports the gain at code 0 is 9.01 dB at worst, at ff_hot, and
9.57 dB at ff_cold with wire resistance extracted (``signoff run
signoff/arofe_rc.toml`` of 2026-12-24 at commit 041fff9), against 10 dB, and
the row stands in ``signoff/pending``; on the capacitance-only extraction it
reads 10.12 dB. The 25 ohm minimum is a requirement on the transimpedance
stage that follows.
