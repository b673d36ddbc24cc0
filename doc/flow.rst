Controller flow
===============

The controller ``fostile_logic`` is placed and routed by the stock OpenROAD-flow-scripts flow installed on this machine (``$FLOW_HOME``) for the platform ``ihp-sg13g2``. ``flow/run.sh`` (``make flow``) empties ``build/flow`` and runs the flow's own Makefile there, from synthesis through the final report, followed by the flow's ``drc`` target, which runs the kit's KLayout deck on the final GDS. Every output is written under ``build/flow``. No script of the flow is copied or edited. The project supplies the configuration (``flow/config.mk``), the constraints (``flow/constraint.sdc``) and four Tcl hooks that the flow's variables name: routing tracks, global routing layers, timing repair after the clock tree and a per-corner slack report. The power of the routed design is reported by ``flow/power.tcl`` in a separate OpenROAD run after the flow (Power, below).

Yosys reads the SystemVerilog sources (``rtl/*.sv``) through the flow's slang frontend (``SYNTH_HDL_FRONTEND = slang``), which uses the ``read_slang`` command built into Yosys here. In place of ``rtl/gated_clock.sv`` the flow reads ``flow/gated_clock.sv``, which instantiates the platform's ``OPENROAD_CLKGATE``. With ``OPENROAD_CLKGATE`` defined, the platform's map file (``CLKGATE_MAP_FILE``) makes that the kit's integrated clock gate ``sg13g2_lgcp_1``, which the platform keeps out of synthesis's own choices (``DONT_USE_CELLS``). The behavioural gate of ``rtl/`` would otherwise be built from a latch and an AND gate. Without the define the map passes the clock through ungated. Yosys keeps the state encodings of the RTL (``SYNTH_ARGS = -nofsm``), so that every flip-flop is named after a bit of an RTL register and holds its value.

Clocks
------

.. list-table::
   :header-rows: 1

   * - Clock
     - Port
     - Period
     - Source
   * - clk_ref
     - ``clk_ref``
     - 20 ns (50 MHz)
     - reference from ``refbuf``
   * - pclk
     - ``pclk``
     - 10 ns (100 MHz)
     - APB bus
   * - div
     - ``div``
     - 8 ns (125 MHz)
     - divided oscillator, clocks the reference monitor and the ``div`` edge counter

``pclk`` is constrained at 100 MHz, a customary peripheral bus rate at 130 nm and twice ``clk_ref``. A slower bus only widens the budgets. ``div`` is bounded at 125 MHz, a ring at 750 MHz divided by the least N of 6, which is above the covered range at every corner.

Constraints
-----------

Cell and net delays are derated by 5 % early and late. The clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. Inputs are driven by ``sg13g2_buf_4``, and outputs carry 10 fF.

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Delay, max and min
   * - ``psel``, ``penable``, ``pwrite``, ``paddr``, ``pwdata`` (in)
     - pclk
     - 3.0 ns, 0
   * - ``prdata``, ``pready``, ``pslverr`` (out)
     - pclk
     - 3.0 ns, 0
   * - ``band_t``, ``fine``, ``prop_sel``, ``n``, ``pfd_en``, ``hold``, ``holdb``, ``word``, ``band``, ``lock``, ``lol``, ``ref_lost``, ``cal_fail``, ``busy`` (out)
     - clk_ref
     - 4.0 ns, 0
   * - ``early`` (in, from the BBPD latch clocked by ``div``)
     - div
     - 1.0 ns, 0.2 ns

Port delays count from the mean clock arrival at the registers (``at_mean_arrival`` of ``/opt/signoff/sdc.tcl``). Before the clock tree is built they count from the clock's edge. The flow therefore skips its timing repair in the clock tree step (``SKIP_CTS_REPAIR_TIMING = 1``), and ``flow/post_cts.tcl`` sets ``::clock_tree_built``, reads the SDC again, repairs setup and hold and legalises the placement. The flow unsets ``SDC_FILE`` before that hook runs, so the path is passed as ``FOSTILE_SDC``.

The resets ``rst_n`` and ``presetn`` are asserted asynchronously and released through two flops in each domain. They are bounded at 10 ns and have no hold check. Every crossing between the clocks is a two-flop synchroniser, a toggle handshake whose payload is held until it is acknowledged, or the gray count of ``div`` edges, so each pair of clocks is bounded by the faster clock's period (``set_max_delay -ignore_clock_latency``) and has no hold check.

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Bound
     - What crosses
   * - pclk
     - clk_ref
     - 10 ns
     - CTRL and command toggle and payload, table fetch toggle and index
   * - clk_ref
     - pclk
     - 10 ns
     - request acknowledgement, fetched entry and its acknowledgement, status flags
   * - div
     - clk_ref
     - 8 ns
     - gray count, lost-reference flag (also to ``pfd_en``, ``lock`` and ``ref_lost``)
   * - clk_ref
     - div
     - 8 ns
     - monitor tick, asynchronous set of the monitor by ``hold``
   * - div
     - pclk
     - 8 ns
     - lost-reference flag to STATUS

Settings
--------

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - ``CORNERS``
     - ``slow fast``
     - repair and reports at both Liberty corners of the platform (``SLOW_LIB_FILES`` at 1.08 V, 125 °C and ``FAST_LIB_FILES`` at 1.32 V, -40 °C)
   * - ``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``
     - 0.05 ns
     - repair beyond zero slack
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 68 %, 0.74
     - a die under 0.3 mm², still routed without a violation in the run below
   * - ``SYNTH_ARGS``
     - ``-nofsm``
     - flip-flops keep the names and encodings of the RTL registers, from which the power report takes their activity
   * - ``VERILOG_DEFINES``
     - ``-D OPENROAD_CLKGATE``
     - the platform's clock-gate map gives the kit's integrated clock gate
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 µm
     - the Liberty fanout limit of 8 binds the clock tree too
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - timing repair against port delays from the built tree
   * - ``MAKE_TRACKS``
     - ``flow/make_tracks.tcl``
     - Metal1 to Metal5 tracks at 0.48 µm across and 0.42 µm up, on the cells' grid
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - layer adjustment of 0.3 on Metal2 to Metal5 for placement
   * - ``PRE_GLOBAL_ROUTE_TCL``
     - ``flow/global_route.tcl``
     - layer adjustment of 0.5 on Metal2 and Metal3 and 0.1 on Metal4 and Metal5 for global routing
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1`` to ``sg13g2_fill_8``
     - no decap cells, which the flow places after routing
   * - ``POST_FINAL_REPORT_TCL``
     - ``flow/final_report.tcl``
     - worst setup and hold slack at each corner (``6_corner_slack.rpt``)
   * - ``NUM_CORES``
     - three quarters of the cores, 6 on 8 (``FLOW_CORES``)
     - OpenROAD threads (``flow/run.sh``)

Results
-------

The figures below come from one run of ``FLOW_CORES=4 signoff sim signoff/fostile.toml flow`` on the RTL with the serial drift weights, the shared read of the band steps and the gated live band, with the flow at 68 % utilisation and the global router's layer adjustments of ``flow/global_route.tcl``. They are figures of the routed layout, with parasitics extracted by the flow's OpenRCX and timed by OpenSTA at both corners in one run. The bench took 21.3 minutes and 64 CPU-minutes on four threads, beside other runs on the machine. The same RTL with one adjustment of 0.3 on every layer took 77 CPU-minutes on three threads, and the RTL of commit d9d0e72, with 12,195 cells in a die of 280,937 µm², 89 CPU-minutes in the clean-clone CI.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Limit
   * - ``violations``, from routing DRC, antenna and KLayout DRC without the chip-level rules
     - 0
     - 0
   * - Worst setup slack, worst hold slack
     - 0.901 ns, 0.052 ns
     - ≥ 0
   * - ``cells``, standard cells without fill
     - 10,903
     -
   * - ``flip_flops``
     - 880
     - 900
   * - Cell area
     - 152,357 µm²
     -
   * - ``die_um2``
     - 253,049 µm² (503.0 × 503.0 µm), 70.1 % utilisation
     - 300,000 µm²
   * - ``power_mw``, typical corner, locked at N = 12
     - 2.016 mW
     - 1 mW

The power misses its row. Of it, the flip-flops take 0.854 mW, the clock tree 0.910 mW and the rest of the logic 0.253 mW. In lock the clock gates stop band search, the word table, the live band and the entry capture, and ``pclk`` stops the register block, so about 260 of the 880 flip-flops still clock on every edge of ``clk_ref`` or ``div``. Their power by block is below.

.. list-table::
   :header-rows: 1

   * - Block
     - Flip-flop power
   * - ``integral_path``
     - 0.183 mW
   * - ``div_counter``
     - 0.157 mW
   * - ``lock_detect``
     - 0.136 mW
   * - ``sequencer``
     - 0.128 mW
   * - ``delta_sigma``
     - 0.080 mW
   * - top level (``n``, ``cycles``, ``tick_count`` and others)
     - 0.076 mW
   * - ``ref_monitor``
     - 0.045 mW
   * - others, the gated ``recentring`` among them at 0.003 mW
     - 0.049 mW

On a flip-flop's clock pin OpenSTA adds the kit's unconditional internal-power entry to its state-dependent entries, although those cover every state the cell can reach. In the run at 60 % utilisation before this one (1.927 mW in all) the unconditional entries gave 0.449 mW of the flip-flops' 0.910 mW, so without them the total would have been about 1.48 mW, still above the row.

The KLayout deck flags only its density and fill-coverage rules on the whole die, because the block carries no metal or active fill.

.. list-table::
   :header-rows: 1

   * - Step
     - Minutes
     - CPU-minutes
   * - Synthesis
     - 0.8
     - 0.8
   * - Floorplan, power grid and placement
     - 1.3
     - 2.3
   * - Clock tree and timing repair
     - 0.4
     - 0.7
   * - Global routing with repair
     - 1.2
     - 4.2
   * - Detailed routing with antenna repair
     - 15.0
     - 52.2
   * - Fill, final report, GDS and KLayout DRC
     - 2.1
     - 2.3

Detailed routing takes most of the run, and it grew with the utilisation. The run at 60 % took 73.4 CPU-minutes on three threads with a die of 354,686 µm², over its row. The die follows the cells at a fixed utilisation, so fewer cells shorten the routing without easing its density. With one adjustment of 0.3 on every layer the router's passes left 5,963, 3,023, 2,848, 105 and 0 violations, against 6,129, 3,119 and 2,978 in the first three passes of the run at 12,195 cells, and the global router filled Metal2 to 54 % and Metal3 to 43 % of their capacity and Metal4 and Metal5 to 12 % and 2 %. Metal2 shorts led the violations. ``flow/global_route.tcl`` now takes half of Metal2 and Metal3 away from the global router and a tenth of Metal4 and Metal5, so that it fills them to 60, 51, 17 and 6 %, and the passes leave 3,880, 1,575, 1,403, 54 and 0 violations. Antenna repair then leaves one violation, which the following passes clear. Detailed routing took 52 CPU-minutes in place of 67.

Flow bench
----------

``benches/flow.py`` is the command bench ``flow`` of ``signoff/fostile.toml``. It runs ``flow/run.sh`` in a folder of its own (``$SIGNOFF_DIR/flow``, or ``build/flow`` when run outside signoff) every time, and prints ``violations``, ``setup_slack_ns``, ``hold_slack_ns``, ``cells``, ``flip_flops``, ``die_um2`` and ``power_mw``. ``violations`` is the sum of the detailed router's last DRC count, the nets that its antenna check still flags, and the KLayout deck's violations apart from its density and fill-coverage rules, which hold for a whole chip whose fill is drawn at assembly. The slack figures are the worst of the slow and fast corners in ``6_corner_slack.rpt``, and must agree within 2 ps with the flow's own worst slack in ``6_report.json``. The router's count must equal the violations listed in ``5_route_drc.rpt``, and the KLayout count the items of ``6_drc.lyrdb``. The flow's electrical counts (maximum slew, capacitance and fanout) are printed beside the figures and are not part of ``violations``. ``cells`` is the flow's count of standard cells without fill, ``flip_flops`` its count of sequential cells and ``die_um2`` its die area, all from ``6_report.json``. Rows of the project's own in ``signoff/fostile.toml`` hold ``flip_flops`` to 900, ``die_um2`` to 300,000 µm² and ``power_mw`` to 1 mW. The bench fails, and prints no figure, when the flow stops, runs over 100 minutes, leaves a report missing or unread, when the controller does not hold lock through the simulated window, or when a flip-flop takes no simulated activity. ``tests/test_flow.py`` holds its parsing to typed reports in ``tests/cases/flow`` and the VCD reading to a known waveform.

Power
-----

``power_mw`` is the total of OpenSTA's ``report_power`` on ``6_final.odb`` with the flow's extracted parasitics (``6_final.spef``) and the kit's typical Liberty (1.2 V, 25 °C), with switching activity from a simulation of the controller in lock. It is the controller's operating point for most of its life.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - State
     - RUN, locked at N = 12, no search, scaling or register access
   * - ``clk_ref``
     - 50 MHz
   * - ``div``
     - 50 MHz, a 600 MHz ring divided by 12
   * - ``pclk``
     - stopped low
   * - Activity window
     - 4096 reference cycles (81.9 µs), from 2000 cycles after lock
   * - Loop model
     - the logic bench's loop model and made-up ring (``tests/cases/logic_params.py``) at 27 °C

``pclk`` is stopped because software has no need to touch the block while it holds lock, and a bus that keeps running only adds the register block's clock tree and flip-flops.

``benches/activity.py`` runs ``tb/locked_activity.py`` under cocotb in Icarus, beside the flow. The test drives ``fostile_logic`` inside ``tb/locked_activity.sv`` through the logic bench's harness from power-up through band search to lock, stops ``pclk`` and starts the testbench's VCD. The bench counts each bit's toggles and time high over the window and writes them to ``$SIGNOFF_DIR/activity/activity.txt``. A change to or from x or z counts half, as OpenSTA counts it.

``flow/power.tcl`` reads that table. Each flip-flop takes the activity of the RTL register bit that names it. A register that resets to 1 is a reset flip-flop between two inverters, so its output takes the inverse duty. Data inputs take their simulated activity. OpenSTA takes a clock net's toggle rate from the clock's period, so each clock is defined again at its simulated rate and a clock that did not toggle, ``pclk``, is removed. The clock gates, the clock tree and the combinational cells take activity that OpenSTA propagates from these. Port delays and path exceptions are not read for the power report. They play no part in power, and a delay measured from a register's clock pin makes OpenSTA crash once its clock is redefined. The script writes ``power.json``, ``power_instances.json``, ``power_registers.txt`` and ``power_annotation.rpt`` beside the flow's reports, and its log is ``power.log``.

Not run
-------

The flow's ``make lvs`` fails as installed. The platform names no KLayout LVS deck (the ``KLAYOUT_LVS_FILE`` line of its ``config.mk`` is commented out), so the target only writes "LVS not supported on this platform" into ``6_lvs.lvsdb``. It is left out of ``flow/run.sh`` and the bench, and the block has no LVS. The flow's equivalence checks are not enabled.

``doc/controller_layout.png`` is generated by ``flow/plot.py`` (``make flow-plot``) from the final GDS of a flow run, ``build/flow`` or the folder in ``FLOW_WORK``, with the platform's KLayout layer properties. The image in the repository is from the run of the results above.
