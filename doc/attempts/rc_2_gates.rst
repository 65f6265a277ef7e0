Resistance rows attempt 2: gates contacted at both ends
=======================================================

The noise summary at 2150 MHz and ff_hot put about a sixth of the added noise
in the LNA's gate poly (g1 and d) and nearly a third in the s2d's (ga, vb, gpa,
gpb). M1 and both LNA followers are now drawn at a 0.54 um pitch with gate
contacts at both ends, and the s2d's pair has 5 fingers of 8 um in place of 4
of 10 um. With the s2d redrawn, the chain reads 9.03 dB of gain with 25 ohm IF
ports and 9.70 dB of noise figure at ff_hot (``signoff run
signoff/arofe_rc.toml`` at commit dd86e4a). Kept.
