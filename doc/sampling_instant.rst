Sampling instant and bottom-plate reset
=======================================

The first whole conversion at tt read every level about 0.6% too close to mid-scale (code 45 for 42, 978 for 981). The top-plate switches and the bottom-plate drivers were both switched from the rising edge that starts cycle 5, through port buffers of equal delay, so the drivers began to move the plates while the top-plate switches were still partly on. Part of the sampled charge then flowed to ``vcm``, which scales the input but not the later DAC steps.

``tsmp`` now falls on the falling edge in cycle 4, from a negative-edge flop gated with the track flop, and the plates reset half a cycle later. Tracking lasts 281 ns. The same run then converted all eight levels with no error (``conversion``, tt, schematic).
