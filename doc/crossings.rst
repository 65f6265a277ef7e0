Crossings of the ranges
=======================

The five sign-off corners pair slow transistors with high poly and MIM values
and fast ones with low. The crossings below pair them the other way, and take
the fast, hot corner at the lowest supply. Each block's short benches were run
once at each crossing with ``make crossings JOBS=6`` (configuration
``crossings/crossings.toml``, which adds these corners to the sign-off
configuration) on 2026-12-23, with att_in and the LNA extracted. The run is not
part of CI. A figure is judged against the same row as at the corners.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14 20

   * - Crossing
     - S11 worst (dB)
     - Gain worst (dB)
     - M1 (mA)
     - Saturation margin (V)
     - Input step (dB)
   * - x_ss_cold: ss, typical poly and MIM, -20 C, 1.71 V
     - -9.59
     - 15.79
     - 7.90
     - 0.125
     - 11.92 to 11.97
   * - x_ff_hot_low_vdd: ff, low poly and MIM, 85 C, 1.71 V
     - -8.63
     - 11.51
     - 9.22
     - 0.222
     - 11.81 to 11.95
   * - x_ss_low_rc_cold: ss, low poly and MIM, -20 C, 1.71 V
     - -9.17
     - 14.16
     - 9.56
     - 0.118
     - 11.80 to 11.89
   * - x_ss_low_rc_hot: ss, low poly and MIM, 85 C, 1.71 V
     - -9.40
     - 13.08
     - 9.51
     - 0.117
     - 11.78 to 11.90
   * - x_ff_high_rc_cold: ff, high poly and MIM, -20 C, 1.89 V
     - -8.29
     - 14.02
     - 6.74
     - 0.268
     - 12.07 to 12.09
   * - x_ff_high_rc_hot: ff, high poly and MIM, 85 C, 1.89 V
     - -8.14
     - 12.76
     - 6.61
     - 0.198
     - 12.02 to 12.05

Every row holds at every crossing. The LNA loop keeps at least 87.9 deg of
phase margin and 11.58 dB of gain margin, the bias starts within 132 ns, the
switch rows hold (13.3 and 42.0 ohm at worst), the gain with 25 ohm IF ports
stays at 10.91 dB or more, and a 1 pC kick into the s2d's common mode decays
to at most 0.0015 of its first deviation 300 ns later (x_ff_high_rc_hot),
against the 0.1 of row ``s2d_cm_kick``. A run of the fast, high-poly case at
85 C and 1.71 V, from a scratch copy of the configuration, gave M1 6.45 mA.

The first run of these crossings missed four rows, each since mended. Each
mended case is kept as a row at all six crossings in its own configuration,
``signoff/arofe_crossings.toml``, which CI runs with the others (gain, S11,
steps, M1's current, saturation margins and att_in's own step):

- S11 read -6.56 dB at x_ff_high_rc_hot, because RF follows the poly under the
  constant-gm bias. RF is shorter and the input coupling larger.
- The s2d pair kept 0.018 V above Vdsat at x_ss_low_rc_hot. ib_s2d now takes
  part of the LNA's trim.
- M1 ran 9.64 mA at x_ss_low_rc_cold. The third LNA bias unit and the trim
  sink are narrower.
- att_in's step read 11.68 dB at x_ss_low_rc_hot. Its shunt legs are shorter,
  and the rear 9 dB section is larger to keep the 3 to 4 step centred.

The steps bench was run at the six crossings in the same state (``signoff sim
crossings/crossings.toml steps``, 2026-12-23). The steps read 2.65 dB at worst
(x_ss_low_rc_cold) to 3.43 dB (x_ff_high_rc_cold), inside the 2.4 to 3.6 dB
row, and ``make crossings`` now runs that bench too.
