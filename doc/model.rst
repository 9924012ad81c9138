Real-number model
=================

Design
------

The model is the RTL of ``sar_core`` (``rtl/sar_logic.sv``) around a real-number description of the sampler, the capacitor DAC and the comparator (``model/sar_model.sv``), run in Icarus (``iverilog -g2012``). The port buffers of ``sar_logic`` are left out, so the logic's timing is ideal. A testbench (``model/sar_bench.sv``) runs the 16 MHz clock, releases ``pd`` and feeds the input.

Sampler
   Each bottom-plate node tracks its input through the on-resistance R(v) of its transmission gate, interpolated from the ``sampler_ron`` sweep. A node of 16 units or more takes the 128-unit node's resistance scaled by its number of legs, and a smaller node the resistance of one leg. With tau = R(v) C, where C is the node's own capacitance, a node holds v(t_s) - tau dv/dt at the sampling instant, plus what is left of its step from the state that the last conversion left, decaying as exp(-T/tau) over the track window T. The second term is zero for a working gate and keeps an open gate at its last state. Each top plate takes a kT/C draw from its total capacitance, including the preamplifier's input.

Capacitor DAC
   Each top plate floats from the sampling instant on. Its change is set by the charge that every node moves onto it, through that node's capacitance to it, against the plate's total capacitance, and the two plates are coupled through their capacitance to each other. The preamplifier's input capacitance is added to each plate's total. A node whose pull-up is on is at ``vref``, one whose pull-down is on is at ``avss``, and one with neither keeps its charge. The drivers are read 1 ps after they change, because in the zero-delay gate netlist the pull-up and pull-down of a node that goes from ``vref`` to ``avss`` can disagree for a delta cycle (see Driver race in the model). A node with both drivers on after that, or with an unknown driver, stops the run.

Comparator
   ``cmp`` is set on each rising edge of ``latch_clk`` from ``topn - topp``, less the comparator offset times the top-plate attenuation, plus a normal draw of the preamplifier's input-referred noise. Every random draw is seeded, from ``SIGNOFF_SEED`` in a mismatch sample and from 1 otherwise.

Parameters
----------

No parameter is typed into a bench. Each bench simulates its blocks at its own corner, through the kit header and the cell netlists that signoff passes to it (``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``), with the extracted ``cdac``, and writes the results to ``model.txt`` in its own run folder. The block decks are the project's own testbenches, run as they stand apart from their title line, with the kit's standard cells included where a deck uses them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Testbench
     - Figure
   * - R(v) of the 128-unit node and of one leg, 0 to 1.2 V in 10 mV steps
     - ``tb/sampler_ron.sp``
     - ``ron.txt``, written by the testbench
   * - preamplifier input capacitance, per input
     - ``tb/preamp.sp``
     - ``cin_ff`` at 1 MHz
   * - comparator noise at its input
     - ``tb/preamp.sp``
     - ``noise_uv``, the .noise output integrated from 1 kHz to 100 GHz over the low-frequency gain
   * - comparator offset at the converter input, top-plate attenuation
     - ``tb/comparator_offset.sp``
     - ``offset_mv``, ``attenuation``
   * - capacitance of each top plate to each of the 36 nodes, to the other plate and in total, and of each node
     - an AC run at 1 MHz typed out by ``model/blocks.py``
     - one node driven at a time, every other node and both plates held by sources

The DAC run holds every node on its own source at mid-scale with every driver off and the sampler open, as after the sampling instant. The current into each plate's source gives its capacitance to the driven node. Driving a plate gives its total capacitance and the coupling to the other plate. The total includes the sampler's top-plate switches and their junctions, and every wire that the extraction holds.

The noise part of every dynamic figure is an estimate, because ngspice's devices are silent in transient. The comparator noise is integrated to 100 GHz, well past the latch's bandwidth, so it is high.

Nominal set
~~~~~~~~~~~

A run that names no parameter file (``PARAMETERS`` empty) uses the model's own nominal set in place of block runs. Only the ``logic`` bench runs it, because that bench has no corner (see sar_logic, Self-checking bench).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Nominal value
   * - ``vref``, temperature
     - 1.2 V, 27 C
   * - capacitance of each node to its own top plate, and of the node
     - its number of units times 2.6 fF, the drawn unit
   * - capacitance of each top plate in total
     - 512 units, 1.331 pF
   * - coupling between the plates, preamplifier input capacitance
     - none
   * - R(v) of the 128-unit node and of one leg
     - 250 ohm and 2 kohm at every input level
   * - comparator offset, comparator noise, kT/C
     - none

With this set the split array is ideal and every transition lies exactly on its code boundary, so a level at the centre of a code converts to that code.

Benches
-------

The three benches are command benches of ``signoff/sar_adc.toml``, run at tt, ss_cold and ff_hot. Each runs ``python3 scripts/model_bench.py BENCH``, which exits non-zero when a simulation, the model or the arithmetic fails.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks simulated
     - Model run
     - Figures
   * - ``agreement``
     - all four block runs, then ``benches/conversion.sp`` on transistors with the logic co-simulated
     - the centres of codes 42, 149, 259, 426, 597, 764, 874 and 981, noise on
     - ``max_diff_lsb``, and each code of both
   * - ``dynamic``
     - all four block runs
     - 4,096 conversions of a sine of 0.99 of full scale, 2,039 cycles (497.8 kHz), noise on, after one conversion to pass the wake-up
     - ``sndr_db``, ``enob_bits`` and ``sfdr_db`` from ``scripts/spectrum.py``
   * - ``linearity``
     - the DAC run alone, in the mismatch sample
     - every transition level, noise off
     - ``dnl_lsb``, ``inl_lsb`` and ``missing_codes`` from ``scripts/transfer.py``

Codes k - 1 and k first differ in the decision of the lowest set bit of k, and the bits above it are the same in both. The linearity run therefore converts a level near transition k until it reads k - 1 or k, and takes the transition as the input at which that decision's residue is zero, from the residue and its slope against the input in the model. This needs about one conversion per transition, about 5 s of Icarus for all 1,023, where a bisection of each transition took 42 s (hand run, not kept).

Results
-------

Every figure comes from the model, on parameters from the schematic netlists of ``sampler``, ``preamp``, ``latch`` and ``bias`` and the extracted ``cdac`` at the same corner. CPU times are of one thread.

``signoff sim signoff/sar_adc.toml dynamic --corner tt,ss_cold,ff_hot --samples 0``, in two runs (tt alone, then ss_cold and ff_hot):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR (dB), noise part an estimate
     - 61.09
     - 61.21
     - 60.64
   * - ENOB (bit)
     - 9.86
     - 9.88
     - 9.78
   * - SFDR (dB)
     - 82.2
     - 78.1
     - 81.7
   * - comparator noise at its input (uV rms)
     - 194
     - 156
     - 231
   * - preamplifier input capacitance (fF)
     - 385
     - 393
     - 383
   * - top plate ``topp`` in the DAC run (fF)
     - 1,594
     - 2,010
     - 1,253
   * - CPU time, block runs and model (s)
     - 54 and 28
     - 74 and 37
     - 75 and 32

``signoff sim signoff/sar_adc.toml agreement --corner tt,ss_cold,ff_hot --samples 0``, in two runs (tt alone, then ss_cold and ff_hot): the model and the transistors read the same 8 codes, each the code whose centre was applied, at every corner, so ``max_diff_lsb`` is 0. The block runs and the conversion deck took 222 s, 204 s and 202 s of CPU, and the model 0.1 s.

``signoff sim signoff/sar_adc.toml linearity --corner tt,ss_cold,ff_hot --samples 30``, in two runs (tt alone, then ss_cold and ff_hot), one DAC run and one model run a sample:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - worst DNL of 30 samples (LSB)
     - 0.211
     - 0.194
     - 0.229
   * - smallest worst DNL of a sample (LSB)
     - 0.034
     - 0.034
     - 0.048
   * - worst INL of 30 samples (LSB)
     - 0.188
     - 0.171
     - 0.209
   * - missing codes
     - 0
     - 0
     - 0
   * - CPU time of a sample, DAC run and model (s)
     - 1.3 to 2.3 and 5.0 to 8.3
     - 1.3 to 2.2 and 5.4 to 8.2
     - 1.3 to 1.8 and 5.0 to 7.2

The same bench without mismatch (``--samples 0``) gives a worst DNL of 0.057 LSB at tt, which is what the extracted wiring leaves.

Planted fault
-------------

``tests/faults/sampler_phase.patch`` wires the gates of the sampler's pfet legs to ``gate_n`` in place of ``gate_p``, in ``scripts/sampler_sch.py`` and the schematic that it types out, so only the nfets conduct while tracking. Its ``[[fault]]`` entry rebuilds the cells with ``make cells`` and expects the ``sndr`` row to fail. Runs of ``dynamic`` on a patched copy (hand runs, not kept):

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - Reason
   * - tt
     - 49.2
     - the nfets' resistance rises steeply towards 1.2 V
   * - ss_cold
     - 5.6
     - above about 0.8 V the nfets do not conduct, and the nodes keep their last state
   * - ff_hot
     - 60.5
     - at 1.98 V the lvt nfets alone conduct over the whole input range

The row fails at tt and ss_cold, which is what the fault needs. At ff_hot the fault is not seen.
