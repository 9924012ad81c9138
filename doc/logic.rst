sar_logic
=========

``sar_logic`` is the converter's sequencer. It releases the converter from power-down, runs one 16-cycle conversion per microsecond at 16 MHz, drives the sampler, the comparator's latch clock and the 72 bottom-plate driver gates of the capacitor DAC, and holds the output code. The source is ``rtl/sar_logic.sv``, synthesised with Yosys to sky130_fd_sc_hd. A kit ``buf_2`` sits on every port, so every analog block is driven by, and loads, a real kit cell in both simulation views.

The module ``sar_core`` holds all the logic. The top ``sar_logic`` holds only the port buffers and the ``and2_1`` and ``nand2_1`` that gate the input switches, and it is kept as a separate module through synthesis so that the co-simulation view can keep it as transistors.

Ports
-----

========================== ========= ==========================================================================
Port                       Direction Function
========================== ========= ==========================================================================
``clk``                    in        16 MHz clock
``pd``                     in        power-down, active high, asynchronous
``cmp``                    in        comparator decision from its SR latch, 1 when ``topn`` is above ``topp``
``data_9`` .. ``data_0``   out       offset-binary code, loaded with ``valid``
``valid``                  out       high for cycle 15 of every conversion
``latch_clk``              out       comparator clock, high while ``clk`` is low in cycles 5 to 14
``tsmp``                   out       top-plate switches, high while tracking and outside a conversion
``smp``, ``smp_b``         out       input switches through the sampler's gate drivers, ``tsmp`` gated with ``track`` one gate later
``up_b_p_<i>``             out       pull-up of P-side bottom-plate node i to ``vref``, active low
``down_p_<i>``             out       pull-down of P-side node i to ``avss``, active high
``up_b_n_<i>``             out       pull-up of N-side node i, active low
``down_n_<i>``             out       pull-down of N-side node i, active high
``dvdd``, ``dvss``         supply    logic supply
========================== ========= ==========================================================================

Vector ports run from the highest index down in the SPICE subcircuit, in the order clk pd cmp data valid latch_clk tsmp smp smp_b up_b_p down_p up_b_n down_n dvdd dvss. Node index i follows the DAC: 17 to 10 are the high halves of bits 8 to 1, 9 to 2 the low halves of bits 8 to 1, 1 the LSB unit and 0 the dummy unit.

Conversion
----------

A conversion takes 16 clock cycles, numbered from the rising edge that starts tracking.

======== ==================================================================================================
Cycle    Action
======== ==================================================================================================
0 to 4   track: ``tsmp`` and ``smp`` high, ``smp_b`` low, every DAC driver off; ``tsmp`` falls on the
         falling edge in cycle 4 (the sampling instant) and ``smp`` follows one buffer later
5        the bottom plates are driven to the split state on the rising edge, and D9 is decided while
         ``clk`` is low
6 to 13  bit 8 to bit 1 are switched on the rising edge from the previous decision, then the next is decided
14       the LSB unit is switched from D1, then D0 is decided
15       D0 is sampled, ``data`` is loaded and ``valid`` is high
======== ==================================================================================================

The next conversion starts tracking on the following edge, and conversions follow back to back while ``pd`` stays low. ``cmp`` is sampled on the rising edge after each decision. The latch clock is ``decide & ~clk``, where ``decide`` is a flop that changes only on the rising edge, while ``clk`` is high, so the gate cannot glitch.

Every node is in one of three states.

========= ========= ======== =====================================================================
State     ``up_b``  ``down`` Used
========= ========= ======== =====================================================================
``vref``  0         0        high halves and dummy after the reset, a low half raised by a decision
``avss``  1         1        power-down and synchroniser, low halves and LSB after the reset, a high half
                             lowered by a decision
floating  1         0        wait and tracking
========= ========= ======== =====================================================================

After a decision D = 1 the low half of the bit on the P side rises to ``vref`` and the high half on the N side falls to ``avss``. After D = 0 the low half on the N side rises and the high half on the P side falls. The LSB unit rises on the P side after D1 = 1 and on the N side after D1 = 0.

Each driver output is a function of the flops ``conv`` and ``run`` (the synchroniser's output) and of one bit of the decision register, which is cleared only in cycle 1, when ``conv`` is already low. Exactly one of these inputs changes on any clock edge, so no driver glitches between states. Two drivers switch on the same edge in a few cases (a high half going from ``vref`` to ``avss`` turns ``up_b`` and ``down`` on the same edge), and their overlap is set only by the port buffers.

``tsmp`` is high unless ``conv`` or ``gap`` is, where ``gap`` is a negative-edge flop that is high from the falling edge in cycle 4 to the falling edge in cycle 5. Exactly one of the two changes on any edge, so ``tsmp`` cannot glitch. The input switches are ``tsmp`` gated with the ``track`` flop through one more gate, so they close after the top-plate switches and open after them. The half cycle between the sampling instant and the plate reset lets the top-plate switches open fully before any bottom plate moves (see Sampling instant and bottom-plate reset). Tracking lasts 281 ns.

Power-down and wake-up
----------------------

``pd`` clears every flop asynchronously. While it is high the input switches are open (``smp`` low, ``smp_b`` high), the top-plate switches are closed (``tsmp`` high), which holds both top plates on ``vcm`` and so at ``avss`` while the bias is off, every bottom plate is held at ``avss``, ``latch_clk`` stays low and ``valid`` is low. ``data`` is cleared too, so no output is ever unknown after ``pd`` has been high.

The release of ``pd`` passes through two flip-flops, and the sequencer then waits 16 cycles before the first track. Through that wait the DAC drivers are off and the input switches are closed, so the bottom plates track the input while ``vcm`` comes up, and the first track starts like any other (see First track after wake-up). ``valid`` rises on the 33rd rising edge after the release and falls on the 34th, so the first code is out within 34 cycles (2.13 us). Any ``pd`` pulse, however short and whether the clock runs or not, clears the synchroniser and restarts the wait. ``pd`` must be high while the supplies ramp.

Build
-----

``make logic`` builds everything below from source.

===================================== =======================================================================
File                                  Contents
===================================== =======================================================================
``build/logic/sar_logic.v``           gate netlist from Yosys, typical Liberty, ``sar_core`` kept as a module
``build/logic/sar_logic.json``        the same netlist, read by ``scripts/logic_views.py``
``build/logic/stat.txt``              cell count and area
``build/logic/sar_logic_gates.spice`` gate view
``build/logic/sar_logic_cosim.spice`` co-simulation view
``build/logic/sar_logic_cosim.v``     Verilog top that Icarus runs under ``d_cosim``, with the unknown flag
``build/logic/sar_logic_cosim.vvp``   that top compiled with the kit's functional models
===================================== =======================================================================

Synthesis leaves out the kit's ``lpflow``, probe and delay cells, and ties constants with ``conb_1``.

Gate view
~~~~~~~~~

Every cell is an instance of the kit's own subcircuit, called by name, with ``VPWR`` and ``VPB`` on ``dvdd`` and ``VGND`` and ``VNB`` on ``dvss``. Each net carries an estimated wire load of 0.5 fF per pin on the net, as a capacitor to ``dvss``. A deck gets the kit's cells from signoff or from the kit's own SPICE.

Co-simulation view
~~~~~~~~~~~~~~~~~~

The port buffers and the two gates of the input switches stay as kit transistors. ``sar_core`` runs in Icarus under ``d_cosim`` with the kit's functional models and zero delay. The three inputs reach it through ``adc_bridge`` with one threshold at half of ``dvdd`` (``in_low`` equal to ``in_high``) and 10 ps delays. The outputs leave it through ``dac_bridge`` at 0 and ``dvdd`` with 0.1 ns edges, and ``d_cosim`` adds 2 ps (see Co-simulation step back). The bridge levels follow the global parameter ``dvdd``, which every deck must define. Each input net also carries the Liberty input capacitance of the co-simulated pins that it drives (72 fF on the clock).

The co-simulated top has three output ports of exactly 32 bits (``word_0`` to ``word_2``): the flag, the core's outputs in the subcircuit's order and ten zero bits. ngspice's Icarus interface reads one 32-bit word of a port and can hang on a narrower one (see Co-simulation port widths).

The flag ``unknowns`` is armed 1 ns after ``pd`` is first seen high and then latches any x or z on the outputs of ``sar_core``. It comes out of its own bridge as the node ``unknowns`` inside the subcircuit, 0 V while clean and ``dvdd`` once set, so a deck reads it as ``v(x<top>.x<logic>.unknowns)``.

Counts
~~~~~~

======================== ===== =========
View                     Cells MOSFETs
======================== ===== =========
gate view                284   2,557
co-simulation view       92    550
======================== ===== =========

``sar_core`` holds 192 cells, 39 of them ``dfrtp_1`` (2 synchroniser, 5 sequencer, 4 phase flops, 18 decision register, 10 output register). The top holds 90 ``buf_2``, one ``and2_1`` and one ``nand2_1``. The plan counted 1,500 to 2,000 MOSFETs for the gate view.

Verification
------------

================================== ============================================================================== =================
Test                               What it checks                                                                 Result
================================== ============================================================================== =================
``tests/test_sar_logic.py``, RTL   directed Icarus bench ``tests/cases/sar_logic_tb.sv`` (below)                  0 failures
``tests/test_sar_logic.py``, gates the same bench on ``build/logic/sar_logic.v`` with the kit's functional models 0 failures
``tests/test_sar_logic.py``        the bench on a copy with the P-side high halves wired to the wrong bit         fails, as it must
``tests/test_cosim_flag.py``       co-simulated top under Icarus, clean comparator                                flag clear
``tests/test_cosim_flag.py``       the same with one unknown decision in the third conversion                     flag set
``logic_cosim`` at tt              co-simulation view in ngspice, 4 conversions                                   below
``logic_gates`` at tt              gate view in ngspice, 1 conversion                                             below
================================== ============================================================================== =================

The directed bench checks the first ``valid`` on the 33rd edge after release, ``latch_clk`` only in cycles 5 to 14 and only while ``clk`` is low (10 pulses a conversion), never ``latch_clk`` or ``valid`` in power-down, the state of all 36 nodes of each side and of the sampler in every cycle of seven conversions (codes with every bit set and cleared, including 0, 1023, 512 and 511), the code in ``data`` with ``valid``, a 20 ns ``pd`` pulse between clock edges restarting the wait, ``pd`` asserted in cycle 14 giving no ``valid``, and a ``pd`` pulse with the clock stopped.

The benches ``tb/logic_cosim.sp`` and ``tb/logic_gates.sp`` drive ``clk`` and ``pd`` through 50 ohm with 1 ns edges from ``dvdd``, release ``pd`` at 300 ns, and feed ``cmp`` through 50 ohm with a pattern of period three cycles that changes just after the falling clock edges. Every output is loaded with 20 fF and the supplies come through 1 ohm. The expected codes are 585 for the first conversion and 146 for the second. Each figure below comes from ``signoff sim signoff/sar_adc.toml BENCH --corner tt``, whose run folder is ``spec/BENCH/tt`` under the output folder.

================== ======================================= ======== ===========================
Figure             Run                                     Value    Expected
================== ======================================= ======== ===========================
``cosim_unknowns`` ``logic_cosim`` at tt, 5.5 us           0        0
``valid_pulses``   ``logic_cosim`` at tt                   4        4
``code_first``     ``logic_cosim`` at tt                   585      585
``code_second``    ``logic_cosim`` at tt                   146      146
``wake_s``         ``logic_cosim`` at tt                   2.023 us 2.0225 us and buffer delays
``valid_pulses``   ``logic_gates`` at tt, 2.5 us           1        1
``code_first``     ``logic_gates`` at tt                   585      585
``wake_s``         ``logic_gates`` at tt                   2.023 us as above
``power_uw``       ``logic_gates`` at tt, first conversion 27.0 uW  60 uW budget
================== ======================================= ======== ===========================

``power_uw`` is the mean power from ``dvdd`` over one conversion in the gate view, including the 20 fF loads on all 87 outputs.

Cost
~~~~

Both runs were single-threaded on this machine, timed with ``/usr/bin/time`` around ``signoff sim``, with ngspice's own figures from ``rusage``.

================== ========= ========== ============= ============= ================
Deck               Simulated Set-up (s) Transient (s) Total CPU (s) Peak memory (MB)
================== ========= ========== ============= ============= ================
``logic_cosim`` tt 5.5 us    2.6        71.8          74.6          388
``logic_gates`` tt 2.5 us    8.1        191.3         198.9         1,568
================== ========= ========== ============= ============= ================

The gate view therefore costs about 0.6 MB per MOSFET and 77 CPU-seconds per simulated microsecond at a 1 ns print step, with KLU. Its set-up time stayed small, well below the superlinear trend measured for flip-flop chains.

Not run
-------

Neither deck has been run at ss_cold or ff_hot. The logic's timing at the corners belongs to the OpenROAD flow, which has not been run on this netlist. The co-simulation view has not yet been run inside the converter.
