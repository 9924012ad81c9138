Reference node named vref in a testbench
========================================

The first run of ``dac_nodes`` gave bit steps of about a third of their expected size and settling times near 60 ns, and the reference source delivered no current at all. The testbench had called its reference node ``vref``, the same name as the ``.param vref`` that every run defines. On a subcircuit instance line ngspice put the parameter's value in place of that node name, so ``cdac`` was connected to a floating node named after the value and the pull-ups had no source.

The testbench now names the node ``reference``. Inside a subcircuit a port named ``vref`` is unaffected, so ``cdac`` keeps its port name. Every testbench must avoid node names that equal a parameter (``vdd``, ``dvdd``, ``vref``) on a subcircuit line.
