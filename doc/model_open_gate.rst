Open sampler gate in the model
==============================

The first cut of the model held each node at v(t_s) - R(v) C dv/dt alone. On the planted sampler fault at ss_cold the sampler's testbench read no conduction above about 0.8 V, where the nfets alone are off, and a negative on-resistance at 1.19 V from leakage against the 1 mV drive. The bench stopped on the negative value, and a resistance taken as open would have put the held level kilovolts from the input, so the record's largest bin was not the signal and the spectrum script rejected it. Either way the run crashed instead of failing the row.

A node now settles during the track from the state that the last conversion left, as a first-order response to the input's slope over the track window, so a gate with a large time constant holds the last state and a working gate leaves only the lag tau dv/dt. An on-resistance that is not positive or not finite is taken as 1 Gohm. On the patched copy at ss_cold the bench then printed an SNDR of 5.6 dB (hand run, not kept), and the figures of the unpatched design did not change, because every working node settles within a nanosecond.
