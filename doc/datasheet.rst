Fostile datasheet
=================

Fostile is a per-tile clock PLL for IHP SG13G2. It multiplies a 50 MHz reference by N = 6 to 12, so it delivers 300 to 600 MHz in 50 MHz steps, from 1.2 V ±5 % at -40 to 125 °C. A NAND tristate PFD drives a current-steering proportional path that injects charge into the supply node of a three-stage FF-CC ring. A bang-bang detector feeds a digital integral path that sets the segmented PMOS current DAC feeding the same node. The proportional current is a fraction α of the DAC current, so the bandwidth stays within 1.48 to 1.63 MHz at every N and corner (model: the model bench in the clean-clone ``.ci/run`` of commit 4e80d1e, and the ``prop_sel`` table below; the Results table is of an earlier run). The controller runs at the reference clock. It searches a band and fine word for every N at start-up, keeps the fine word centred as temperature drifts, scales the word at an N step and flags lock, loss of lock, a lost reference and a failed calibration.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Reference
     - 50 MHz, full-swing CMOS at ``ref_in``
   * - Division ratio N
     - 6 to 12, set in CTRL
   * - Output
     - 300 to 600 MHz at ``clk_out``, into 200 fF
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - -40 to 125 °C
   * - APB clock ``pclk``
     - independent of the reference

Pins
----

The IP is the analog top ``fostile`` (``spice/fostile.sp``) and the controller ``fostile_logic`` (``rtl/fostile_logic.sv``). The pins that leave the IP are:

.. list-table::
   :header-rows: 1

   * - Pin
     - Width
     - Direction
     - Function
   * - vdd, vss
     - 1, 1
     - supply
     - 1.2 V supply and ground, shared by the analog blocks and the controller
   * - ref_in
     - 1
     - in
     - 50 MHz reference
   * - clk_out
     - 1
     - out
     - PLL output, full swing, drives 200 fF, held low by a glitch-free gate while the frequency is not known (``doc/gate.rst``)
   * - rst_n
     - 1
     - in
     - asynchronous power-on reset of the controller, active low
   * - pclk, presetn
     - 1, 1
     - in
     - APB clock and reset
   * - psel, penable, pwrite, paddr, pwdata
     - 1, 1, 1, 8, 32
     - in
     - APB slave inputs
   * - prdata, pready, pslverr
     - 32, 1, 1
     - out
     - APB slave outputs, ``pready`` always high
   * - lock, good, lol, ref_lost, cal_fail, busy
     - 1 each
     - out
     - status flags at ``clk_ref``, also in STATUS

The nets between the analog top and the controller (``clk_ref``, ``early``, ``up``, ``dn``, ``div``, ``band_t``, ``fine``, ``prop_sel``, ``n``, ``pfd_en``, ``hold``, ``holdb``, ``clk_en``) are internal and listed in ``doc/controller.rst``.

Registers
---------

The register block is an APB slave at ``pclk`` with 32-bit registers on word addresses. ``doc/registers.rst`` gives every field, and ``driver/fostile.h`` the same map in C.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Contents
   * - 0x00
     - CTRL
     - read, write
     - ``n`` (6 to 12, reset 12), ``prop_sel`` (reset 3)
   * - 0x04
     - CMD
     - write
     - ``start`` restarts the start-up sequence, ``search`` reruns the band search
   * - 0x08
     - STATUS
     - read
     - ``lock``, ``lol``, ``ref_lost``, ``cal_fail``, ``busy``, ``pending``
   * - 0x0C
     - LIVE
     - read
     - live fine word, band and applied N
   * - 0x10
     - STATE
     - read
     - sequencer state, applied ``prop_sel``, watchdog count
   * - 0x20 to 0x38
     - WORD6 to WORD12
     - read
     - stored band and fine word of each N
   * - 0x40 to 0x78
     - STEP0 to STEP14
     - read
     - measured band steps

An access outside the map, a write to a read-only register or a CTRL write with ``n`` outside 6 to 12 asserts ``pslverr`` and changes nothing.

Start-up sequence
-----------------

1. Power and reference are applied and ``rst_n`` is released. The ring is held and the DAC's ``vbp`` filter is bypassed until a timer started by the bias current runs out.
2. The sequencer waits 512 reference cycles (10.2 µs) for the bias and the DAC to settle, then releases ``hold`` with the DAC at band 0, code 512.
3. Once the reference has been seen for 32 edges at ``div``, the band search finds a band and fine word for every N (about 5.9 ms in the logic bench) and measures the band steps that temperature can reach.
4. The loop closes at the N in CTRL. ``busy`` falls, ``good`` and ``clk_en`` rise after a slip-free window of 16 reference cycles in the tracking gear, and ``lock`` is set after two good windows of 256 reference cycles.

A driver brings the IP up by writing CTRL with the wanted N and polling STATUS until ``busy`` is low and ``lock`` is high, with a bounded number of polls (``doc/driver.rst``). ``cal_fail`` high at that point means that no band reached some N or a band step was out of range. WORD and STEP then show what was found.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered by
     - Behaviour
   * - running
     - end of start-up
     - loop closed, fine word recentred across bands without a cycle slip, ``lock`` flagged
   * - N step (DVFS)
     - CTRL write of a new ``n`` while running
     - ``good`` and ``clk_en`` cleared, stored word moved by the live word's drift times a weight for the new N (within 0.42 % of the target in the model), ratio changed without a glitch, ``good`` set again after a clean 16-cycle window, ``lock`` kept; the driver's DVFS call returns within 3 µs (row ``dvfs_latency``)
   * - search
     - CMD ``search``, or four bad lock windows in a row
     - ``clk_en`` low, so ``clk_out`` is held low; CMD ``search`` reruns the full band search, four bad windows rerun the search of the present N from the live word; then closed again
   * - lost reference
     - 32 ``div`` edges without a reference edge
     - PFD disabled, integral held, ``ref_lost`` set, loop closed again in its acquisition gear once the reference returns
   * - hold watchdog
     - 64 reference cycles without a ``div`` edge while released
     - ``hold`` reapplied and the sequence restarted
   * - calibration failed
     - a search that cannot reach an N
     - loop open, ``cal_fail`` set, until CMD ``start`` or ``search``

Loop bandwidth by prop_sel
--------------------------

CTRL accepts ``prop_sel`` 3 to 7 and refuses 0 to 2, which miss the bandwidth or peaking row at some corner. The figures come from the model: ``benches/prop_sweep.py --every-ratio`` with the model of the commit after 4e80d1e, the model bench's corner job at every N from 6 to 12 with the N steps 6 to 12 and 12 to 6, on the parameter files that the model bench measured in the clean-clone ``.ci/run`` of commit 4e80d1e (DAC of 1.8 µm cells, measured per-compare transfer and ramped Hz per code, tracking step 4 N). Each bandwidth cell gives the lowest and highest over N. Every setting meets the bandwidth, peaking and N-step rows at every corner and N. At ``prop_sel`` 3 the sweep gives the model bench's own figures to the printed digit. The model's temperature ramps were run at ``prop_sel`` 3 alone (the ``ramp_lol_flags`` row), not at 4 to 7 (``signoff/pending``, ``prop_sel_sweep``).

.. list-table::
   :header-rows: 1

   * - prop_sel
     - α (tt)
     - Bandwidth tt (MHz)
     - Bandwidth ss (MHz)
     - Bandwidth ff (MHz)
     - Peaking, worst (dB)
     - N-step error, worst (ns)
     - Short period, worst (%)
   * - 3 (reset)
     - 0.281
     - 1.565 to 1.627
     - 1.481 to 1.539
     - 1.502 to 1.628
     - 1.633
     - 0.026
     - 2.54
   * - 4
     - 0.327
     - 1.765 to 1.845
     - 1.679 to 1.733
     - 1.778 to 1.924
     - 1.452
     - 0.018
     - 2.85
   * - 5
     - 0.373
     - 1.962 to 2.049
     - 1.856 to 2.132
     - 1.952 to 2.025
     - 1.158
     - 0.020
     - 2.32
   * - 6
     - 0.419
     - 2.208 to 2.279
     - 2.032 to 2.260
     - 2.191 to 2.324
     - 1.107
     - 0.022
     - 2.35
   * - 7
     - 0.465
     - 2.440 to 2.600
     - 2.290 to 2.457
     - 2.408 to 2.591
     - 0.820
     - 0.025
     - 2.42

Results
-------

The table lists every row of the specification and the project's own rows, with the worst figure over the corners, temperatures, ratios and samples that the row is judged at. The margin is the distance inside the nearer limit, in the row's unit. The source says where the figure comes from: the loop model (with parameters measured on the netlists at each corner), the schematic, the extracted ring core with the other blocks as schematics, the drawn ring core alone, the RTL in Icarus or the routed controller. Every figure is from the run named at the head of the table.

.. results begin

This table is written by benches/results.py from the figures of the clean-clone .ci/run of commit 1dd15cb (8 cores, empty HOME).

.. list-table::
   :header-rows: 1

   * - Row
     - Meaning
     - Limit
     - Worst figure
     - Margin
     - Worst at
     - Source
     - Status
   * - single_mode_extracted
     - distinct states reached by the extracted ring core from every start state, driven through the DAC's output conductance at the bottom and top band currents; a start that does not reach sustained oscillation counts as a state of its own
     - 1 modes
     - 1 modes
     - 0
     - tt_1v20_27c temp=-40
     - extracted layout
     - met
   * - range_low
     - lowest frequency of the lowest band
     - ≤ 300 MHz
     - 257.443 MHz
     - 42.56
     - ff_1v26_m40c temp=125
     - ring_core extracted, other blocks schematic
     - met
   * - range_high
     - highest frequency of the highest band
     - ≥ 600 MHz
     - 783.85 MHz
     - 183.9
     - ss_1v14_125c temp=-40
     - ring_core extracted, other blocks schematic
     - met
   * - band_overlap
     - overlap of adjacent bands between 300 and 600 MHz, in percent of a band
     - ≥ 15 %
     - 23.2667 %
     - 8.267
     - ff_1v26_m40c temp=125
     - ring_core extracted, other blocks schematic
     - met
   * - single_mode
     - distinct oscillation modes reached from the ring bench's start states
     - 1
     - 1
     - 0
     - tt_1v20_27c temp=-40
     - ring_core extracted, other blocks schematic
     - met
   * - lock_typical
     - lock reached and held on transistors, typical corner
     - ≥ 1
     - 1
     - 0
     - tt_1v20_27c
     - lock reached in the settling run (model), held on transistors; ring_core extracted, other blocks schematic
     - met
   * - lock_corners
     - lock reached and held on transistors, every corner
     - ≥ 1
     - 1
     - 0
     - tt_1v20_27c
     - lock reached in the settling run (model), held on transistors; ring_core extracted, other blocks schematic
     - met
   * - ref_spur
     - reference spur at 600 MHz
     - ≤ -32 dBc
     - -47.01 dBc
     - 15.01
     - ff_1v26_m40c
     - settling run (model), then transistors in lock; ring_core extracted, other blocks schematic
     - met
   * - ref_spur_stretch
     - reference spur at 600 MHz, stretch
     - ≤ -35 dBc
     - -47.01 dBc
     - 12.01
     - ff_1v26_m40c
     - settling run (model), then transistors in lock; ring_core extracted, other blocks schematic
     - met (stretch)
   * - static_phase_error
     - static phase error at the detector in lock, before trim
     - ≤ 400 ps
     - 12.13 ps
     - 387.9
     - ss_1v14_125c
     - settling run (model), then transistors in lock; ring_core extracted, other blocks schematic
     - met
   * - static_phase_error_mismatch
     - static phase error from detector and pump mismatch, before trim
     - ≤ 400 ps
     - 17.16 ps
     - 382.8
     - tt_1v20_27c sample 9
     - ring_core extracted, other blocks schematic
     - met
   * - power
     - supply power at 600 MHz into 200 fF
     - ≤ 14 mW
     - 6.575 mW
     - 7.425
     - tt_1v20_27c
     - transistors in lock; ring_core extracted, other blocks schematic
     - met
   * - model_agreement
     - model against transistors, response to a frequency step
     - ≤ 20 %
     - 6.13 %
     - 13.87
     - ff_1v26_m40c
     - model replay of the transistor run; ring_core extracted, other blocks schematic
     - met
   * - bandwidth
     - closed-loop bandwidth, every N
     - 1.2 to 3 MHz
     - 1.464 MHz
     - 0.264
     - ss_1v14_125c
     - model
     - met
   * - peaking
     - jitter-transfer peaking, every N
     - ≤ 2 dB
     - 1.411 dB
     - 0.589
     - ff_1v26_m40c
     - model
     - met
   * - nstep_phase_error
     - largest phase error at the detector from 3 us after an N step, 6 to 12 and 12 to 6
     - ≤ 1 ns
     - 0.0416 ns
     - 0.9584
     - tt_1v20_27c
     - model
     - met
   * - temperature_ramp
     - loss-of-lock flags through -40 to 125 C ramps at 5 C/ms
     - ≤ 0
     - 0
     - 0
     - tt_1v20_27c
     - model
     - met
   * - jitter
     - integrated random jitter, 10 kHz to 25 MHz at 600 MHz (estimate)
     - ≤ 12 ps
     - 4.278 ps
     - 7.722
     - ss_1v14_125c
     - model
     - met
   * - jitter_stretch
     - integrated random jitter, stretch (estimate)
     - ≤ 8 ps
     - 4.278 ps
     - 3.722
     - ss_1v14_125c
     - model
     - met (stretch)
   * - logic_bench
     - failed checks of the self-checking logic bench
     - ≤ 0
     - 0
     - 0
     - tt_1v20_27c
     - RTL
     - met
   * - logic_cases
     - cases run by the logic bench, a calibration that cannot succeed among them
     - ≥ 6
     - 14
     - 8
     - tt_1v20_27c
     - RTL
     - met
   * - reset_test
     - outputs unknown after reset
     - ≤ 0
     - 0
     - 0
     - tt_1v20_27c
     - RTL
     - met
   * - flow_violations
     - routing and DRC violations of the logic's stock flow
     - ≤ 0
     - 0
     - 0
     - tt_1v20_27c
     - routed layout
     - met
   * - setup_slack
     - worst setup slack at slow and fast corners, 5 % derate
     - ≥ 0 ns
     - 0.9009 ns
     - 0.9009
     - tt_1v20_27c
     - routed layout
     - met
   * - hold_slack
     - worst hold slack at slow and fast corners, 5 % derate
     - ≥ 0 ns
     - 0.0525 ns
     - 0.0525
     - tt_1v20_27c
     - routed layout
     - met
   * - power_up_reference
     - failed checks of the logic case that powers up without a reference: ref_lost set and shown in STATUS, the ring held, then calibration and lock once the reference comes
     - ≤ 0
     - 0
     - 0
     - tt_1v20_27c
     - schematic
     - met
   * - flow_flip_flops
     - sequential cells of the routed controller
     - ≤ 900
     - 880
     - 20
     - tt_1v20_27c
     - routed layout
     - met
   * - flow_die
     - die area of the routed controller
     - ≤ 300000 um2
     - 253049 um2
     - 4.695e+04
     - tt_1v20_27c
     - routed layout
     - met
   * - flow_power
     - total power of the routed controller with its extracted parasitics, locked at N = 12 with clk_ref and div at 50 MHz and pclk stopped, activity from an RTL simulation of the locked loop
     - ≤ 1 mW
     - 2.0161 mW
     - -1.016
     - tt_1v20_27c
     - routed layout
     - missed, pending
   * - start_modes
     - distinct modes from the start states, at the start-up band and at the top code
     - 1
     - 1
     - 0
     - tt_1v20_27c sample 1
     - ring_core extracted, other blocks schematic
     - met
   * - start_release_order
     - phases in the wanted order after the release of hold, at the start-up band and at the top code
     - ≥ 1
     - 1
     - 0
     - tt_1v20_27c sample 1
     - ring_core extracted, other blocks schematic
     - met
   * - start_top_frequency
     - frequency after the release of hold at the top code
     - ≥ 600 MHz
     - 903.358 MHz
     - 303.4
     - tt_1v20_27c sample 3
     - ring_core extracted, other blocks schematic
     - met
   * - start_top_frequency_typical
     - frequency after the release of hold at the top code, without mismatch
     - ≥ 600 MHz
     - 914.415 MHz
     - 314.4
     - tt_1v20_27c
     - ring_core extracted, other blocks schematic
     - met
   * - prop_linearity
     - slope of the charge per compare within 50 ps of zero PFD error, off its slope beyond 150 ps
     - ≤ 20 %
     - 15.03 %
     - 4.97
     - ff_1v26_m40c temp=125
     - ring_core extracted, other blocks schematic
     - met
   * - prop_zero_charge
     - net charge into vring per compare at zero PFD error
     - ≤ 10 fC
     - 9.71 fC
     - 0.29
     - ff_1v26_m40c temp=-40
     - ring_core extracted, other blocks schematic
     - met
   * - prop_gain
     - charge per compare per ps of PFD error beyond 150 ps at prop_sel 3, which sets the loop's proportional gain; the loop bandwidth falls and rises less than this slope, so the window keeps the bandwidth row's 1.2 to 3 MHz at the slopes measured at every corner
     - 0.44 to 0.88 mA
     - 0.5251 mA
     - 0.0851
     - tt_1v20_27c temp=-40
     - ring_core extracted, other blocks schematic
     - met
   * - prop_gain_cold
     - charge per compare per ps of PFD error beyond 150 ps at prop_sel 3, typical corner at -40 C
     - 0.44 to 0.88 mA
     - 0.5251 mA
     - 0.0851
     - tt_1v20_27c temp=-40
     - ring_core extracted, other blocks schematic
     - met
   * - range_high_pre_layout
     - highest frequency of the highest band, extracted ring core with its devices on the kit's pre-layout setting
     - ≥ 600 MHz
     - 639.046 MHz
     - 39.05
     - ss_1v14_125c temp=-40
     - ring_core extracted, other blocks schematic
     - met
   * - nstep_short_period
     - shortest output period within 3 us of an N step, below the new target period, in percent of it
     - ≤ 5 %
     - 2.747 %
     - 2.253
     - ff_1v26_m40c
     - model
     - met
   * - dvfs_latency
     - DVFS step as software sees it, from the CTRL write to the return of fostile_set_ratio, worst of two steps each way between N = 6 and 12
     - ≤ 3 us
     - 2.55 us
     - 0.45
     - tt_1v20_27c
     - driver on RTL
     - met
   * - driver_failures
     - failed cases of the driver bench's DVFS steps
     - ≤ 0
     - 0
     - 0
     - tt_1v20_27c
     - driver on RTL
     - met
   * - gate_runts
     - pulses at clk_out under 200 fF that do not reach 90 % of the swing, clk_en switched at 16 phases at 250, 300, 600 and 800 MHz
     - ≤ 0
     - 0
     - 0
     - tt_1v20_27c temp=-40
     - schematic
     - met
   * - gate_period
     - shortest period at clk_out in percent of the input period, clk_en switched at 16 phases
     - ≥ 99.5 %
     - 99.99 %
     - 0.49
     - tt_1v20_27c temp=125
     - schematic
     - met
   * - gate_pulse
     - narrowest high or low pulse at clk_out in percent of the input period, clk_en switched at 16 phases
     - ≥ 40 %
     - 46.77 %
     - 6.77
     - ss_1v14_125c temp=125
     - schematic
     - met
   * - gate_pulse_typical
     - narrowest high or low pulse at clk_out in percent of the input period, clk_en switched at 16 phases, typical corner at -40 C
     - ≥ 40 %
     - 47.86 %
     - 7.86
     - tt_1v20_27c temp=-40
     - schematic
     - met
   * - gate_latency
     - clock edges from a clk_en edge to the output following it, dropped after an on switch or passed after an off switch
     - ≤ 4
     - 3
     - 1
     - tt_1v20_27c temp=-40
     - schematic
     - met
   * - gate_low_while_off
     - off windows at whose end clk_out is not below 10 % of the supply
     - ≤ 0
     - 0
     - 0
     - tt_1v20_27c temp=-40
     - schematic
     - met

.. results end

Since that run, the row ``bandwidth_typical`` has given way to ``prop_gain`` (detector bench, ring core extracted, other blocks schematic: the proportional path's charge per compare per ps of PFD error beyond 150 ps, 0.44 to 0.88 mA at the typical corner). The clean-clone ``.ci/run`` of commit 4e80d1e met every row of ``signoff/fostile.toml`` (37 of 37), with 0.4817 mA as the lowest ``prop_gain`` over every corner, the model's bandwidth at 1.481 to 1.628 MHz and its peaking at most 1.633 dB; its table was not written here, because the core bench of ``signoff/ring_core.toml`` timed out in that run.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Source
   * - ring core, drawn
     - 53.08 × 122.70 µm, 6513 µm²
     - ``layout/ring_core.py``, ``doc/ring_core_layout.rst``
   * - controller ``fostile_logic``, placed and routed
     - 503.0 × 503.0 µm die, 253,049 µm², 152,357 µm² of cells at 70.1 % utilisation
     - flow bench run of ``doc/flow.rst``

The other analog blocks are not drawn, so the area of the whole IP is not known.

Power
-----

The IP's power is the analog loop's supply power and the controller's, which share ``vdd``. The loop bench's figure has the controller in ``d_cosim``, which draws nothing, so the two are added.

.. list-table::
   :header-rows: 1

   * - Part
     - Power at 600 MHz, typical corner
     - Source
   * - analog loop, ``clk_out`` into 200 fF
     - 6.575 mW
     - loop bench at ``tt_1v20_27c`` in the clean-clone ``.ci/run`` of commit 2766e00 (the same figure as in the run of commit 843fd71), ring core extracted, other blocks schematic
   * - controller, locked at N = 12, ``pclk`` stopped
     - 2.016 mW
     - flow bench in the same run, routed layout with its parasitics, activity from the locked RTL simulation (``doc/flow.rst``)
   * - IP
     - 8.591 mW
     - sum, against the specification's 14 mW

The controller's figure is over the project's own row of 1 mW (``signoff/pending``).

Plots
-----

.. list-table::
   :header-rows: 1

   * - Plot
     - Contents
     - Made by
   * - ``doc/tuning_curves.png``
     - frequency at fine 0 and fine 1023 of every band, extracted ring core at tt 27 °C, ss and ff at -40 and 125 °C, from the ring bench's curves of the clean-clone ``.ci/run`` of commit aa9864d
     - ``make tuning-plot`` after ``make signoff``
   * - ``doc/lock_transient.png``
     - phase error and frequency through lock and a 5000 ppm reference step, loop on transistors at the typical corner, from a run before the PFD's longer minimum pulse and the tracking-gear run plan, not made again since
     - ``make lock``
   * - ``doc/phase_noise.png``
     - phase noise by source at 600 MHz, model estimate at the typical corner from the model bench of the clean-clone run committed with it (commit 223f0ef, extracted ring core, other blocks schematic), not made again since
     - ``make phase-noise``
   * - ``doc/ring_core_layout.png``
     - the drawn ring core
     - ``make layout``
   * - ``doc/controller_layout.png``
     - the placed and routed controller, from the flow of the clean-clone run of commit f6f87a2
     - ``make flow`` and ``make flow-plot``

.. image:: tuning_curves.png
.. image:: lock_transient.png
.. image:: phase_noise.png
.. image:: ring_core_layout.png
.. image:: controller_layout.png
