IIP2 attempt 2: MIMs from the NMOS gate to both drains
======================================================

MIMs of 30 to 150 fF from the s2d's NMOS gate to both drains were meant to
cancel the common-mode current that the tail and source capacitances leak. The
product turned in phase and kept its size within 0.8 dB at ss_cold, and every
femtofarad loads s2d_in. Rejected.
