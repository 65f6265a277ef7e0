IIP2 attempt 3: the s2d's tail and top capacitances halved
==========================================================

The tail was 230/0.3 in place of 460/0.3 and the top source 320 um. IIP2 at
ss_cold did not change. A tail of 230/0.15 gained 2.9 dB there only because its
current fell by 12% at ss_cold and rose by 12% at ss_hot. Rejected.
