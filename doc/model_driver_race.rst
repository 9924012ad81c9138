Driver race in the model
========================

The first run of the ``logic`` bench around the model passed on the RTL and stopped on the gate netlist at 1656 ns, on the rising edge that switches bit 8, with the model reporting a node whose pull-up and pull-down were on together. The high half of a bit goes from ``vref`` to ``avss`` by turning ``up_b`` and ``down`` on the same edge. In the RTL both come from one ``always_comb`` block and change in the same delta cycle, while in the zero-delay gate netlist they come through different gates, and the model read the node between the two updates. The real drivers overlap only by the skew of their port buffers.

The model now reads the drivers 1 ps after any of them changes, so the netlist has settled, and a node that is still contended after that stops the run as before. Runs of ``model/sar_bench.sv`` on the nominal set, 512 conversions of a sine and every transition level, gave the same codes and the same transition levels before and after the change (hand runs, not kept), and ``signoff sim signoff/sar_adc.toml dynamic``, ``agreement`` and ``linearity`` at tt without mismatch gave the figures recorded in Real-number model, Results (SNDR 61.09 dB, every code equal to the transistors' code, worst DNL 0.057 LSB). The same check also reported a spurious unknown driver from ``$isunknown`` on the arguments of an automatic function in Icarus, so the model tests the reduction XOR of the two bits against ``x`` instead.
