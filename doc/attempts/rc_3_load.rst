Resistance rows attempt 3: RL raised to 95 ohm
==============================================

RL at 95 ohm (l = 2.0 um) gave 10.16 dB of gain, 9.27 dB with 25 ohm IF ports
and 9.60 dB of noise figure at ff_hot (``signoff run signoff/arofe_rc.toml``),
but the lower drain level took the LNA's IIP3 share at ss_hot to 0.56 dBm
against its +1 dBm row (``signoff run signoff/arofe.toml``). Rejected, and RL
stays at 88 ohm. A positive-feedback capacitor of 9 um in place of 7 um gave
0.19 dB with 25 ohm IF ports in a scratch copy of the ff_hot run and was not
taken, because it sets the loop's gain margin.
