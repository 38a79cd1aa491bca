Gain law under mismatch, attempt 3: tail units and common-mode references sized for matching
============================================================================================

Change (fourth revision): the split and auxiliary tail units at sixteen and four times the area with their diodes
and every copy made of the same unit, the vcmi replica's units and the vcmo buffer's pair and mirror resized. The
groups were chosen from ``make mismatch-groups`` (10 samples at tt, schematic), which put the spread in the
replica's split tails, the replica's pair and vcmo against the stages' output common mode.

Result: sigma of the chain's gain at vctrl 0.2, 0.6 and 1.0 V from 1.23, 1.06 and 1.12 dB to 0.89, 0.77 and 0.90 dB
(make mismatch-groups). In 30 samples at tt with the extracted core (CI run of 6de0291) the worst span rose from
38.09 dB (CI run of 07c6967) to 39.67 dB (3 of 30 under 40 dB), the worst maximum gain from 37.05 to 37.75 dB (2 of
30 under 38 dB), and the worst dB-linearity error fell from 3.48 to 0.94 dB, which meets its row. The law's NMOS
units at four times the area took the law group from 0.44 to 0.33 dB at vctrl 0.2 V, but slowed the law's settling
so that the transient gain row missed at fast_hot, and they were not kept.

What is left: the replica's pair gives 0.52, 0.81 and 1.20 dB of the chain's sigma at the three points. Its offset
(about 1.1 mV sigma) stands against 32 mV of replica input at the top of the law, and the pair's area is fixed by
its Vgs, since a longer pair leaves no Vds at the minimum-gain peak. Its offset variance falls only as the
replica's current rises, which the power row does not allow. Only a chopped replica or a power-up trim of its
offset takes the term out; that is a new mode, planned after the specification is built.
