Design review
=============

The plan of the front end was reviewed before design, and again once the first
circuits existed. Each finding below broke the plan with a concrete case. The
table gives the case, its severity, the fix, and the bench or run that covers
it. Rows that name a corner other than tt are covered by that bench at every
corner of the sign-off configuration, but only the typical corner is closed so
far (see the open items in ``signoff/pending``).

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
     - Switches are sized at ss_cold and 1.71 V.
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

With 25 ohm IF ports the gain at code 0 and tt is 12.5 to 12.8 dB, against
13.9 to 14.1 dB at 50 ohm (``signoff sim signoff/arofe.toml sparam --corner
tt``, schematic). The 25 ohm minimum is a requirement on the transimpedance
stage that follows.
