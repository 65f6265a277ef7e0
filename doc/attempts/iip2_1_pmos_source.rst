IIP2 attempt 1: PMOS current source under the s2d's PMOS pair
=============================================================

A PMOS current source (480/0.15) replaced 68 ohm of poly under the s2d's PMOS
pair, its gate driven by the common-mode loop. The chain's IIP2 at ss_cold rose
from -2.7 to +0.8 dBm before the three blocks were drawn (``signoff sim
signoff/arofe.toml iip2`` at the five corners). Kept. The design notes,
"Second-order intercept of the s2d", give the whole run.
