Controller flow
===============

The controller ``fostile_logic`` is placed and routed by the stock OpenROAD-flow-scripts flow installed on this machine (``$FLOW_HOME``) for the platform ``ihp-sg13g2``. ``flow/run.sh`` (``make flow``) empties ``build/flow`` and runs the flow's own Makefile there, from synthesis through the final report, followed by the flow's ``drc`` target, which runs the kit's KLayout deck on the final GDS. Every output is written under ``build/flow``. No script of the flow is copied or edited. The project supplies the configuration (``flow/config.mk``), the constraints (``flow/constraint.sdc``) and four Tcl hooks that the flow's variables name: routing tracks, global routing layers, timing repair after the clock tree and a per-corner slack report.

Yosys reads the SystemVerilog sources (``rtl/*.sv``) through the flow's slang frontend (``SYNTH_HDL_FRONTEND = slang``), which uses the ``read_slang`` command built into Yosys here.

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
     - 40 %, 0.45
     - at 0.60 the router left a Metal2 notch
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
     - layer adjustment of 0.3 on Metal2 to Metal5
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1`` to ``sg13g2_fill_8``
     - no decap cells, which the flow places after routing
   * - ``POST_FINAL_REPORT_TCL``
     - ``flow/final_report.tcl``
     - worst setup and hold slack at each corner (``6_corner_slack.rpt``)
   * - ``NUM_CORES``
     - 6 (``FLOW_CORES``)
     - OpenROAD threads (``flow/run.sh``); the figures below were taken with 2

Results
-------

The figures below come from one run of ``FLOW_WORK=build/flow_try ./flow/run.sh PLACE_DENSITY=0.45`` on commit "Flow document, figures of the flow bench run, pending list: setup and hold slack met, one KLayout Metal2 notch left", with the placement density given on the make command line. The next commit sets that value in ``flow/config.mk`` and changes nothing else. The figures were parsed by ``benches/flow.py`` from that run's reports. They are from the routed layout, with parasitics extracted by the flow's OpenRCX and timed by OpenSTA at both corners in one session.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Worst setup slack
     - 0.353 ns
     - 2.411 ns
   * - Worst hold slack
     - 0.199 ns
     - 0.055 ns

The worst setup path is the APB read from ``paddr[6]`` to ``prdata[18]`` through the register block's read multiplexer, between the 3.0 ns port budgets at ``pclk``. The worst ``clk_ref`` path, from the ratio ``n`` launched on the falling edge to the ΔΣ output, has 1.30 ns of slack at the slow corner.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - Routing DRC violations (detailed router, last count)
     - 0
   * - Antenna violations (detailed router's check)
     - 0
   * - KLayout DRC violations, chip-level density rules left out
     - 0
   * - ``violations`` (bench figure, limit 0)
     - 0
   * - Maximum slew, capacitance and fanout violations
     - 0, 0, 0
   * - Standard cells without fill
     - 12,836, of which 1,348 flip-flops, 388 clock buffers, 139 clock inverters, 1,373 repair buffers and 1 antenna diode
   * - Cell area
     - 203,539 µm²
   * - Die, utilisation
     - 726.4 × 726.4 µm, 42.8 %
   * - Run time on 2 threads
     - 25.6 minutes

The KLayout deck flags only its 13 density and fill-coverage rules on the whole die, because the block carries no metal or active fill.

.. list-table::
   :header-rows: 1

   * - Step
     - Minutes
   * - Synthesis
     - 0.7
   * - Floorplan and power grid
     - 0.2
   * - Placement
     - 1.5
   * - Clock tree and timing repair
     - 0.6
   * - Global routing with repair
     - 2.5
   * - Detailed routing with antenna repair
     - 17.2
   * - Fill, final report and GDS
     - 0.7
   * - KLayout DRC
     - 1.7

Detailed routing takes two thirds of the run. Its first three iterations left 4984, 1876 and 1746 violations, mostly Metal2 shorts and spacing, and the next four brought the count to 85, 2, 2 and 0. The run time follows the machine's load: with a placement density of 0.60 the same flow took 34.9 minutes under ``signoff sim`` and 43.8 minutes by hand. Every run so far is above 15 minutes.

At a placement density of 0.60 (``signoff sim signoff/fostile.toml flow`` on commit "Flow bench: the kit's KLayout DRC deck joins the routing and antenna counts; controller layout plot") the flow gave 0.318 ns of setup and 0.057 ns of hold slack, but the KLayout deck found one Metal2 notch (``doc/failures.rst``), and the detailed router's antenna repair hung 11 diodes on the net of the ``cal_fail`` register, which the flow then counted as a fanout of 19.

Flow bench
----------

``benches/flow.py`` is the command bench ``flow`` of ``signoff/fostile.toml``. It runs ``flow/run.sh`` in a folder of its own (``$SIGNOFF_DIR/flow``, or ``build/flow`` by hand) every time, and prints ``violations``, ``setup_slack_ns`` and ``hold_slack_ns``. ``violations`` is the sum of the detailed router's last DRC count, the nets that its antenna check still flags, and the KLayout deck's violations apart from its density and fill-coverage rules, which hold for a whole chip whose fill is drawn at assembly. The slack figures are the worst of the slow and fast corners in ``6_corner_slack.rpt``, and must agree within 2 ps with the flow's own worst slack in ``6_report.json``. The router's count must equal the violations listed in ``5_route_drc.rpt``, and the KLayout count the items of ``6_drc.lyrdb``. The flow's electrical counts (maximum slew, capacitance and fanout) are printed beside the figures and are not part of ``violations``. The bench fails, and prints no figure, when the flow stops, runs over 100 minutes, or leaves a report missing or unread. ``tests/test_flow.py`` holds its parsing to typed reports in ``tests/cases/flow``.

Not run
-------

The flow's ``make lvs`` fails as installed. The platform names no KLayout LVS deck (the ``KLAYOUT_LVS_FILE`` line of its ``config.mk`` is commented out), so the target only writes "LVS not supported on this platform" into ``6_lvs.lvsdb``. It is left out of ``flow/run.sh`` and the bench, and the block has no LVS. The flow's equivalence checks are not enabled.

``doc/controller_layout.png`` is generated by ``flow/plot.py`` (``make flow-plot``) from the final GDS of a flow run, ``build/flow`` or the folder in ``FLOW_WORK``, with the platform's KLayout layer properties. The image in the repository is from the run of the results above.
