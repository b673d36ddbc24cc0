Ring core layout
================

The ring core of ``spice/ring_core.sp`` is drawn by ``layout/ring_core.py``, a KLayout script run by ``make layout``. It places the kit's ``nmos`` and ``pmos`` cells (library SG13_dev) with the w, l and ng that it reads from the schematic at each run, and draws the wiring, the substrate and well taps and the port labels in the top cell ``ring_core``. It writes ``build/layout/ring_core.gds`` and the picture below, and prints the cell's size. The script stops if the six half stages differ in any device size or if a finger width is off the 10 nm grid, because the kit's cells draw fingers under 0.3 µm off that grid without contacts.

.. image:: ring_core_layout.png

The cell is 103.76 µm wide and 55.20 µm high, 5728 µm².

Floorplan
---------

The six half stages lie in three rows, stage k in row k from the top. Half stage a_k is in the left column and b_k is its mirror image about the vertical centre line, so every a node and its b partner see the same wires. In each half stage the PMOS devices form the upper row and the NMOS devices the lower one, with their gates facing a routing channel between the two. The slots run outwards from the centre in this order: hold NMOS, cross-coupled inverter, auxiliary inverter, main inverter, first and second readout inverter. Each row has a substrate tap with its ``vss`` rail at the bottom and an n-well tap with its ``vring`` rail at the top. The n-well covers the whole PMOS row and is ``vring``.

Each ring node has a spine on Metal3 that runs through all three rows in the 8.4 µm channel at the centre, with the a nodes left of the centre line, the b nodes mirrored to the right and ``hold`` on the line. The NMOS drains of a node meet on a Metal2 strap that runs on to its spine. The PMOS drains meet on a Metal2 strap over the PMOS row, which a Metal3 link joins to the NMOS strap at the outer end of the main inverter. That link also feeds the first readout inverter. The gates of the main, auxiliary and cross-coupled inverters are joined by a poly bar with a Metal1 strap along each device and by a Metal1 connector across the gate channel, and reach their spines on Metal4. The a half stages use the even tracks of the gate channel and the b half stages the odd ones, so the taps that cross the centre never meet and no two taps of one half stage run side by side. A tap that crosses the centre is longer by exactly as much as one that stays on its own side is shorter, so all six nodes carry the same length of wire on each layer.

The ``vring`` rails run on Metal1 and Metal2, 1.6 µm wide, to a 2.5 µm Metal3 strap at each end of the cell. The ``vss`` rails run on Metal1, 1.2 µm wide, to a 2.5 µm Metal3 strap outside it. The ``hold`` NMOS of a0 and b2 take ``hold`` from the centre spine on Metal2. The other four have their gates tied to their sources.

Ports
-----

Every port is labelled on Metal3 in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``vring``
     - Metal3
     - inner strap at each end, labelled at the left
   * - ``vss``
     - Metal3
     - outer strap at each end, labelled at the left
   * - ``hold``
     - Metal3
     - centre spine, labelled at its top
   * - ``holdb``
     - Metal3
     - 1 × 1 µm stub at the bottom of the centre line, connected to nothing
   * - ``ph0`` to ``ph5``
     - Metal3
     - output link of the second readout inverter, at the outer end of a0, b1, a2, b0, a1 and b2 in that order

Verification
------------

``make layout`` followed by ``signoff run signoff/ring_core.toml --only drc,lvs,pex`` gave the following results on the GDS described here.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (density and antenna rules not run)
   * - lvs
     - 66 devices and 10 ports match the schematic, including the unconnected ``holdb``
   * - pex
     - capacitance only, 385 fF of wiring in all (``ring_core.wiring_fF``)

``signoff run signoff/ring_core.toml --only faults`` plants ``tests/faults/ring_layout_aux_wrong_stage.patch``, which wires every auxiliary inverter to stage k-1, rebuilds the layout and reruns LVS. LVS fails on nets a0, a1, b1 and b2, so the fault is caught.

Node capacitance
----------------

The extraction (Magic, capacitance only, ``signoff extract signoff/ring_core.toml ring_core``) gives each ring node the capacitances below, in fF. They include the kit cells' own Metal1 over every source and drain finger and their poly ends over field. Extractions of the bare kit cells put about 30 fF of each node's total there, most of it between the drain and source fingers.

.. list-table::
   :header-rows: 1

   * - Node
     - To vring
     - To vss
     - To other ring nodes
     - Of which to its partner
     - Total
   * - a0
     - 26.4
     - 16.9
     - 14.6
     - 3.2
     - 60.8
   * - b0
     - 26.5
     - 17.0
     - 14.5
     - 3.2
     - 60.7
   * - a1
     - 26.4
     - 17.1
     - 16.9
     - 3.7
     - 61.1
   * - b1
     - 26.4
     - 17.0
     - 16.8
     - 3.7
     - 61.0
   * - a2
     - 26.2
     - 18.1
     - 15.8
     - 4.2
     - 60.9
   * - b2
     - 26.3
     - 18.0
     - 15.5
     - 4.2
     - 60.8

The totals also include ``hold`` and the first readout stage's output, which add 0.7 to 2.9 fF. The schematic carried 50 fF from each node to ground and 20 fF between each a_k and b_k as an estimate before the layout existed. The extraction replaces them, and the ring is simulated from it in ``signoff/fostile.toml``.

Ring bench on the extraction
----------------------------

``signoff sim signoff/fostile.toml ring --corner ss_1v14_125c`` simulated the extracted core of this layout with the schematics of the bias, DAC and output buffer, at -40, 27 and 125 °C. The same command with ``--schematic`` simulated the bare schematic, which carries no wire load since the estimate was removed. Both runs gave one mode at every temperature.

.. list-table::
   :header-rows: 1

   * - Temperature
     - fmax, extracted (MHz)
     - fmax, schematic (MHz)
     - Ratio
     - fmin, extracted (MHz)
     - Band overlap, extracted (%)
   * - -40 °C
     - 715.4
     - 737.1
     - 0.971
     - 147.8
     - 24.5
   * - 27 °C
     - 733.6
     - 754.1
     - 0.973
     - 160.0
     - 24.4
   * - 125 °C
     - 759.2
     - 776.0
     - 0.978
     - 183.9
     - 24.0

At the top code the extracted core runs at 0.97 to 0.98 of the bare schematic's frequency. The ratio is that close to one because the extracted devices carry the kit's post-layout model setting (``pre_layout=0``), which shortens the modelled overlap and charge lengths and so removes part of the gate capacitance that the schematic's devices carry. In a top-code deck run by hand at ss, 1.14 V and -40 °C (band 15, fine word 1023, 2.68 mA into the ring in every case), the schematic ran at 737.5 MHz, the extracted core at 715.9 MHz, and the same extracted netlist with ``pre_layout=1`` at 583.8 MHz. At equal device models the wiring therefore costs about a fifth of the frequency.
