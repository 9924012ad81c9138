Top plate at a full-scale swing
===============================

``conversion_fullscale`` converts the centres of codes 4 and 1019 in turn, so that the input swings from one end of full scale to the other between every two samples. With the input gates driven straight by the logic's kit buffers on ``smp`` and ``smp_b``, it read a highest top plate of 1.549 V at ss_cold, 71 mV below the 1.62 V of ``avdd``, at the start of the second track, the first after a swing (``signoff sim tb/crossings.toml conversion_fullscale --corner ss_cold,tt,ff_hot --at fullscale=1 --samples 0``, extracted DAC). Every code was right. At tt and ff_hot the highest plate, 1.438 V and 1.417 V, came during a conversion. At the start of a track each side's bottom plates move from the state that the last conversion left, whose mean is the last sample, to the new input, up to 1.2 V. The buffers closed the gates within a few nanoseconds, and the top-plate switches to ``vcm``, 9.2 kohm at ss_cold, could not hold a plate against the attenuated step, as at the first track before the wait tracked the input (1.707 V, see First track after wake-up). The plate stayed inside ``avdd``, but at the plan's upper bound of about 1.55 V for a plate and with no margin for a faster edge.

The input gates are now driven inside ``sampler`` by two inverters on ``avdd``, weak on the edge that closes the gates and strong on the edge that opens them: ``gate_n`` rises through a pfet of 0.42 um by 1 um and ``gate_p`` falls through an nfet of 0.42 um by 4 um. The gates take 57 ns to 104 ns to reach 90% of their swing, the bottom plates follow them, and the switches hold the top plates. ``sampler_track``, a track towards code 1019 from bottom plates held at the other end of full scale, reads a highest plate of 1.266 V at ss_cold against 1.523 V with the buffers. ``conversion_fullscale`` now reads 1.461 V at ss_cold, 159 mV below ``avdd``, and that plate comes during the first conversion, after the reset to mid-scale, not at a track's start. Every code is right at tt, ss_cold and ff_hot, and the bottom plates are within 0.001 LSB of the input 1 ns before the last sampling instant. The rows ``fullscale_top_headroom``, ``fullscale_top_min`` and ``fullscale_levels`` now hold that run at ss_cold in ``signoff/sar_adc.toml``. The drivers open the gates within 2.0 ns of ``tsmp``, sooner than the buffers did, and the top-plate switches still open first (see Sampler and capacitor DAC, Start of a track).
