Reference node named vref in a testbench
========================================

The first run of ``dac_nodes`` gave bit steps of about a third of their expected size and settling times near 60 ns, and the reference source delivered no current at all. The testbench had called its reference node ``vref``, the same name as the ``.param vref`` that every run defines, and that node is the 111th on the ``cdac`` instance line. ngspice 45 replaces a node name that equals a parameter when it stands at the 100th position of a subcircuit instance line or later, so ``cdac`` was connected to a floating node and the pull-ups had no source. Small decks with the node early on the line, or with fewer than 99 nodes before it, work as expected, which is why the fault did not show in ``sampler_ron``.

The testbench now names the node ``reference``, and ``cdac`` takes its supplies (``vref avdd avss``) right after the top plates, so that no level that instantiates it has ``vref`` past node 99. A net named like a parameter past that position is cut off without any warning, so every long instance line keeps such names early.
