Strap fringe on the bottom-plate tracks
=======================================

The first extraction of ``cdac`` had a met2 avss strip over each channel between capm edges, and the tracks under it. The coupling from each top plate to its own bottom-plate nodes, divided by the node's units, was 180.5 aF for the nodes on the four inner tracks of a channel but 183.6 aF and 190.7 aF for the nodes on the two outer tracks, and 188 aF for most nodes of the centre rows, whose tracks are the outer ones of their channels. Magic extracts a fringe from each strap edge down to the tracks past the edge of the shield strip, along every gap between rows, where no plate lies between. Computed from the extracted capacitances with a unit of 2.64 fF, and with the step errors defined as on the page Sampler and capacitor DAC, bit 7 came out 0.092 LSB short and bit 6 0.053 LSB long, against the 0.1 LSB of the ``dac_step_error`` row. Widening the strips to 0.17 um under the capm edges changed nothing.

The shield is now an avss met2 plane under the whole array, open under each active plate, which shields itself, and around each tap landing. No part of a bottom-plate net outside its own plate can see a strap. The plane over the tracks adds about 0.1 fF per micrometre of track to the bottom-plate nodes, which costs reference charge but no ratio. The same calculation then gave at most 0.023 LSB, and ``dac_nodes`` on the extracted netlist (``signoff run signoff/cdac.toml``) gave -0.024, -0.019 and -0.031 LSB at tt, ss_cold and ff_hot.
