Sampler and capacitor DAC
=========================

Design
------

The input is sampled on the bottom plates of two arrays of 512 unit capacitors, one per side. Each unit is a ``sky130_fd_pr__cap_mim_m3_1`` of 1.0 um by 1.0 um drawn, about 2.6 fF, with its top plate (``c0``) on ``topp`` or ``topn``. Every array is split into the 18 bottom-plate nodes listed below, so each bit has a high half that is reset to ``vref`` and a low half that is reset to ``avss``.

.. list-table::
   :header-rows: 1

   * - Node index
     - Contents
     - Units
     - Reset after sampling
   * - 17 to 10
     - high half of bit 8 to bit 1
     - 128 to 1
     - ``vref``
   * - 9 to 2
     - low half of bit 8 to bit 1
     - 128 to 1
     - ``avss``
   * - 1
     - LSB unit
     - 1
     - ``avss``
   * - 0
     - dummy unit
     - 1
     - ``vref``, never switched

While tracking, ``sampler`` connects every bottom-plate node of a side to its input through a CMOS transmission gate, and holds both top plates at ``vcm`` with a short between them. The top-plate switches open first, on the falling edge of ``tsmp``, which sets the sampling instant. The input gates open when ``smp`` falls, one gate later, and half a clock cycle after the sampling instant the bottom plates are driven to the split reset state by ``cdac``. The input gates are driven inside the cell, the nfets from ``gate_n`` and the pfets from ``gate_p``, each the output of an inverter on ``avdd`` (see Start of a track). During conversion each node is driven by its own pull-up to ``vref`` (gate ``up_b_*``, active low) and pull-down to ``avss`` (gate ``down_*``, active high).

Outside a conversion ``tsmp`` stays high, so the top plates sit on ``vcm``. In power-down the bias holds ``vcm`` at ``avss``, so both top plates are held at ``avss`` like the bottom plates, and no plate floats. After the release the input gates track the input through the 16-cycle wait, while ``vcm`` comes up with the plates on it, so the first track of a burst starts with the bottom plates already on the input and no plate jumps by the input's common mode (see First track after wake-up).

The transmission gates are built from unit legs of ``nfet_01v8_lvt`` (W = 2 um, L = 0.5 um) and ``pfet_01v8_lvt`` (W = 4 um, L = 0.35 um). A node gets one leg per 16 unit capacitors, and one leg when it holds fewer, so every node of 16 units or more tracks with the same time constant. The wells are on ``avss`` and ``avdd``. Standard-threshold devices would leave a dead band between about 0.8 V and 1.1 V at ss_cold, which is why lvt devices are used.

The top-plate switches are transmission gates of ``nfet_01v8_lvt`` and ``pfet_01v8_lvt``, one from each top plate to ``vcm`` and one across the plates. With ``vcm`` at 0.95 V an nfet whose gate is at 1.62 V has 0.67 V of gate drive against a threshold that body effect raises to about 0.66 V at ss_cold, so a standard or lvt nfet alone does not conduct there, and the pfets carry the current at ss_cold. The pfets are 1 um long, because at ff_hot and the 1.62 V crossing an off 0.35 um pfet_01v8_lvt with a plate 70 mV below its gate leaks about 0.4 uA per 10 um, and 1 um cuts that by a factor of about 100 (hand operating points, not kept). Their gates come from an inverter on ``avdd`` inside the cell (``tsmp_b``), which keeps the sampler's ports unchanged. In the off state every device sees at least 0.35 V of reverse gate drive, because the plates stay between 0.33 V and 1.47 V, so the switches hold the plates through the ten decisions.

The switches are kept small although the excursion of the plates at the start of a track would call for large ones, because the channel charge that they release at the sampling instant divides between the two plates by the impedance behind each plate, which includes the on-resistance of the input gates and so depends on the input. A short of 40 um by 1 um read the outer levels 1 LSB wide of their codes at tt (see Top-plate switch charge).

Start of a track
~~~~~~~~~~~~~~~~

At the start of a track the bottom plates of a side move from the state that the last conversion left, whose mean is the last sample, to the new input. An input that swings from one end of full scale to the other between two samples moves them by up to 1.2 V, and a plate on 9.2 kohm to ``vcm`` at ss_cold follows the attenuated step almost in full if the input gates close in a nanosecond. The inverters that drive the input gates are therefore weak on the edge that closes the gates and strong on the edge that opens them. ``gate_n`` rises through a pfet_01v8 of 0.42 um by 1 um and ``gate_p`` falls through an nfet_01v8 of 0.42 um by 4 um, so the gates reach 90% of their swing 57 ns to 104 ns after ``tsmp`` rises, and a node moves only as fast as its gate lets it while the top-plate switches hold the plates. At the sampling instant ``smp`` and ``smp_b`` switch strong devices, and both gates are 90% off within 2.0 ns of the falling edge of ``tsmp`` at every corner, sooner than the kit buffers on 0.7 pF and 1 pF of lvt gates turned them off before. The top-plate switches still open first: ``tsmp_b`` passes half the supply 0.36 ns to 0.56 ns after ``tsmp`` falls, while ``gate_n`` leaves 90% of the supply 0.47 ns to 0.65 ns after it and reaches 0.45 V, where the nfet of an input near ``avss`` turns off, 0.75 ns to 0.97 ns after it, and ``gate_p`` leaves 10% 0.74 ns to 1.01 ns after it (ff_hot to ss_cold, hand runs of ``sampler_track`` with these crossings added, not kept).

A node that falls to a low input conducts through its nfet as soon as ``gate_n`` passes a threshold, while a node that rises to a high input waits for ``gate_p`` to fall below the input by a threshold. The falling side of a swing therefore moves first and the rising side follows, and the top plates' common mode dips by up to about 0.3 V and returns through the switches to ``vcm`` and the bias's follower well before the sampling instant. The strong pull-up of ``gate_p`` is 0.5 um long because a 0.15 um device leaked enough at 105 C to hold ``gate_p`` 86 mV above ``avss`` against the weak pull-down (hand run of the testbench below, not kept).

The pull-ups are minimum-length ``pfet_01v8`` devices with their wells on ``vref``. Their gates swing from ``dvdd`` to ``avss``, so at ss_cold they have only about 0.2 V of overdrive. A well on ``avdd`` would add body effect and roughly halve that overdrive. The pull-downs see the full ``dvdd`` gate drive and are far stronger per micrometre.

The reference is decoupled inside ``cdac`` by eight ``nfet_01v8`` gate capacitors of 20 um by 10 um, about 13 pF in all. The bench's 10 ohm reference source and this capacitance have a time constant near 0.13 ns.

``cdac`` is drawn (see Layout below), and every run of ``signoff/sar_adc.toml`` simulates its extracted netlist through the cell's layout key. The schematic keeps no wire loads of its own.

Ports
-----

``sampler``

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vinp``, ``vinn``
     - analog in
     - differential input, 0 to 1.2 V each
   * - ``vcm``
     - analog in
     - top-plate common mode from ``bias``
   * - ``topp``, ``topn``
     - analog
     - DAC top plates
   * - ``smp``, ``smp_b``
     - in
     - input gates on while ``smp`` is high and ``smp_b`` is low
   * - ``tsmp``
     - in
     - top-plate switches and the top-plate short on while high; high outside a conversion
   * - ``botp_17`` to ``botp_0``, ``botn_17`` to ``botn_0``
     - analog
     - bottom-plate nodes
   * - ``avdd``, ``avss``
     - supply
     - analog supply, PMOS and NMOS wells

``cdac``

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``topp``, ``topn``
     - analog
     - top plates, to the comparator
   * - ``botp_17`` to ``botp_0``, ``botn_17`` to ``botn_0``
     - analog
     - bottom-plate nodes, shared with ``sampler``
   * - ``up_b_p_17`` to ``up_b_p_0``, ``up_b_n_17`` to ``up_b_n_0``
     - in
     - pull-up to ``vref``, active low, at ``dvdd`` when off
   * - ``down_p_17`` to ``down_p_0``, ``down_n_17`` to ``down_n_0``
     - in
     - pull-down to ``avss``, active high
   * - ``vref``
     - analog in
     - 1.2 V reference
   * - ``avdd``
     - supply
     - not used inside ``cdac``
   * - ``avss``
     - supply
     - ground, pull-downs and decoupling

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - input gate, unit leg
     - nfet_01v8_lvt 2/0.5, pfet_01v8_lvt 4/0.35
     - even part of the on-resistance on the 128-unit node 149 ohm at ss_cold, against about 300 ohm
   * - input gate, 128-unit node
     - 8 legs (16 um and 32 um, nf = 8)
     - one leg per 16 units keeps the time constant equal across nodes
   * - top-plate switches to ``vcm``
     - nfet_01v8_lvt 4/0.15 and pfet_01v8_lvt 10/1
     - common-mode path; 9.2 kohm at ss_cold, 450 ohm at ff_hot
   * - top-plate short
     - nfet_01v8_lvt 8/0.15 and pfet_01v8_lvt 10/1
     - carries the differential current of each track; small, so that its channel charge moves no code
   * - ``tsmp_b`` inverter
     - pfet_01v8 8/0.5, nfet_01v8 4/0.15
     - drives about 0.25 pF of pfet gates; L = 0.5 um holds its leakage in power-down, when ``tsmp`` is high
   * - ``gate_n`` driver, pull-up
     - pfet_01v8 0.42/1
     - weak, so the nfets of the input gates turn on over tens of nanoseconds
   * - ``gate_n`` driver, pull-down
     - nfet_01v8 6/0.15
     - turns the nfets off within about 1 ns of ``tsmp`` at ss_cold
   * - ``gate_p`` driver, pull-up
     - pfet_01v8 24/0.5
     - turns the pfets off within 2 ns of ``tsmp`` at ss_cold; L = 0.5 um against its leakage into ``gate_p`` at 105 C
   * - ``gate_p`` driver, pull-down
     - nfet_01v8 0.42/4
     - weak, and still brings ``gate_p`` within 3 mV of ``avss`` by the sampling instant at ss, 105 C and 1.62 V (2.5 mV in ``sampler_track`` at ss_hot, where the gates take 105 ns and 110 ns to 90% on)
   * - pull-up
     - pfet_01v8, W = units/16 um (8 um on 128 units), 0.42 um at least, L = 0.15 um
     - bit-8 half settles in under 10 ns at ss_cold, against 31 ns
   * - pull-down
     - nfet_01v8, W = units/128 um (1 um on 128 units), 0.42 um at least, L = 0.15 um
     - full gate drive, so a small device settles faster than the pull-up
   * - reference decoupling
     - 8 x nfet_01v8 20/10
     - about 13 pF, holds ``vref`` through the bit-8 charge
   * - wire loads
     - 20 fF on each input, 40 fF on ``gate_n`` and ``gate_p``, 10 fF on ``tsmp_b``, 5 fF on ``vcm``
     - estimates in ``sampler``, ``gate_n`` and ``gate_p`` at the inputs' rate for the 36 gates of both sides; the DAC's wiring comes from its extracted layout

The input gates carry 160 um of lvt gate width on ``gate_n`` and 320 um on ``gate_p``, about 0.7 pF and 1 pF, which the drivers inside the cell switch. The logic's ``smp`` and ``smp_b`` drive only the drivers' gates, about 0.1 pF and 20 fF.

The even-part bound of the Capacitor array section in the architecture is stated for one resistance in series with the whole 1.35 pF side. Because every node of 16 units or more has the same time constant, the 128-unit node alone is held to that bound here, which leaves a margin of about a factor of 4.

Layout
------

``cdac`` is drawn by ``layout/cdac.tcl``, a Magic Tcl script that ``make all`` runs in batch with the kit's rcfile and that writes ``build/layout/cdac.gds``. The script paints every shape itself: each MIM unit as capm, its contact and its met3 plate, and the drivers and the decoupling as diffusion, poly, contacts and metal. After writing the GDS it extracts the cell and stops with an error unless every one of the 1,156 units is 1.0 um by 1.0 um.

.. figure:: cdac_layout.png
   :width: 60%

   ``cdac`` from ``build/layout/cdac.gds``: the array with its top-plate buses above it, the crossbar of bottom-plate lines, the two driver rows and the decoupling.

Array
~~~~~

Both sides share one array of 32 columns by 32 rows inside a ring of dummy units, at a pitch of 2.95 um in both directions, 98.6 um square with the ring. The planned 2.5 um leaves no room for the bottom-plate tap (see the note Bottom-plate tap at the planned unit pitch). The columns alternate in mirrored pairs (P N N P ...), so each side's 16 columns have their centroid at the array centre. Bits 8, 7 and 6 fill whole rows of a side, half above the centre and half below in mirror order. From the bottom edge the 14 lower rows hold the nodes 17, 9, 16, 8, 17, 9, 15, 7, 17, 9, 16, 8, 17 and 9. The four centre rows (14 to 17) hold the smaller groups, by side column (0 to 15 from the left):

.. list-table::
   :header-rows: 1

   * - Side columns
     - Rows 14 and 17
     - Rows 15 and 16
   * - 0, 1, 14, 15
     - bit-5 high half (node 14)
     - node 14
   * - 2, 3, 12, 13
     - bit-5 low half (node 6)
     - node 6
   * - 4, 11
     - bit-4 high half (node 13)
     - node 13
   * - 5, 10
     - bit-4 low half (node 5)
     - node 5
   * - 6, 9
     - bit-3 low half (node 4)
     - column 6: bit-1 high half (node 10) in row 15, LSB unit (node 1) in row 16; column 9: dummy unit (node 0) in row 15, bit-1 low half (node 2) in row 16
   * - 7, 8
     - bit-2 high half (node 11) in row 14 of column 7 and row 17 of column 8, bit-2 low half (node 3) in the other two
     - bit-3 high half (node 12)

Every group of four or more units is symmetric about both centre lines, and the bit-2 halves are point-symmetric about the centre. Every active unit is drawn the same way:

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn
   * - capm
     - 1.0 um x 1.0 um
   * - met3 plate
     - 0.14 um around the capm, 0.405 um below it to hold the tap
   * - top contact
     - one capm contact of 0.32 um at the centre
   * - tap
     - via2, via1 and mcon stacked 0.24 um below the capm, an li stub under the plate to the unit's track
   * - top-plate strap
     - met4, 0.4 um wide, centred over the column, 2.95 um of it per unit
   * - ring dummy
     - the same capm and plate, with its top plate tied to its bottom plate and to the avss plane

Routing
~~~~~~~

Each side's top plate is a met4 strap over each of its own columns, from half a gap below row 0 to the top ring, where it steps 0.4 um aside to pass over the ring dummy. Above the ring the P straps join a met4 bar (``topp``), and each pair of N straps rises through one via4 to a met5 strip that crosses the P bar to a met5 bar (``topn``).

The bottom-plate nodes leave the array at its bottom edge on met1 tracks in the channels between columns, at most six tracks of 0.34 um pitch in a channel. A channel between two columns of one side carries the six whole-row nodes of both columns, and a channel between a P and an N column carries the centre-row nodes of both. Two tracks side by side can't both take a tap on one row (mcon.2), so in a mixed channel that carries three nodes of each column the innermost tracks carry single units of different rows. Every track and stub lies under an avss met2 plane that is open only under each active plate, which shields itself, and around each tap landing, so no part of a bottom-plate net outside its own plate sees a strap. Below the ring the tracks meet a crossbar of 36 met2 lines, one for each node, and each line drops on met3 to its driver.

The drivers stand in two rows under the crossbar, in one slot of 2.9 um for each node. The pull-ups sit in an nwell tied to ``vref`` by an n-tap strip, with their sources stacked straight up to a met4 ``vref`` rail 1.6 um tall over the row, so each pull-up has its own share of the rail. The pull-downs below them have their sources on an avss met2 rail beside a p-tap strip. Each gate comes out on met1 below the rows. The decoupling is 16 ``nfet_01v8`` gates of 10 um x 10 um in two rows, the schematic's eight devices of 20 um x 10 um as LVS merges them, with the gates on a met4 ``vref`` strip joined to the rail at the left edge.

Port labels
~~~~~~~~~~~

Every port of ``cells/cdac.spice`` is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``topp``
     - met4
     - bar above the array
   * - ``topn``
     - met5
     - bar above ``topp``
   * - ``botp_17`` to ``botp_0``, ``botn_17`` to ``botn_0``
     - met2
     - left end of the node's crossbar line
   * - ``up_b_*``, ``down_*``
     - met1
     - lower end of each gate wire, below the driver rows
   * - ``vref``
     - met4
     - left end of the rail over the pull-ups
   * - ``avss``
     - met2
     - left end of the rail under the pull-downs
   * - ``avdd``
     - met1
     - a square at the lower left, connected to nothing, as in the schematic

Planted fault
~~~~~~~~~~~~~

``tests/faults/cdac_unit_swap.patch`` draws the bit-7 high unit of side P in column 0, row 2 on the bit-7 low half's net, so ``botp_16`` holds 63 units and ``botp_8`` 65, 1.6% off. The ``[[fault]]`` entry of ``signoff/cdac.toml`` rebuilds the layout with ``make layout`` and expects the LVS of ``cdac`` to fail. The unit sits in the ring channel, which no other column uses, so the faulty layout is still DRC clean.

Results
-------

The sampler's figures come from its schematic netlist (``build/cells/sampler.spice``), run with ``signoff sim signoff/sar_adc.toml sampler_ron --corner CORNER``. The DAC figures come from the extracted layout of ``cdac`` (Magic, capacitance only) driven by the sampler's schematic, from one ``signoff run signoff/cdac.toml -j 2`` at tt, ss_cold and ff_hot with no mismatch sample. The crossings are recorded in the Crossings page.

Sampler on-resistance (``sampler_ron``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both terminals of a gate are held at the same voltage, swept from 0 to 1.2 V, and 1 mV is applied across it. The even part at x is (R(0.6 + x) + R(0.6 - x))/2 - R(0.6), and the figure is its largest magnitude.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ron_max_ohm``
     - ``ron_min_ohm``
     - ``ron_even_ohm``
     - one leg, max
     - one leg, min
     - one leg, even part
   * - tt
     - 272.9
     - 128.6
     - 28.4
     - 2183
     - 1029
     - 227.6
   * - ss_cold
     - 704.9
     - 113.6
     - 149.3
     - 5785
     - 911
     - 1256
   * - ff_hot
     - 200.0
     - 147.4
     - 9.9
     - 1593
     - 1177
     - 77.7

The same testbench then holds ``vcm`` at 0.955 V with both top plates on meters. With ``tsmp`` high it puts both plates 1 mV above ``vcm`` for the switches to ``vcm``, then 1 mV apart for the short. With ``tsmp`` low it puts the plates 0.55 V either side of ``vcm``, as after the reset at full scale, and reads the current into each plate. These figures come from the same runs as the table above (``signoff sim signoff/sar_adc.toml sampler_ron --corner tt,ss_cold,ff_hot``).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ron_top_vcm_ohm``
     - ``ron_top_short_ohm``
     - ``leak_top_p_na``
     - ``leak_top_n_na``
   * - tt
     - 1001
     - 556
     - 0.002
     - 0.002
   * - ss_cold
     - 9161
     - 8920
     - 0.003
     - 0.002
   * - ff_hot
     - 449
     - 239
     - 0.018
     - 0.023

At ff_hot 0.023 nA over ten decisions (625 ns) moves 0.014 fC, about 0.004 LSB on a top plate.

Start of a track (``sampler_track``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The testbench holds side P's bottom plates on ``avss`` and side N's on ``vref`` through the DAC's own pull-downs and pull-ups, as a conversion of an input at the low end of full scale leaves them, and samples on the top plates at 250 ns. At 300 ns it turns the drivers off and starts a track of 281 ns at the centre of code 1019, all controls through kit buffers, the input through 100 ohm and the top plates loaded by the comparator. It prints the highest and lowest plate through the track, the time from the rising edge of ``tsmp`` until ``gate_n`` is 90% on and ``gate_p`` 90% on, the time from its falling edge until each is 90% off, and, 1 ns before the sampling instant, the distance of each gate from its rail, the largest distance of the 128-unit nodes and the LSB unit from their input, and the top plates against each other and their common mode against ``vcm``. Runs: ``signoff sim signoff/sar_adc.toml sampler_track --corner tt,ss_cold,ff_hot --samples 0``, with the extracted DAC. The earlier figures come from the same testbench on the sampler before its gate drivers, whose input gates were driven straight by the logic's buffers (hand runs, not kept).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - highest plate (V)
     - 0.975
     - 1.266
     - 0.984
   * - highest plate, earlier drive (V)
     - 1.175
     - 1.523
     - 1.054
   * - ``avdd`` less the highest plate (V)
     - 0.825
     - 0.354
     - 0.996
   * - lowest plate (V)
     - 0.615
     - 0.755
     - 0.607
   * - lowest plate, earlier drive (V)
     - 0.758
     - 0.638
     - 0.846
   * - ``gate_n`` and ``gate_p`` 90% on (ns)
     - 70.3, 60.2
     - 103.6, 59.0
     - 57.2, 64.8
   * - ``gate_n`` and ``gate_p`` 90% off after ``tsmp`` (ns)
     - 0.82, 1.43
     - 1.07, 1.95
     - 0.81, 1.26
   * - the same, earlier drive (ns)
     - 1.78, 3.05
     - 1.95, 4.87
     - 1.73, 2.82
   * - gates from their rails before sampling (mV)
     - 0.02, 0.02
     - 0.08, 0.01
     - 0.03, 0.04
   * - tracking error before sampling (LSB)
     - 0.00003
     - 0.0009
     - 0.00001
   * - top plates' common mode against ``vcm`` before sampling (LSB)
     - 0.001
     - -0.112
     - 0.0004

The input settles within 0.001 LSB of the 0.25 LSB that the track allows at ss_cold. At the seven crossings of ``tb/crossings.toml`` (``signoff sim tb/crossings.toml sampler_track --corner ss_hot,ff_cold,ff_hot_low --samples 0`` and the same at ss_cold_dvdd_low, ss_cold_dvdd_high, ss_cold_rc_low and ff_hot_rc_high) the highest plate is at most 1.325 V, 0.295 V below ``avdd`` at ss_cold with ``dvdd`` 50 mV above it, the gates are 90% on within 110 ns (ss_hot) and 90% off within 1.95 ns, and the tracking error is at most 0.0009 LSB. The common-mode dip of the first tens of nanoseconds pulls ``vcm`` down with the plates (to 0.64 V at tt in a hand run of the testbench that also watched ``vcm`` and the preamplifier's tail, not kept) and briefly takes the preamplifier's tail out of saturation. Both recover within about 100 ns, long before the sampling instant, and the latch is not clocked during the track.

Top plates in the converter (``conversion``, ``conversion_fullscale``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``conversion`` prints the lowest top plate from the first sampling instant after the release, which it finds as the first falling edge of ``tsmp`` after ``pd`` falls, and the highest top plate from the release on, so that the start of every track, the first included, is covered. ``top_headroom_v`` is the mean of ``avdd`` over the same time less the highest plate. ``track_error_lsb`` is the largest distance of the 128-unit nodes and the LSB unit of either side from their input 1 ns before the last sampling instant. ``conversion_fullscale`` is the same deck with ``fullscale=1``, which alternates the centres of codes 4 and 1019, so every sample swings from one end of full scale to the other. The rows ``fullscale_top_headroom``, ``fullscale_top_min`` and ``fullscale_levels`` hold it at ss_cold, where the switches to ``vcm`` are weakest and ``avdd`` is lowest. Runs: ``signoff sim signoff/sar_adc.toml conversion --corner tt,ss_cold,ff_hot`` and ``signoff sim signoff/sar_adc.toml conversion_fullscale --corner tt,ss_cold,ff_hot --at fullscale=1 --samples 0``, with the extracted DAC.

``signoff sim signoff/sar_adc.toml conversion_fullscale --corner ss_cold,tt,ff_hot --at fullscale=1 --samples 0 -j 3`` read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - codes
     - 4 and 1019 in turn, all eight right
     - 4 and 1019 in turn, all eight right
     - 4 and 1019 in turn, all eight right
   * - ``top_max_v``, highest plate from the release (V)
     - 1.442
     - 1.461
     - 1.422
   * - ``top_headroom_v``, ``avdd`` less the highest plate (V)
     - 0.358
     - 0.159
     - 0.558
   * - ``top_min_v``, lowest plate from the first sampling instant (V)
     - 0.487
     - 0.388
     - 0.537
   * - ``track_error_lsb``, 1 ns before the last sampling instant (LSB)
     - 0.00004
     - 0.0009
     - 0.00003
   * - ``tail_vds_min_v``, preamplifier tail (V)
     - 0.068
     - 0.206
     - 0.105
   * - CPU time of the run (s)
     - 220
     - 206
     - 216

The highest plate comes 34 ns to 47 ns after a sampling instant at every corner, during a conversion. The lowest tail voltage at tt and ff_hot comes in the first tens of nanoseconds of a track, in the common-mode dip described under Start of a track (``sampler_track``), and at ss_cold during a conversion.

Before the gate drivers, ``conversion_fullscale`` read 1.549 V as the highest plate at ss_cold, at the start of a track, and 1.438 V at tt and 1.417 V at ff_hot, during a conversion, with every code right (``signoff sim tb/crossings.toml conversion_fullscale --corner ss_cold,tt,ff_hot --at fullscale=1 --samples 0``). With the drivers the highest plate of a full-scale input comes during the conversion, after the reset to mid-scale, where the top plate of the side whose input is near ``avss`` lies about the attenuated 0.6 V above ``vcm``.

Leakage of the input gates at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

During conversion an lvt input gate whose bottom-plate node sits at ``avss`` while its input is higher leaks through its nfet, which has its gate and source both at ``avss``, about 0.1 uA per um at ff_hot. The pull-downs of ``cdac`` are 1 um on 128 units and hold such a node about 1.4 mV above ``avss``, and every node of 16 units or more has the same ratio of leg width to pull-down width. A hand deck (not kept) that tracks the centre of code 42 or 981 through the sampler, opens the top-plate switches and then sets the DAC straight to the code's final state read the decision threshold of code 42 1.0 LSB toward mid-scale at ff_hot and 0.1 LSB at tt. With ideal 50 ohm switches in place of the drivers it read 0.4 LSB at ff_hot, so about 0.6 LSB of it comes through the drivers, and the rest from the top-plate switches. ``conversion`` nevertheless reads all eight levels exactly at ff_hot, and with mismatch the worst level there is 1 LSB off, so the hand deck and the converter disagree by more than half an LSB, and the cause of that difference has not been found. Either way the effect takes a large part of the 0.5 LSB that the plan gives to charge injection and reference settling at ff_hot, and stronger pull-downs in ``cdac`` would remove the part that comes through the drivers.

Drawn cell (``signoff/cdac.toml``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, Magic's full rules and the kit's KLayout deck
     - no error
   * - LVS against ``cells/cdac.spice``
     - match, 1,156 units of 1.0 um x 1.0 um, shorted dummies dropped
   * - area (``cdac.area_um2``)
     - 17,610 um², 109.0 um x 161.5 um
   * - ``dac_step_error``, limit -0.1 to 0.1 LSB
     - -0.0236 LSB at tt, -0.0189 at ss_cold, -0.0312 at ff_hot
   * - planted fault ``cdac_unit_swap``
     - caught by LVS (63 and 65 units against 64)

Parasitics of the extracted layout (``signoff extract signoff/cdac.toml cdac``, one netlist for every corner):

.. list-table::
   :header-rows: 1

   * - Capacitance
     - Value
   * - ``topp`` to ``avss``
     - 84.3 fF
   * - ``topn`` to ``avss``
     - 83.6 fF
   * - ``topp`` to ``topn``
     - 53.3 fF
   * - top plate to its own bottom-plate nodes besides the MIM, per unit
     - 172.9 to 178.9 aF
   * - top plate to the other side's bottom-plate nodes, per unit
     - 3.2 to 5.1 aF
   * - bit-8 halves to ``avss`` (``botp_17``, ``botp_9``, ``botn_17``, ``botn_9``)
     - 178.8, 146.7, 160.4, 140.1 fF
   * - single-unit nodes to ``avss``
     - 4.9 to 6.3 fF
   * - all bottom-plate nodes to ``avss``, side P and side N
     - 843 fF, 802 fF

The top plates' parasitics attenuate the input and every DAC step alike. The coupling of a top plate to its own bottom plates beyond the MIM comes from the strap over each plate's margin and tap, the same for every unit within 6 aF. The bottom-plate loads come mostly from the tracks under the avss plane and from the crossbar. They load the sampler and the drivers, not the ratios.

DAC steps (``dac_nodes``)
~~~~~~~~~~~~~~~~~~~~~~~~~

The deck tracks a zero differential input with ``vcm`` at 0.95 V, samples it, resets to the split state and then switches bit 8 to bit 1 and the LSB unit with the decisions 1, 0, 1, 0, 1, 0, 1, 0, 1. Every control is driven by a ``sky130_fd_sc_hd__buf_2`` on ``dvdd``, the reference comes through 10 ohm, and each top plate carries an estimated 20 fF for the preamplifier input. The deck includes the sampler's schematic netlist, which a configuration that lists ``sampler`` replaces with its own. The step is the change of v(topp) - v(topn) from 0.5 ns before the edge to 60 ns after it.

The gain of a bit is its step divided by its weight times 2.344 mV, with the sign of its decision. The full-scale gain is the mean of the nine gains weighted by 256, 128, and so on down to 1, which is the attenuation that the input sees as well. The step error of a bit is its step divided by the full-scale gain, less its weight, in LSB. A uniform attenuation therefore gives no error, a dead bit gives minus its weight, a reversed bit about minus twice its weight, and one unit missing from a bit-7 half about -0.75 LSB. ``step_error_lsb`` is the error of largest magnitude, with its sign, and a DAC whose full-scale gain is not positive gets -511 LSB. ``scripts/dac_steps.py`` computes it after each run of the deck.

.. list-table::
   :header-rows: 1

   * - Bit
     - Expected (mV)
     - Step tt (mV)
     - Step ss_cold (mV)
     - Step ff_hot (mV)
     - Error tt (LSB)
     - Error ss_cold (LSB)
     - Error ff_hot (LSB)
   * - 8
     - 600.0
     - 521.24
     - 536.94
     - 501.07
     - -0.0020
     - 0.0028
     - -0.0035
   * - 7
     - -300.0
     - -260.58
     - -268.43
     - -250.48
     - -0.0236
     - -0.0189
     - -0.0312
   * - 6
     - 150.0
     - 130.33
     - 134.25
     - 125.29
     - 0.0078
     - 0.0050
     - 0.0109
   * - 5
     - -75.0
     - -65.16
     - -67.12
     - -62.65
     - 0.0044
     - 0.0034
     - 0.0058
   * - 4
     - 37.5
     - 32.591
     - 33.569
     - 31.335
     - 0.0066
     - 0.0051
     - 0.0089
   * - 3
     - -18.75
     - -16.296
     - -16.783
     - -15.667
     - 0.0033
     - 0.0020
     - 0.0043
   * - 2
     - 9.375
     - 8.144
     - 8.388
     - 7.829
     - -0.0003
     - -0.0008
     - -0.0001
   * - 1
     - -4.688
     - -4.076
     - -4.196
     - -3.919
     - 0.0018
     - 0.0004
     - 0.0022
   * - LSB unit
     - 2.344
     - 2.040
     - 2.100
     - 1.963
     - 0.0021
     - 0.0010
     - 0.0028

Every bit has the expected sign. The full-scale gain is 0.869 at tt, 0.895 at ss_cold and 0.835 at ff_hot, against 0.965 at tt on the schematic with its estimated 25 fF per top plate. It is set by the extracted 84 fF to ``avss`` and 53 fF between the top plates, and by the estimated preamplifier input.

DAC settling (``dac_nodes``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Settling is the time from the control edge at the buffer input until the top plates stay within 0.25 LSB (0.586 mV) of their value 60 ns after the edge. The per-side figures of bit 8 use half of that band, 0.293 mV. The limit is 31 ns at ss_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold (ns)
     - tt (ns)
     - ff_hot (ns)
   * - ``settle_b8_ns``
     - 9.85
     - 4.54
     - 3.04
   * - ``settle_b8_p_ns`` (low half pulled up)
     - 10.41
     - 5.03
     - 3.03
   * - ``settle_b8_n_ns`` (high half pulled down)
     - 8.52
     - 4.22
     - 3.28
   * - ``settle_b7_ns``
     - 12.41
     - 5.93
     - 4.78
   * - ``settle_b6_ns``
     - 15.20
     - 7.21
     - 4.61
   * - ``settle_b5_ns``
     - 12.91
     - 6.36
     - 4.10
   * - ``settle_b4_ns``
     - 14.96
     - 6.90
     - 4.22
   * - ``settle_b3_ns``
     - 14.78
     - 6.54
     - 3.79
   * - ``settle_b2_ns``
     - 11.53
     - 5.16
     - 3.23
   * - ``settle_b1_ns``
     - 6.14
     - 1.60
     - 1.48
   * - ``settle_lsb_ns``
     - 6.11
     - 2.76
     - 1.56

Every node settles within 15.2 ns at ss_cold. The bottom-plate loads of the drawn array slow the middle bits most, whose pull-ups are at or near the 0.42 um minimum.

Reference charge (``dac_nodes``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Charge drawn from the reference source, from each switching edge to the next, for the decision pattern above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (fC)
     - ss_cold (fC)
     - ff_hot (fC)
   * - ``charge_reset_fc``
     - 2851.9
     - 3126.0
     - 2704.7
   * - ``charge_b8_fc``
     - 556.7
     - 619.3
     - 505.7
   * - ``charge_b7_fc``
     - 593.1
     - 675.1
     - 533.8
   * - ``charge_b6_fc``
     - 354.8
     - 376.1
     - 339.8
   * - ``charge_b5_fc``
     - 227.9
     - 249.2
     - 210.5
   * - ``charge_b4_fc``
     - 122.6
     - 127.8
     - 117.7
   * - ``charge_b3_fc``
     - 130.4
     - 135.5
     - 125.0
   * - ``charge_b2_fc``
     - 100.9
     - 102.3
     - 98.6
   * - ``charge_b1_fc``
     - 84.3
     - 86.1
     - 82.0
   * - ``charge_lsb_fc``
     - 38.6
     - 39.0
     - 37.7

At tt the conversion draws 5.06 pC, which is 6.1 uW at 1 MS/s for a mid-scale input, against 1.88 pC on the schematic. Most of the increase is the reset charge of the bottom-plate loads.

Converter with the extracted DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/sar_adc.toml conversion --corner tt``, with the extracted ``cdac`` and every other block as its schematic, converted the eight levels to codes 42, 149, 259, 426, 597, 764, 874 and 981 (``error_lsb`` 0, ``wake_us`` 2.036, ``top_min_v`` 0.183 V with the bias of this branch, ``cosim_unknowns`` 0). The same command ran the three mismatch samples of ``dc_levels_mismatch`` at tt, whose worst error was 1 LSB. The four runs took 982 s of CPU in all, about 245 s each, and at most 550 MB (``/usr/bin/time -v``). ss_cold and ff_hot have not been run with the extracted DAC.

Run cost
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
     - Peak memory
   * - ``sampler_ron``, one corner
     - 2 s
     - 104 MB
   * - ``dac_nodes`` on the extracted DAC, one corner
     - 11 s
     - 437 MB
   * - ``signoff run signoff/cdac.toml -j 2`` (DRC, LVS, extraction, three corners, the planted fault)
     - 44 s, 29 s of wall time
     -
   * - ``layout/cdac.tcl`` in Magic
     - 1 s
     -

Netlists
--------

``xschem/sampler.sch`` is typed out by ``scripts/sampler_sch.py`` and netlisted by the Makefile. ``cells/cdac.spice`` and its build copy are typed out by ``scripts/cdac.py``, and ``tb/dac_nodes.sp`` by ``scripts/dac_nodes.py``. ``tests/test_dac_netlists.py`` checks that the committed files match their scripts, the unit count of every node and the port order, and ``tests/test_dac_steps.py`` checks the step-error measurement of ``scripts/dac_steps.py``. ``tests/test_cdac_layout.py`` checks the placement that the layout script writes to ``build/layout/cdac_placement.txt`` (unit counts, column order, symmetry of every group, whole rows for bits 8 to 6) and that the script refuses a unit that is not 1.0 um square or is missing.

``make all`` runs ``layout/cdac.tcl`` and writes ``build/layout/cdac.gds``. ``make doc/cdac_layout.png`` draws the picture in Layout from it with ``scripts/layout_png.py`` in KLayout.
