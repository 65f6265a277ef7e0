IIP2 attempt 4: the LNA's feedback follower at 2.0 mA
=====================================================

The LNA's own product at ss_cold comes mostly from its feedback follower (see
"Second-order intercept of the LNA" in the design notes). Its sink has 20
fingers in place of 15, so it runs at 2.0 mA. The chain reads -0.14 dBm at
ss_cold against -0.83 dBm before, and the share at the s2d input +5.73 dBm
(``signoff sim signoff/arofe.toml stability iip2 --corner ss_cold`` at commit
21f12d1). Kept. Power leaves no room for 2.5 mA.
