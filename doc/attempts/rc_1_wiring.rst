Resistance rows attempt 1: every block redrawn for its currents
===============================================================

Every block was redrawn by the wiring rules of the design notes ("Wiring drawn
for its currents"): vias over every finger, metal3 straps, stacked supply and
ground metal, pins where the current enters. On the landed drawing the chain
read 2.98 to 6.65 dB of gain with 25 ohm IF ports and 11.8 to 14.0 dB of noise
figure at tt. With the LNA, att_in, att_rear and bias redrawn and the s2d in its
first redraw it read 8.85 dB of gain with 25 ohm IF ports and 9.45 to 10.08 dB
of noise figure at ff_hot (``signoff sim signoff/arofe_rc.toml sparam noise
--corner ff_hot,tt``). Kept.
