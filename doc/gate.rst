Clock gate
==========

``clkgate`` (``spice/clkgate.sp``) sits between the output buffer and the tile. It passes the ring clock to ``clk_out`` only while ``clk_en`` is high, and it holds ``clk_out`` low otherwise. The controller drives ``clk_en`` from a register in the ``clk_ref`` domain, so the enable is asynchronous to the ring clock. Every change of the enable must therefore reach the output whole cycles at a time, with no runt pulse and no period shorter than the ring's, whatever the phase of the enable's edge.

Circuit
-------

The enable passes through three stages clocked by the ring clock:

* two static master-slave flip-flops on the rising edge form the synchroniser, so a first flop that samples an edge of ``clk_en`` has a whole cycle to resolve;
* a latch that is open while the clock is low takes the second flop's output, and the result (``en``) drives a NAND together with the clock;
* the NAND drives the tile driver, which is a copy of the one in ``outbuf`` (4 µm and 10 µm, 200 fF in about 80 ps).

The second flop changes its output only after a rising edge, when the latch has already closed, so ``en`` moves only while the clock is low and the NAND holds ``clk_out`` low. A pulse at ``clk_out`` is therefore either a whole high phase of the clock or absent. The NAND takes ``clk_in`` ahead of the two inverters that clock the flops and the latch. At a falling edge it blocks before the latch opens, and at a rising edge ``en`` has been settled for most of the low phase. In the NAND the clock device is placed at the output and the enable device at the rail. The stack's middle node is then discharged during the low phase before the first passed edge, as before every later one, and the first edge after the gate opens has the same delay as the rest.

``hold`` clears both flops. A flop is cleared in its master and in its slave, so a release of ``hold`` while the clock is high cannot load a 1 from the master. The latch is not cleared, because a clear while the clock is high would cut a pulse. With the ring stopped by ``hold``, a latch that powered up high releases ``clk_out`` at the first falling edge after the ring starts, and the synchroniser's 0 then reaches ``en`` in the same low phase. At most the rest of that first high phase reaches the tile. This case follows from the circuit and was not simulated, because the bench starts with ``hold`` high at its DC point.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V supply, shared with the rest of the IP
   * - ``clk_in``
     - input
     - ring clock at full swing, from the ``clk_out`` port of ``outbuf`` (net ``clk_ring`` in the top)
   * - ``clk_en``
     - input
     - enable from the controller, asynchronous to ``clk_in``; high passes the clock
   * - ``hold``
     - input
     - the ring's hold; high clears the synchroniser
   * - ``clk_out``
     - output
     - gated clock to the tile, 200 fF, low while gated

Timing
------

After ``clk_en`` rises, the gate drops two ring edges and passes the third, or drops three when the first flop samples the edge of ``clk_en`` just too late. After ``clk_en`` falls, it passes two more edges (three when one is already in flight through the gate at that moment). The gate bench counts at most two dropped and three passed edges at every corner. The controller must therefore lower ``clk_en`` at least three ring cycles before it moves the ring away from its target, which one ``clk_ref`` period (20 ns, six ring cycles at 300 MHz) covers with margin. The delay from ``clk_in`` to ``clk_out`` is 98 to 189 ps and does not enter the loop, because the divider is fed from ``outbuf``'s own ``clk_vco`` output ahead of the gate.

In the top
----------

In ``spice/fostile.sp`` the ``clk_out`` port of ``outbuf`` now drives the net ``clk_ring``, which carries the gate's clock input (about 10 fF of gates) and an estimated 10 fF of wire, and the gate drives the top's ``clk_out``. The top has a new port ``clk_en`` after ``clk_out``, with an estimated 5 fF of wire. The ports of ``outbuf`` are unchanged, so the ring, start, detector and loop tuning decks that instantiate it still load its ``clk_out`` with the tile's 200 fF. In the top it drives about a tenth of that load.

The loop bench (``benches/decks/loop.sp``) ties ``clk_en`` high through 1 kΩ from a supply-level source, so the loop's lock and power rows are judged with the gate in the path. Its one run at ``tt_1v20_27c`` with the gate (``signoff sim -j 1 signoff/fostile.toml loop --corner tt_1v20_27c`` on a copy of commit f49f7b5, with one detector mismatch worker in place of two to stay within two cores) reached 3.4 of its 4.3 µs closed transient before the bench's 55-minute time-out on a shared, loaded machine, so lock and power with the gate have not been measured yet.

Gate bench
----------

The gate bench (``benches/gate.py``, deck ``benches/decks/gate.sp``, bench ``gate``) simulates ``clkgate`` with clocks at 250, 300, 600 and 800 MHz, one run each. A square wave with 100 ps linear edges leaves a 50 Ω source and passes through a copy of the last two stages of ``outbuf`` (the second-stage inverter and the tile-sized driver) onto ``clk_ring`` with 10 fF of wire. ``clk_en`` and ``hold`` come from 1 kΩ sources with 100 ps edges and 10 fF of wire each, and ``clk_out`` carries 200 fF. ``hold`` is released at 1 ns and the clock starts at 2 ns. From four periods later, ``clk_en`` switches 16 times, alternately on and off, every 8 + 1/16 periods, so the on edges fall at the even sixteenths of the period and the off edges at the odd ones. The run ends 8 periods after the last switch. The transient uses trap with a maximum step of a two-hundredth of the period.

Every figure is read at 50 % of the supply unless stated.

.. list-table::
   :header-rows: 1
   :widths: 24 56 20

   * - Figure
     - Meaning
     - Row
   * - ``runts``
     - pulses at ``clk_out`` that leave one rail's 10 % band and return to it without reaching 90 % of the swing, high or low, over the four runs
     - ``gate_runts``, at most 0
   * - ``min_period_pct``
     - shortest time between rising edges at ``clk_out``, in percent of the source's period
     - ``gate_period``, at least 99.5 %
   * - ``min_pulse_pct``
     - narrowest high or low pulse at ``clk_out``, in percent of the source's period
     - ``gate_pulse``, at least 40 %
   * - ``latency_edges``
     - the larger of the ring edges dropped after an on switch before the first passed one, and the edges passed after an off switch
     - ``gate_latency``, at most 4
   * - ``high_while_off``
     - off windows at whose end ``clk_out`` is not below 10 % of the supply
     - ``gate_low_while_off``, at most 0
   * - ``high_pct_F``, ``low_pct_F``, ``period_pct_F``, ``runts_F``, ``start_edges_F``, ``stop_edges_F``
     - the same figures for the run at F MHz
     - none
   * - ``delay_ps_F``
     - median delay from ``clk_ring`` to ``clk_out``, rising edges
     - none
   * - ``power_uw_F``
     - mean power from the gate's own supply over the run, half of it with the clock gated, including the 200 fF load
     - none

The source's period is exact, so the period row needs no tolerance for jitter. Its 0.5 % margin is one maximum time step of the transient, within which an interpolated edge can move. The measured shortest periods lie within 0.01 % of the source's. A clock is cut short by a gate fault far beyond that margin (the planted fault below gives 74 %). The pulse row holds the tile's flip-flops to at least 40 % of the period in either phase. The high phase at ``clk_out`` is longer than half the period by a fixed 20 to 40 ps at every frequency, which is 3.2 % of the period at most (ss, 800 MHz). The latency row allows two edges for the synchroniser, one in flight at the switch and one more for a first flop that resolves late.

The four runs took 1.6 to 1.7 minutes a temperature point on one core beside other simulations, so the bench takes about 10 core-minutes in CI over its six points (three corners, -40 and 125 °C), and its planted fault as much again. ss at 1.14 V and -40 °C is the ``ss_1v14_125c`` corner at -40 °C.

Results
-------

Every figure below comes from the schematic of ``clkgate``, with junction areas and estimated wire loads, in one ``signoff sim -j 1 signoff/fostile.toml gate --corner CORNER --out build/signoff/gate_final/CORNER`` run a corner at commit 1adabaa. Every row was met at every corner and temperature end. The delay and power are those of the 600 MHz run.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 12 12 10 10 12 12

   * - Corner
     - Temperature (°C)
     - ``runts``
     - ``min_period_pct``
     - ``min_pulse_pct``
     - ``latency_edges``
     - ``delay_ps_600``
     - ``power_uw_600``
     - Minutes
   * - ``tt_1v20_27c``
     - -40
     - 0
     - 99.993
     - 47.86
     - 3
     - 129.1
     - 135.7
     - 1.74
   * - ``tt_1v20_27c``
     - 125
     - 0
     - 99.990
     - 47.66
     - 3
     - 140.5
     - 135.8
     - 1.59
   * - ``ss_1v14_125c``
     - -40
     - 0
     - 99.995
     - 47.04
     - 3
     - 175.6
     - 121.3
     - 1.61
   * - ``ss_1v14_125c``
     - 125
     - 0
     - 99.993
     - 46.77
     - 3
     - 188.5
     - 121.1
     - 1.59
   * - ``ff_1v26_m40c``
     - -40
     - 0
     - 99.995
     - 48.62
     - 3
     - 97.5
     - 153.0
     - 1.71
   * - ``ff_1v26_m40c``
     - 125
     - 0
     - 99.994
     - 48.44
     - 3
     - 108.2
     - 152.1
     - 1.56

The narrowest pulse is always the low phase of the 800 MHz run (46.8 to 48.6 %), where the fixed stretch of the high phase is the largest fraction of the period. At 250 MHz both phases lie within 1.1 % of half the period. The shortest period lies within 0.01 % of the source's at every corner. No on switch dropped more than 2 edges, and no off switch passed more than 3, the third being an edge already in flight. The power at 600 MHz is 121 to 153 µW, of which about two thirds is the 200 fF load while the clock is passed.

Planted fault
-------------

``tests/faults/clkgate_latch_open.patch`` ties the enable latch open. The second flop's output then reaches the NAND just after the rising edge that moved it, while the clock is high, so the gate cuts the last high pulse and passes a short first one. Its ``[[fault]]`` entry in ``signoff/fostile.toml`` expects ``gate_pulse`` to fail. A run of the bench at ``tt_1v20_27c`` on a copy of the project with the patch applied (commit 2cb996b's circuit) gave ``min_pulse_pct`` 8.59 % and ``min_period_pct`` 73.71 %, so ``gate_pulse`` and ``gate_period`` both failed. Its high pulses still reach the rail under 200 fF, so ``runts`` stayed 0, and the latency and gated-state rows were met.

Not covered
-----------

The controller does not drive ``clk_en`` yet, so no bench switches the gate from the logic, and the loop bench holds it on. The bench's clock is a clean source and not the ring. The ring's own period varies by a few picoseconds from cycle to cycle in lock, which reaches ``clk_out`` unchanged, because the gate only passes or blocks whole cycles. The 16 phases step by 16 to 62 ps and were not aimed at the first flop's metastable point. A first flop that resolves late can add one edge to the latency, and the latency row allows for it.
