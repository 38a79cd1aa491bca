Gain law under mismatch, attempt 1: reference diode and law master
==================================================================

Change (commit 7f31117, second revision): the reference diode in vga_bias and the law's master copy went from
W 4 um, L 2 um (8 um2) to W 16 um, L 8 um, the same W/L.

Cause it was aimed at: the copy's mismatch set a sigma of 2.5% on the law's scale and 2.4 dB on the law block's
span in 30 samples of the law block at tt (schematic).

Result: the law block's span sigma fell to 0.53 dB, but the chain's gain still spread 1.4 to 1.7 dB at every vctrl
in 30 samples at tt (schematic core), so the law block was not the main term. The three gain-law rows under
mismatch stayed unmet.
