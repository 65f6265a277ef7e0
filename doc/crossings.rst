Crossings of the ranges
=======================

The five sign-off corners pair slow transistors with high poly and MIM values
and fast ones with low. The crossings below pair them the other way, and take
the fast, hot corner at the lowest supply. Each block's short benches were run
once at each crossing with ``make crossings JOBS=2`` (configuration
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
     - -8.05
     - 16.22
     - 7.99
     - 0.116
     - 11.79 to 11.91
   * - x_ff_hot_low_vdd: ff, low poly and MIM, 85 C, 1.71 V
     - -7.18
     - 12.50
     - 9.21
     - 0.223
     - 11.72 to 11.94 (missed)
   * - x_ss_low_rc_cold: ss, low poly and MIM, -20 C, 1.71 V
     - -8.00
     - 15.03
     - 9.64 (missed)
     - 0.113
     - 11.72 to 11.91 (missed)
   * - x_ss_low_rc_hot: ss, low poly and MIM, 85 C, 1.71 V
     - -7.82
     - 12.35
     - 9.51
     - 0.018 (missed, s2d pair)
     - 11.68 to 11.89 (missed)
   * - x_ff_high_rc_cold: ff, high poly and MIM, -20 C, 1.89 V
     - -6.82 (missed)
     - 14.30
     - 6.81
     - 0.263
     - 11.91 to 11.97
   * - x_ff_high_rc_hot: ff, high poly and MIM, 85 C, 1.89 V
     - -6.56 (missed)
     - 13.60
     - 6.62
     - 0.215
     - 11.85 to 11.91

At every crossing the LNA loop keeps at least 92.8 deg of phase margin and
12.3 dB of gain margin, the bias starts within 118 ns, the switch rows hold
(13.3 and 42.0 ohm at worst), and the gain with 25 ohm IF ports stays at
11.9 dB or more. A 1 pC kick into the s2d's common mode decays to at most
0.0015 of its first deviation 300 ns later (x_ff_high_rc_hot), against the
0.1 of row ``s2d_cm_kick`` (``signoff sim crossings/crossings.toml cmkick``
at each crossing, run alone on 2026-12-23). The rows for S11, M1's current, the saturation margin and the
input step are missed at the crossings marked above. The s2d pair's margin at x_ss_low_rc_hot was mended
by a trim on ib_s2d and reads 0.117 V since (``signoff sim
crossings/crossings.toml sparam lnaop --corner x_ss_low_rc_hot``, run alone on
2026-12-23). The others stand in ``signoff/pending`` with their causes: the
LNA's feed-forward MIM adds input capacitance, M1's trim cannot take out both
the poly and the mobility, and the input step moves with the poly against the
switch resistance. A hand run of
the fast, high-poly crossing at 85 C and 1.71 V gave M1 6.25 mA, also under its
row.
