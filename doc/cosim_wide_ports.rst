Co-simulation port widths
=========================

The first co-simulation top of ``sar_logic`` had one 85-bit output port. ngspice stopped at time zero with it and never advanced, and a 64-bit port ran but left its upper bits unconnected. The next top had one port per output of ``sar_core`` (1 to 18 bits). It ran alone, but inside the whole converter ngspice hung at random, in some runs and not in others of the same deck, with one thread at full load inside the Icarus interface's ``step`` function.

ngspice's Icarus interface walks the changed bits of an output port from the port's top bit down, and clears each one it visits. Bits of the 32-bit value word above the port's width are never visited, so the loop never ends when Icarus leaves anything there, and which bits are left depends on the values read before. A port of exactly 32 bits has no such bits.

The co-simulated top therefore has three 32-bit output ports, ``word_0`` to ``word_2``, holding the flag, the core's outputs in the fixed order, and ten zero bits at the end, which drive unconnected digital nodes. ``scripts/logic_views.py`` builds the words from the core's ports. With them, every run of the converter decks finished.
