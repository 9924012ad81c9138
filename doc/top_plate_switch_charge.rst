Top-plate switch charge
=======================

The first lvt top-plate switches had a short of 40 um by 1 um across the plates. ``conversion`` at tt then read 41, 148, 258, 426, 597, 765, 875 and 982 for the centres of codes 42 to 981, each outer level 1 LSB further from mid-scale. The top plates carried a residue offset of about 0.8 LSB that grew with the input. When the switches open, the channel charge of the short, about 130 fC by hand calculation, divides between the two plates by the impedance behind each plate, and that impedance includes the on-resistance of the input gates, which depends on the input voltage. A hand deck that samples a level through the sampler and sets the DAC straight to the code's final state read the threshold of code 42 0.74 LSB off with the 40 um short and 0.05 LSB off with a 10 um short at tt.

The short is now 10 um by 1 um, and ``conversion`` reads every level exactly at tt, ss_cold and ff_hot. Larger switches would hold the plates better at the start of a track but cost accuracy in the same way (switches of 40 um at L = 0.5 um moved the threshold by 3.7 LSB at tt in the hand deck), so the first track is handled by the logic instead (see First track after wake-up).
