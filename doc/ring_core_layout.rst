Ring core layout
================

The ring core of ``spice/ring_core.sp`` is drawn by ``layout/ring_core.py``, a KLayout script run by ``make layout``. It places the kit's ``nmos`` and ``pmos`` cells (library SG13_dev) with the w, l and ng that it reads from the schematic at each run, and draws the wiring, the substrate and well taps and the port labels in the top cell ``ring_core``. It writes ``build/layout/ring_core.gds`` and the picture below, and prints the cell's size. The script stops if the six half stages differ in any device size or if a finger width is off the 10 nm grid, because the kit's cells draw fingers under 0.3 µm off that grid without contacts.

.. image:: ring_core_layout.png

The cell is 53.08 µm wide and 122.70 µm high, 6513 µm². The earlier drawing with 456 fingers took 5728 µm². The centre channel and the power straps kept their width while the rows grew taller.

Floorplan
---------

The six half stages lie in three rows, stage k in row k from the top. Half stage a_k is in the left column and b_k is its mirror image about the vertical centre line, so every a node and its b partner see the same wires. In each half stage the PMOS devices form the upper row and the NMOS devices the lower one, with their gates facing a routing channel between the two. The slots run outwards from the centre in this order: hold NMOS, cross-coupled inverter, auxiliary inverter, main inverter, first and second readout inverter. Each row has a substrate tap with its ``vss`` rail at the bottom and an n-well tap with its ``vring`` rail at the top. The n-well covers the whole PMOS row and is ``vring``.

Every device is drawn in few wide fingers, because the extraction keeps one device a finger and the simulation time of the closed loop grows with the device count. The row heights follow the widest fingers, 12.5 µm for the NMOS row and 17.5 µm for the PMOS row. The cross-coupled PMOS takes five fingers of 9.1 µm, because 45.5 µm has no split into three or four fingers on the 10 nm grid, and two fingers of 22.75 µm would make every row 5.25 µm taller. The main and auxiliary PMOS have an even finger count, so both ends of the device are source and the drain diffusions are shared. The extraction gives 126 devices against the schematic's 66.

.. list-table::
   :header-rows: 1

   * - Device
     - W (µm)
     - L (µm)
     - Fingers
     - Finger width (µm)
   * - main NMOS
     - 20
     - 0.26
     - 2
     - 10
   * - main PMOS
     - 70
     - 0.26
     - 4
     - 17.5
   * - auxiliary NMOS
     - 10
     - 0.26
     - 1
     - 10
   * - auxiliary PMOS
     - 35
     - 0.26
     - 2
     - 17.5
   * - cross-coupled NMOS
     - 12.5
     - 0.26
     - 1
     - 12.5
   * - cross-coupled PMOS
     - 45.5
     - 0.26
     - 5
     - 9.1
   * - hold NMOS
     - 16
     - 0.13
     - 2
     - 8
   * - readout NMOS, each
     - 4
     - 0.26
     - 1
     - 4
   * - readout PMOS, each
     - 14
     - 0.26
     - 1
     - 14

The junction areas and perimeters in the schematic count 0.38 µm of diffusion between two gates and 0.34 µm at each end of a device, with both sides of every stripe in the perimeter. Summed over the fingers of each device, the extraction reports the same values.

Each ring node has a spine on Metal3 that runs through all three rows in the 8.4 µm channel at the centre, with the a nodes left of the centre line, the b nodes mirrored to the right and ``hold`` on the line. The NMOS drains of a node meet on a Metal2 strap that runs on to its spine. The PMOS drains meet on a Metal2 strap 1 µm inside the channel edge of the PMOS row, which a Metal3 link joins to the NMOS strap at the outer end of the main inverter. That link also feeds the first readout inverter. The gate fingers of each device are joined by a poly bar with a Metal1 strap along it, and a single finger has its gate contact in line with its source stripe. The NMOS and PMOS gates of the main, auxiliary and cross-coupled inverters are joined by a Metal1 connector across the gate channel and reach their spines on Metal4. The a half stages use the even tracks of the gate channel and the b half stages the odd ones, so the taps that cross the centre never meet and no two taps of one half stage run side by side. A tap that crosses the centre is longer by exactly as much as one that stays on its own side is shorter, so all six nodes carry the same length of wire on each layer.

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
     - 66 devices (126 extracted fingers) and 10 ports match the schematic, including the unconnected ``holdb``
   * - pex
     - capacitance only, 340 fF of wiring in all (``ring_core.wiring_fF``)

``signoff run signoff/ring_core.toml --only faults`` plants ``tests/faults/ring_layout_aux_wrong_stage.patch``, which wires every auxiliary inverter to stage k-1, rebuilds the layout and reruns LVS. LVS fails on nets a0, a1, b1 and b2, so the fault is caught.

Node capacitance
----------------

The extraction (Magic, capacitance only, ``signoff extract signoff/ring_core.toml ring_core``) gives each ring node the capacitances below, in fF. They include the kit cells' own Metal1 over every source and drain finger and their poly ends over field.

.. list-table::
   :header-rows: 1

   * - Node
     - To vring
     - To vss
     - To other ring nodes
     - Of which to its partner
     - Total
   * - a0
     - 20.6
     - 12.5
     - 13.1
     - 2.4
     - 51.0
   * - b0
     - 20.7
     - 12.6
     - 13.0
     - 2.4
     - 51.0
   * - a1
     - 20.7
     - 12.6
     - 17.4
     - 2.9
     - 51.4
   * - b1
     - 20.7
     - 12.6
     - 17.3
     - 2.9
     - 51.3
   * - a2
     - 21.2
     - 13.9
     - 14.4
     - 3.5
     - 50.4
   * - b2
     - 21.3
     - 13.9
     - 14.2
     - 3.5
     - 50.2

The totals also include ``hold`` and the first readout stage's output. The earlier drawing of the core, with 456 extracted devices in 5728 µm², gave 60.7 to 61.1 fF a node. Against it the capacitance to ``vring`` and ``vss`` fell by about a quarter, and that to the other ring nodes changed by less than 2 fF. The schematic carried 50 fF from each node to ground and 20 fF between each a_k and b_k as an estimate before the layout existed. The extraction replaces them, and the ring is simulated from it in ``signoff/fostile.toml``.

Ring bench on the extraction
----------------------------

``signoff sim -j 2 signoff/fostile.toml ring --corner ss_1v14_125c`` simulated the extracted core of this layout with the schematics of the bias, DAC and output buffer, at -40, 27 and 125 °C. The DAC then had band and fine cells of 1.5 µm and a base of 271 fingers of 1.22 µm. It took 16.6 minutes, 8.0 to 8.6 minutes for each temperature point on one core, against about 18 minutes a point with the earlier drawing. The same command with ``--schematic`` simulated the bare schematic, which carries no wire load. Both runs gave one mode at every temperature.

.. list-table::
   :header-rows: 1

   * - Temperature
     - fmax, extracted (MHz)
     - fmax, schematic (MHz)
     - Ratio
     - fmin, extracted (MHz)
     - Band overlap, extracted (%)
   * - -40 °C
     - 708.2
     - 677.6
     - 1.045
     - 142.8
     - 24.5
   * - 27 °C
     - 725.3
     - 693.5
     - 1.046
     - 155.2
     - 24.4
   * - 125 °C
     - 750.6
     - 716.0
     - 1.048
     - 179.0
     - 24.1

The earlier drawing gave 715.4 MHz extracted and 737.1 MHz on its schematic at -40 °C. With the new finger counts the extracted core lost 1 % and the bare schematic 8 %, so the extracted core now runs 4.5 to 4.8 % faster than the schematic. The extracted devices carry the kit's post-layout model setting (``pre_layout=0``), which shortens the modelled overlap and charge lengths and so removes part of the gate capacitance that the schematic's devices carry. Why the schematic lost more was not looked into. In a top-code deck run by hand on the earlier drawing at ss, 1.14 V and -40 °C (band 15, fine word 1023, 2.68 mA into the ring in every case), the schematic ran at 737.5 MHz, the extracted core at 715.9 MHz, and the same extracted netlist with ``pre_layout=1`` at 583.8 MHz, so at equal device models the wiring cost about a fifth of the frequency. The ring bench now runs the same case on the present drawing, as described below.

Device setting of the extraction
--------------------------------

signoff simulates the extracted devices with ``pre_layout=0``. That setting assumes that the extraction carries the gate-to-contact and overlap coupling that it removes from the model, but Magic's capacitance-only extraction carries only part of it, so the extracted core comes out faster than its bare schematic although its wiring adds about 340 fF. With ``pre_layout=1`` on the same netlist the overlap is counted in the model and again, in part, in the extraction, so that figure errs low. The true speed lies between the two.

The ring bench therefore runs the top code (band 15, fine word 1023) a second time at every corner and temperature, on a copy of the extracted netlist in its run folder with ``pre_layout=1`` on all 126 devices, and prints it as ``fmax_pre_layout_mhz``. The row ``range_high_pre_layout`` in ``signoff/fostile.toml`` holds it to 600 MHz. The schematic cells in the same deck already use the kit's default. The added run took about 20 seconds of the 9 to 11 minutes of a temperature point on a loaded machine.

On the DAC with 1.5 µm cells the top code at ss, 1.14 V and -40 °C gave 707.0 MHz as signoff simulates it and 575.9 MHz with ``pre_layout=1``, at 2.68 mA and ``vring`` 0.744 V (a deck of the ring bench's top-code run outside CI). The DAC's cells were then widened to 1.8 µm (``doc/failures.rst``). The ring bench gave the following on the present DAC, from ``signoff sim -j 3 signoff/fostile.toml ring --corner C`` at each corner, extracted ring core with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - fmax, pre_layout=0 (MHz)
     - fmax, pre_layout=1 (MHz)
     - fmin (MHz)
     - Band overlap (%)
     - ``dac_headroom_v``
     - ``dac_gout_ratio``
     - Modes
   * - tt_1v20_27c
     - -40 °C
     - 905.6
     - 737.3
     - 174.1
     - 24.1
     - 0.463
     - 0.0177
     - 1
   * - tt_1v20_27c
     - 27 °C
     - 914.8
     - 747.1
     - 188.0
     - 24.0
     - 0.455
     - 0.0183
     - 1
   * - tt_1v20_27c
     - 125 °C
     - 927.4
     - 760.8
     - 215.5
     - 23.3
     - 0.444
     - 0.0209
     - 1
   * - ss_1v14_125c
     - -40 °C
     - 783.9
     - 639.0
     - 144.5
     - 24.2
     - 0.376
     - 0.0215
     - 1
   * - ss_1v14_125c
     - 27 °C
     - 800.1
     - 654.2
     - 157.0
     - 24.3
     - 0.366
     - 0.0230
     - 1
   * - ss_1v14_125c
     - 125 °C
     - 822.0
     - 675.3
     - 181.1
     - 23.8
     - 0.355
     - 0.0288
     - 1
   * - ff_1v26_m40c
     - -40 °C
     - 1045.5
     - 849.9
     - 210.7
     - 23.6
     - 0.552
     - 0.0156
     - 1
   * - ff_1v26_m40c
     - 27 °C
     - 1045.7
     - 852.7
     - 226.5
     - 23.5
     - 0.544
     - 0.0163
     - 1
   * - ff_1v26_m40c
     - 125 °C
     - 1044.9
     - 856.2
     - 257.4
     - 23.3
     - 0.532
     - 0.0182
     - 1

The runs took 9.1 to 9.5 minutes a temperature point at tt, 11.1 to 11.4 at ss and 8.2 to 8.9 at ff, three points at once on a machine shared with other simulations (DAC of commit 9e1816e, bench of commit af15f32, whose only difference from the present bench is an extra row of ring_tuning.csv). The lowest ``pre_layout=1`` figure is 639.0 MHz at ss and -40 °C, 6.5 % above the row's 600 MHz.
