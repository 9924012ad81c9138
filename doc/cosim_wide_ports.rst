Co-simulation ports wider than 32 bits
======================================

The first co-simulation top of ``sar_logic`` had one 85-bit output port. ngspice stopped at time zero with it and never advanced, and a 64-bit port ran but left its upper bits unconnected. Small tests of a plain Verilog module under ``d_cosim`` showed that ports of up to 32 bits work and wider ones do not, because ngspice's Icarus interface copies only one 32-bit word of each port value.

The co-simulated top now has one port per output of ``sar_core`` (the widest is 18 bits), and ``scripts/logic_views.py`` refuses any output wider than 32 bits. The SPICE node order is unchanged, because ports are mapped in declaration order and each vector most significant bit first.
