Gain law under mismatch, attempt 2: gate-ladder current sources
===============================================================

Change (on the schematic, recorded in the design notes with commit b36d516, not kept): each stage's gate-ladder
sources at four times the area (the vbn copy W 4 um, L 8 um, the PMOS mirror W 8 um, L 8 um).

Cause it was aimed at: the ladder steps set the segments' turn-on, so a step error moves a stage's degeneration
against the replica's.

Result, 30 samples at tt on the schematic: a span sigma of 1.39 dB against 1.43 dB without the change, so the
ladder steps are not the cause. The stages' own DC offsets at vctrl 0.6 V (sigma 0.8, 1.5 and 1.9 mV across the
sources of stages 1 to 3) were also too small to move the segments' conductance by that much. The rows stayed
unmet.
