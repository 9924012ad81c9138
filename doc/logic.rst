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
``tests/test_logic_bench.py``      the self-checking bench and reset test on both netlists, and on faulty copies    below
``tests/test_logic_flow.py``       the flow script's readers on reports with known answers and on broken ones     pass
``logic``                          self-checking bench and reset test (below)                                     0 failures, 0 unknown
``flow``                           stock OpenROAD flow at the slow and fast corners (below)                       all slack positive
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

``power_uw`` is the mean power from ``dvdd`` over one conversion in the gate view, including the 20 fF loads on all 87 outputs. The kit cells come from their schematic netlists, which carry no junction areas or cell wiring, so it is a lower bound.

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

Self-checking bench
~~~~~~~~~~~~~~~~~~~

The bench ``logic`` runs ``scripts/logic_bench.py``, which compiles ``tests/cases/logic_bench.sv`` with Icarus around the RTL and again around the gate netlist ``build/logic/sar_logic.v`` with the kit's functional models, and prints ``failures`` as the sum of both. The analog side is the real-number model ``sar_model`` (see Real-number model, Design). Its sampler takes the input on the falling edge of ``tsmp``, its DAC follows the 72 driver outputs, and its comparator answers every rising edge of ``latch_clk`` on ``cmp``.

The bench has no corner, so it cannot run the block decks that give the model its parameters elsewhere. It runs the model on the nominal set that the model defines for itself (see Real-number model, Nominal set): the drawn split array of 512 units of 2.6 fF a side with no parasitic capacitance, a 1.2 V reference at 27 C, a flat on-resistance, no offset and no noise. The bench takes the reference from the model, and every level lies at the centre of its code, half an LSB from either transition, so every expected code is exact. A node whose pull-up and pull-down are both on, or whose driver is unknown, stops the model and with it the bench.

Every sampling instant opens a conversion, which must end in exactly one ``valid`` before the next sampling instant. The bench checks the following.

============================================= =================================================================================
Case                                          Check
============================================= =================================================================================
wake-up                                       the first ``valid`` after each release of ``pd`` rises on exactly the 33rd rising edge
8 levels                                      centres of codes 42, 149, 259, 426, 597, 764, 874 and 981 (Vd = (code + 0.5 - 512) LSB), converted back to back, each code exact
beyond full scale                             -1.3 V and -2.4 V give 0, 1.3 V and 2.4 V give 1023
every conversion                              10 ``latch_clk`` pulses, ``valid`` high for one clock cycle, ``data`` equal to the code while ``valid`` is high
power-down                                    ``valid`` and ``latch_clk`` low, ``tsmp`` and ``smp_b`` high and ``smp`` low 1 ns after ``pd`` rises, and no ``valid`` or ``latch_clk`` while ``pd`` is high
20 ns ``pd`` pulse                            inside the high phase of cycle 9, then the code of the next level
``pd`` asserted in cycle 14                   4 ns into the cycle, after 9 decisions, no ``valid`` follows, then the code of the next level
``pd`` pulse with the clock stopped           clock stopped high in cycle 7, ``pd`` high for 100 ns, clock restarted 100 ns after the release, then the code of the next level
============================================= =================================================================================

Of 18 levels applied, 15 are converted and checked, and the 3 conversions that ``pd`` cuts short are counted and left unchecked. The bench simulates 22 us and prints ``codes_checked`` and ``failures`` for each netlist.

Reset test
~~~~~~~~~~

``tests/cases/reset_test.sv`` starts with every register and ``pd`` unknown, so all 87 outputs are unknown at 1 ns (printed as ``unknown_at_start``, and the script stops if it is 0). ``pd`` is asserted at 5 ns, before the first clock edge, held over four rising edges and released, and the clock runs on through the 34 cycles of wake-up and three conversions with ``cmp`` toggled after every latch clock. Every output is checked 1 ns after every clock edge and every edge of ``pd`` from the assertion on. ``unknown_outputs`` counts the outputs found unknown at any check, on the RTL and on the gate netlist together.

``tests/test_logic_bench.py`` runs both on the two netlists and on four faulty copies of the RTL, each of which must fail: the planted patch below, the P-side low halves switched by the rejected bit instead of the decision (drivers valid, codes wrong), the P-side dummy unit's pull-down held on through the conversion, which stops the model on a contended node, and the output register without its clear, which the reset test reports as 10 unknown outputs.

OpenROAD flow
~~~~~~~~~~~~~

The bench ``flow`` runs ``scripts/logic_flow.py``, which calls the stock OpenROAD flow of the kit (``make`` in ``$FLOW_HOME``, platform sky130hd, one thread) on ``flow/config.mk`` with its work folder under the run folder (``build/flow`` when run by hand). The flow starts from ``build/logic/sar_logic.v`` (``SYNTH_NETLIST_FILES``), so the routed logic is the one that the benches simulate.

========================== =============================================================================================
Setting                    Value
========================== =============================================================================================
corners                    ``CORNERS = slow fast``, Liberty ``ss_n40C_1v60`` and ``ff_100C_1v95``, after ss_cold and ff_hot
clock                      62.5 ns on ``clk``
``cmp``                    input delay 0 to 25 ns after the falling edge of ``clk``
``data``, ``valid``        output delay 0 to 31.25 ns
``pd``                     false path, because it is an asynchronous clear released through the two-flop synchroniser
loads and edges            20 fF on every output, 1 ns input transition
port buffers               ``flow/keep_port_buffers.tcl`` (``PRE_FLOORPLAN_TCL``) marks every port net and the ``buf_2`` on it do-not-touch, and ``DONT_BUFFER_PORTS = 1``
hold repair                ``HOLD_SLACK_MARGIN = 0.1``, utilisation 40%
========================== =============================================================================================

The other outputs drive the analog blocks directly and have no output delay. Their timing is held by the transistor-level runs.

After the flow, ``flow/slack.tcl`` reads the final database and SPEF in OpenROAD with both Liberty corners, sets derates of 0.95 early and 1.05 late, and prints the worst setup and hold slack at each corner. The route violations are the detailed router's count in its metrics, which must agree with its DRC report. The script then compares the net of every port in the routed netlist with the synthesised one, and fails unless each port meets exactly the pins that it met before, its own ``buf_2`` among them (``tsmp`` also meets ``gate_smp`` and ``gate_smp_b``).

A hand run of the same flow without ``flow/keep_port_buffers.tcl`` (not kept) lost all 90 port buffers to the buffer removal of timing-driven global placement, and the check named every port. The figures below come from ``signoff sim signoff/sar_adc.toml flow``, timed with ``/usr/bin/time``.

======================= ========= =======
Figure                  Value     Limit
======================= ========= =======
``setup_slack_slow_ns`` 5.339 ns  0
``setup_slack_fast_ns`` 6.034 ns  0
``hold_slack_slow_ns``  0.728 ns  0
``hold_slack_fast_ns``  0.229 ns  0
``route_violations``    0         0
======================= ========= =======

The worst setup path at both corners runs from ``cmp`` into the decision register, so the 6.25 ns that the input delay leaves is nearly all slack. The worst hold path at both corners is the synchroniser's second flop, whose D is the first flop's Q with no gate between. All 90 port buffers were kept. Inside ``sar_core`` the flow added a clock tree (8 ``clkbuf_16`` and 3 clock-load cells), 6 ``buf_4`` on nets of high fanout such as ``conv`` and ``run``, and resized 4 cells (two ``dfrtp_1`` to ``dfrtp_2``), so the routed netlist has 301 cells against 284 in the simulated one, with the same function and the same ports.

The run took 104 s of CPU (94 s user, 11 s system) and 103 s of wall time, of which the flow's log counts 74 s in its own steps. The same flow on eight threads (hand run, not kept) gave the same figures in 128 s of wall time and 329 s of CPU. The bench ``logic`` took 2.0 s of CPU for both netlists (``signoff sim signoff/sar_adc.toml logic``), so the two benches take under 2 CPU-minutes together.

Planted fault
~~~~~~~~~~~~~

``tests/faults/decision_count_short.patch`` ends the decision window of the sequencer one cycle early (``next_count < 4'd14``), so the latch clock stops after cycle 13, bit 0 is never decided and ``data_0`` repeats D1. signoff applies it to a copy of the project through the ``[[fault]]`` entry of ``signoff/sar_adc.toml`` and expects ``logic_bench`` to fail. In a patched copy the bench around the model counted 23 failures on the RTL (9 decisions in every conversion and the codes whose D0 differs from D1), and the gate netlist, which the patch does not reach, stayed clean (``python3 scripts/logic_bench.py`` in the copy, hand run, not kept).

Not run
-------

Neither deck has been run at ss_cold or ff_hot. The co-simulation view has not yet been run inside the converter. The routed netlist has not been simulated, and the flow's GDS is not used by any check.
