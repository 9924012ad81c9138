Supply meter drift
==================

In ``bias_startup`` at ss_cold the current through the 0 V meter in the preamplifier's supply fell from 8.6 uA to 8.3 uA over 2 us and settled at 9.2 uA after the ``vcm`` step, while ``vbp``, ``vcm``, the tail node and both outputs held to four digits. The reading also changed with the set of saved vectors. A start-up time taken from that meter read 3 us at ss_cold although the circuit had settled in 0.5 us. The testbench now takes the tail current as the sum of the preamplifier's outputs, which is the tail current times the load resistance, and reports the meter only as a plain figure.
