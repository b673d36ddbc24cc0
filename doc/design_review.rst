Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each fault below was shown with a failing case, fixed in the plan, and is tracked here to the test or run that covers it. Where the covering part is not built yet, the row names its entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The DAC copies a beta-multiplier current that rises about 0.3 %/K, so a word stored at band search is 18 MHz fast after 10 K of warming. At an N step the proportional path holds 2.5 ns for 0.3 ms, and past 24 % of frequency error cycles slip with no frequency sign from the bang-bang detector.
     - high
     - A stored word is scaled by the ratio of the live word's DAC current to its value at band search before it is loaded. A sustained loss of lock reruns the frequency search for the current N.
     - Word scaling in ``rtl/word_table.sv`` and the search rerun in ``rtl/band_search.sv``. Model bench ``model.nstep_phase_error_ns`` at every corner, also for steps at 125 °C after band search at -40 °C and back at -40 °C after the whole ramp (``doc/attempts.rst``), and ``model.ramp_lol_flags``. Logic bench cases ``temperature_ramp`` and ``lock_loss_rerun``.
   * - DR-2
     - The recentring window of codes 128 to 895 equals a band step of 768 codes at 25 % overlap, and at 15 % overlap the step is 870 codes, so the band toggles every cycle and holds 1.1 ns at N = 12.
     - high
     - Thresholds at 512 ± (S/2 + 32) on the undithered accumulator with S measured for each N. Calibration fails if S exceeds 900 codes.
     - Recentring in ``rtl/recentring.sv``. Model bench ramps from -40 to 125 °C and back at 5 °C/ms (``model.ramp_lol_flags``), and the logic bench's ``temperature_ramp`` case with the measured S. The same ramp with the bands narrowed to 15 % overlap, outside CI (``make ramp-overlap``, ``doc/model.rst``): no loss-of-lock flag at any corner.
   * - DR-3
     - The beta multiplier's overdrive grows as 1/(µR), so at ss and 125 °C the DAC and UP sources enter triode, take 11 to 37 % of each proportional pulse and lower the bandwidth below 1.2 MHz.
     - high
     - DAC and UP sources keep 0.1 V beyond V_dsat at the slow corner and highest current, at about 0.2 V of overdrive.
     - Ring bench figures ``dac_gout_ratio`` and ``dac_headroom_v`` at every corner and temperature end. The extracted ring speed is not simulated yet (``layout``).
   * - DR-4
     - ``vbp`` taken straight from the bias branch gives the DAC the branch's fractional noise, 7.7 ps at typical and 10.2 ps at the slow corner.
     - high
     - ``vbp`` is low-pass filtered inside the DAC (rppd and cap_cmim, pole at or below 100 kHz), code switching is kept off that line, and the jitter budget has its own bias line.
     - Filter built in ``dac``. The model bench's jitter estimate (``doc/jitter.rst``) put the bias and its ``vbp`` line at 4.7 to 5.5 ps with the first filter (50 kΩ rppd, pole near 58 kHz), the largest source. The filter is now a 150 kΩ rhigh resistor with its pole near 19 kHz and a timer that bypasses it at power-up, and the line gives 2.22 to 2.70 ps (clean-clone ``.ci/run``, extracted ring core), still over its 1.5 ps budget.
   * - DR-5
     - With 6 fractional bits the integral zero at N = 6 sits at f_c/3.6 and peaking is 2.1 dB, hidden by a 20 ps stimulus that lowers the detector gain.
     - high
     - At least 9 fractional bits, K_i for each N, and a 1 ps stimulus for the peaking measurement.
     - Accumulator with 12 fractional bits and K_i for each N in ``rtl/``. Model bench ``model.peaking_db`` and ``model.bandwidth_mhz`` at every N and corner, from a 1 ps phase modulation with 3.5 ps of detector noise.
   * - DR-6
     - In a noiseless transient the bang-bang integral moves at its smallest step, so a preset 0.1 % off needs 10 µs and the run takes 28 to 57 minutes a corner.
     - high
     - Acquisition gear, a word preset from the bench's own tuning measurement at the corner, and a +0.02 % reference step removed by the tracking gear in 100 cycles.
     - Loop bench (``loop.locked``, ``loop.loop_minutes``) at every corner. The reference step is 5000 ppm, because 0.02 % gives about 17 ps of response, inside the bang-bang limit cycle. The model replays the same run and agrees with it within the specification's 20 % (row ``model_agreement``, ``doc/loop_bench.rst``).
   * - DR-7
     - The auxiliary inverters of two neighbouring stages of a three-stage FF-CC ring form a latch that holds the ring still with one stage at mid-rail, and every power-up ramps ``vring`` through that region.
     - high
     - ``hold`` pulls ph0 low and ph3 high while ``vring`` comes up. A watchdog reapplies it when reference edges arrive without divider edges.
     - Ring bench start states (``ring.modes``): the latched state, a slow ramp of ``vring`` and the release of ``hold`` with the real DAC. Start bench rows over mismatch samples. The watchdog is in ``rtl/sequencer.sv`` and the logic bench's ``watchdog`` case.
   * - DR-8
     - ``n`` launched on the rising edge of ``clk_ref`` races the divider's period boundary, so a period of 4 or 14 or a late change of ratio slips a cycle.
     - medium
     - ``n`` is launched on the falling edge of ``clk_ref`` and the word on the next rising edge.
     - Divider bench (``make divider``, ``tests/test_divider.py``), and the launch edge in ``rtl/``.

Cases from the second review
----------------------------

These cases were found by reading the plan after the first design had started. The covering part is named for each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - One scale factor assumes a fixed current ratio between 300 and 600 MHz. If κ falls from 0.80 to 0.75 between band search and an N step, the loaded current is 5.6 % low and the word 25 MHz off.
     - high
     - Every N step enters the acquisition gear, even while lock is flagged, with a step that removes the worst scaling error within 2.5 µs.
     - The gear re-entry is in ``rtl/``. The acquisition step of ``fostile_logic`` was sized at 8 codes a cycle at N = 12 in the model for a scaled word up to 8 % off after the whole temperature range (``doc/attempts.rst``); with the drift weights keeping the loaded word within 0.5 %, it is now 6 codes a cycle, 512 times the tracking step (``doc/controller.rst``). Model bench ``model.nstep_phase_error_ns`` at every corner and the logic bench's ``n_steps`` case.
   * - R2-2
     - A search rerun for one N after loss of lock stores a word at a new temperature, so the scale factor for every other N reads 1 and a word from the other temperature end is loaded 37 % off.
     - high
     - A rerun search changes only the live word. The stored words and their reference currents stay one set from the same band search.
     - Logic bench case ``lock_loss_rerun``: loss of lock, a search rerun for one N with the stored words unchanged, then an N step.
   * - R2-3
     - A band step S cannot be measured in lock when no lock frequency falls in the overlap of two bands, and a design value of 768 where the real step is 870 puts the word 8 MHz off after recentring.
     - medium
     - S is measured with the loop open, by counting frequency and finding the words in adjacent bands that give equal counts, for every band that drift can reach.
     - Band search in ``rtl/band_search.sv``. Logic bench case ``cold_start``: every band step within 24 codes of the model's.
   * - R2-4
     - A start that stays latched added no mode, so a ring that latches at one corner could still score one mode. The start that every chip uses, release of ``hold`` with the DAC on, was not among the start states.
     - high
     - A start that does not reach sustained oscillation counts as a mode of its own, and the release of ``hold`` at the start-up band with the real DAC is a start state at every corner and temperature.
     - Ring bench (``ring.modes``) and ``count_modes`` in ``benches/measure.py`` with its tests.
   * - R2-5
     - The lock run has no mismatch, so a detector whose worst sample has 250 ps between the PFD and BBPD zeros gives -28.5 dBc while every row passes.
     - high
     - ``loop.spur_dbc`` is the worse of the lock run's spur and the spur computed from the largest PFD to BBPD offset of the mismatch samples at that corner.
     - ``loop.spur_dbc`` is the worse of the run's spur and the spur from the largest offset of 16 fixed-seed mismatch samples of the detectors at the corner (``spur_mismatch_dbc``), at every corner.
   * - R2-6
     - Power-up without a reference leaves ``hold`` asserted and no ``div`` edges, so a monitor that counts ``div`` edges never trips and the driver never learns why lock does not come.
     - medium
     - The lost-reference flag resets to lost, is set again whenever ``hold`` is asserted, and clears only after several reference edges.
     - Logic bench cases ``lost_reference`` and ``power_up_without_reference``, and the planted logic fault ``ref_lost_cleared_on_reset``.

Changes to the plan
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C-1
     - The three-stage FF-CC ring with auxiliary inverters of the main inverters' strength latched in common mode from every start state tried, at 0.4 to 2 mA and every p/n ratio from 1.5 to 5 (``doc/failures.rst``).
     - high
     - Auxiliary inverters at half the main size, and a cross-coupled inverter pair in each stage at 0.65 of the main size.
     - Ring bench (``ring.modes``) at every corner and temperature end. The change had its own review, below.

Review of the ring's change
---------------------------

The change C-1 was reviewed against the requirements and the reference paper, with about 190 short runs of the ring core alone. Its findings and the runs that now cover them are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR-1
     - The ring's six nodes carried no wire load. At ss and -40 °C the ring bench gave 657.5 MHz against 600, and the ring alone at the top current fell from 664 MHz bare to 616 MHz with 50 fF on each node and to 538 MHz with 50 fF per node plus 50 fF between each pair.
     - high
     - Estimated wire loads in ``spice/ring_core.sp``, 50 fF from each ring node to ground and 20 fF between each a_k and b_k, from a floorplan estimate. The DAC's band, fine and replica cells were widened from 1.22 to 1.5 µm.
     - Ring bench ``range_high`` (worst 644.2 MHz at ss, -40 °C) and ``band_overlap`` (worst 23.5 %) at every corner and temperature end, and ``dac_headroom_v`` (at least 0.378 V). At ss, 125 °C and the top code the DAC sources are 0.142 V beyond V_dsat (an operating-point run outside CI).
   * - RR-2
     - Single mode was judged from exactly symmetric netlists and starts, where a start with each a node equal to its b node leaves common mode only through round-off, and only the release at the start-up band was judged for mode.
     - medium
     - Start bench (``benches/start.py``) with the start states at band 0 and at band 15, fine 1023, over four fixed-seed mismatch samples at the typical corner, judging the phase order after the release of ``hold`` at both codes.
     - Rows ``start_modes``, ``start_release_order`` and ``start_top_frequency`` of ``signoff/fostile.toml``. The sf and fs corners at -40 and 125 °C were run once outside CI with one mode and the wanted order at both codes.
   * - RR-3
     - The cross-coupled pair does not damp the common mode at r = 0.5. With a loss G the differential oscillation grows at 0.90 gm, the common-mode oscillation at 0.10 gm and the static latch at 0.15 gm, so the single mode rests on the wanted mode's lead in growth.
     - note
     - The analysis in ``doc/failures.rst`` now says so. The sizes stand, because the wanted mode won in every run of the review and of the ring and start benches.
     - Ring bench ``ring.modes`` at every corner and temperature end, and the start bench rows.
   * - RR-4
     - The hold comments were wrong. The b2 hold device fights 150.5 µm of PMOS, and at fs and -40 °C ph3 is not fully high during hold.
     - low
     - The comments in ``spice/ring_core.sp`` now say that the b2 hold device works against 150.5 µm of PMOS and that at fs, -40 °C and band 0 b0 stays at 0.115 V of 0.49 V during hold, so ph3 is low.
     - A release of ``hold`` at fs, -40 °C, band 0 went into the wanted mode at 154 MHz (a run outside CI), and the start bench's release runs.
   * - RR-5
     - The proportional path's DN sink and dump regulator had not been checked at the lowest ``vring`` (ff, 125 °C, band 0, about 0.36 V).
     - medium
     - At 0.36 V, ff and 125 °C with prop_sel = 3 the DN current was 155.6 µA against 170.8 µA of UP, so the sink does not collapse. At prop_sel = 7 the dump's fixed sink could not take the difference of UP and DN and the dump sat 48 mV above ``vring``. The sink now takes 0.9 of the reference current instead of 0.6, which leaves 2.1 mV at 0.36 V and -7.2 mV at the top code at ss, -40 °C.
     - Operating-point runs of ``prop`` at ff, 125 °C, band 0 and at ss, -40 °C, top code, outside CI. The loop bench at every corner.

Review of the built design
--------------------------

Once every part of the specification was built, the design was read again as a whole (netlists, layout script, benches, controller, model, jitter estimate, datasheet and pending list), and decks of the extracted ring core and of the PFD and proportional path were run at the corners. The findings are below. Where the part that covers a finding is not built yet, its ``signoff/pending`` row is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - Extracted devices take the kit's post-layout setting, which leaves the gate-to-contact coupling to an extraction that does not carry all of it. At ss, 1.14 V, -40 °C and the top code the extracted core runs at 706.2 MHz so, and at 576.1 MHz with the pre-layout setting, so ``range_high`` is met only at the upper end.
     - high
     - The ring bench also runs the top code on the extracted core with the pre-layout setting, a row of the project's own holds that figure to 600 MHz, and the DAC's top current or the ring is resized for 5 % margin there.
     - Ring bench figure ``fmax_pre_layout_mhz`` (the top code on the extracted core with every device on the pre-layout setting) and row ``range_high_pre_layout`` (at least 600 MHz at every corner and temperature). The DAC's cells are now 1.8 µm wide and its base is 192 of them, which gave 639.1 MHz at ss, -40 °C, the lowest of the nine points (``doc/ring_core_layout.rst``).
   * - RV-2
     - The loop bench closes ``fostile_ctrl`` with an acquisition step of 1 code a cycle while the product acquires at 8, and lock, spur and static phase error are read while the integral still slews (37.3 ps at ff against a detector offset of 0.7 to 2.5 ps).
     - high
     - One definition of the integral path's parameters for both tops, and lock, spur, static phase error and power judged in the tracking gear, with the bench failing when the gear has not changed before the step.
     - ``rtl/integral_pkg.sv`` for both tops, ``tests/test_integral_params.py`` (both tops elaborated in Icarus against each other and against ``model/integral.py``). Loop bench at every corner, in the specification's two runs (``doc/loop_bench.rst``): the settling run on the loop model with the product's integral path bit for bit prints ``settling_gear_change_cycle`` and stops the bench when the path has not left its acquisition gear within 150 cycles or has not locked; the transistor run starts in lock from its word and fraction in the tracking gear, prints ``acquire_at_step`` (the bench fails at 1), and counts ``locked`` only when every cycle of the lock window is in the tracking gear.
   * - RV-3
     - After band search at -40 °C an N step at 125 °C loads a word 7 to 8 % off, which the proportional path holds only at ``prop_sel`` 3. The word scaling takes the DAC's base as 2168 LSB where the netlist gives 1793 to 1817, and ``prop_sel`` outside about 2 to 4 fails the bandwidth row.
     - high
     - A loaded word within 1 % at any temperature, acquisition from the PFD's sign while its pulses are long, the DAC law taken from the netlist, the shortest output period after an N step held to 5 % by a row of the project's own, and ``prop_sel`` restricted to the settings whose rows hold.
     - ``rtl/dac_pkg.sv`` with ``tests/test_dac_law.py`` (the law computed from ``spice/dac.sp``). Drift weights for each N fitted by ``model/drift_weights.py`` into ``rtl/drift_pkg.sv`` and held to that fit by ``tests/test_drift_weights.py`` (loaded word within 0.42 % at every corner). Logic bench cases ``steps_after_warming`` and ``steps_after_cooling``. Model bench row ``nstep_short_period`` (at most 5 % at every corner). CTRL refuses ``prop_sel`` below 3 (logic bench case ``register_block``), and ``doc/model.rst`` gives the bandwidth and peaking at every setting. Acquisition from the PFD's sign: ``rtl/phase_decision.sv`` in both tops, with ``tests/test_phase_decision.py`` (the RTL against ``model/integral.py`` edge by edge, and model steps of 8 and 10 % at ``prop_sel`` 1 and 2 that the bang-bang decision alone loses and the PFD's sign brings to lock).
   * - RV-4
     - A search rerun starts at band 8, fine 512 whatever N is, so at N = 6 the tile runs at 584 and 426 MHz for about 0.5 ms, and ``clk_out`` is never gated.
     - high
     - A rerun starts from the live word, and a glitch-free gate holds ``clk_out`` while the frequency is not known to be within its target.
     - A rerun walks from the live word (logic bench case ``rerun_walk``). ``spice/clkgate.sp`` between the output buffer and ``clk_out``, driven by the controller's ``clk_en``, with gate bench rows ``gate_runts``, ``gate_period``, ``gate_pulse``, ``gate_latency`` and ``gate_low_while_off`` at every corner and temperature end (``doc/gate.rst``) and the planted fault ``clkgate_latch_open``. The driver cases check that ``clk_en`` stays low through search, a lost reference and a failed calibration.
   * - RV-5
     - ``lock`` is cleared at every ratio change and returns after two 256-cycle windows, so the driver's DVFS call takes about 11 µs although the loop is within 1 ns in 3 µs.
     - medium
     - A frequency-good status after a short slip-free window, ``lock`` kept through a clean step, and the driver waiting on that status, with its latency held to 3 µs by a row of the project's own.
     - ``good`` in STATUS and the driver's DVFS call waiting on it (``doc/controller.rst``, ``doc/driver.rst``). Driver bench row ``dvfs_latency`` (at most 3 µs) on the steps 6 to 12 and 12 to 6 each way.
   * - RV-6
     - The power row is the loop bench's supply power with the controller in ``d_cosim``, which draws nothing, although the controller shares ``vdd``.
     - medium
     - The routed controller's power from OpenROAD with activity from a simulation in lock, added to the IP's power in the datasheet, and held to 1 mW by a row of the project's own.
     - Flow bench figure ``power_mw`` (``flow/power.tcl``: ``report_power`` on the routed controller with its SPEF, activity from ``tb/locked_activity.py``, fostile_logic locked at N = 12 around the logic bench's loop model, ``pclk`` stopped) and the project's row ``flow_power`` (at most 1 mW), still missed (``signoff/pending``, ``doc/attempts.rst``). The datasheet gives the IP's power as the loop bench's and the flow bench's figures added.
   * - RV-7
     - The routed controller has 12,836 cells, 1,348 flip-flops (432 of them a ``pclk`` mirror of the stored words) and a 0.53 mm² die, about 80 times the ring core.
     - medium
     - One table entry read on request instead of a mirror, shared counters, one file per function, and at most 900 flip-flops and 0.3 mm² held by rows of the project's own on the flow bench.
     - One file a function in ``rtl/`` (``doc/controller.rst``, Structure), entries fetched on request by ``rtl/entry_fetch.sv``, one shared cycle count. Flow bench figures ``cells``, ``flip_flops`` and ``die_um2`` with the project's rows ``flow_flip_flops`` (at most 900) and ``flow_die`` (at most 0.3 mm²). Every logic and driver case and the reset test pass on the lean controller (``python3 tb/logic_bench.py``, ``python3 tb/driver_bench.py``).
   * - RV-8
     - The PFD's lock pulses of about 117 ps barely open the proportional path's steering switches, so the transfer is steep near zero error and leaves 20 to 48 fC of net DN charge a compare. The model also takes the step from rest in another gear than the transistor loop.
     - high
     - A PFD and proportional path whose transfer is linear through zero with no net charge at zero error, the model given the measured per-compare transfer and the ramped Hz per code, and both loops stepped from the same state.
     - Detector bench rows ``prop_linearity`` (at most 20 %) and ``prop_zero_charge`` (at most 10 fC) at every corner and temperature end, from 15 compares of the PFD and ``prop`` driven by real edges into the running extracted ring (``doc/prop.rst``). Model side: the loop bench's ramp and transfer runs and its replay of the closed run, row ``model_agreement`` (``doc/loop_bench.rst``).
   * - RV-9
     - The divider bench prints ``ratio_errors`` and ``step_errors``, but no row reads them, so signoff does not run it and the glitch-free ratio change is never judged in CI.
     - medium
     - Rows of the project's own on both figures, so that the bench runs at every corner.
     - Not built: ``divider_rows``.

Review of the trusted loop
--------------------------

Once every row of the specification was met in a clean-clone run, the design was read again: the PFD, proportional path, DAC and clock gate netlists, the loop bench and its replay, the model's plant and integral path, the controller's sequencer and integral path, the datasheet and the pending list. The model's jitter transfer was also run on the loop bench's parameter files of that run at each corner, with the measured transfer as it was, with its zero-error shift taken out, and without it. The findings are below. Where the part that covers a finding is not built yet, its ``signoff/pending`` row is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-10
     - The transfer table's ring-time shift at zero PFD error (+4.24 ps at tt, +1.32 ps at ss, +7.67 ps at ff) is the net charge of the minimum UP and DN pulses, delivered after both edges have arrived, but the plant applied the whole table through the UP pulse's width solver, so every divider edge less than shift(0) late was pulled onto the reference. At ff that capture region of 7.7 ps, twice the 3.5 ps detector noise, flattened the jitter transfer to -0.8 to -4.9 dB at every tone and gave 2.739 MHz. With the shift taken out the loop bench's parameter files gave 1.626, 1.533 and 1.801 MHz and about 1 dB of peaking.
     - high
     - The zero-error part of the measured shift moves the cycle after the compare, and only the error-dependent part goes through the width solver; a table with a known offset gives a small-signal gain equal to its slope.
     - ``Transfer.zero`` and ``Plant.pending`` in ``model/plant.py``. ``tests/test_model_transfer.py``: the UP and DN recursions with offsets of -6, 0 and +8 ps, the small-signal gain equal to the table's slope at offsets of ±7.7 ps, and the width solver leaving the offset to the next cycle. Model bench rows ``bandwidth``, ``peaking`` and ``bandwidth_typical`` at every corner and N, now on the transfer that the model bench measures itself: 1.48 to 1.63 MHz and at most 1.63 dB over the corners with the integral's tracking step of 4 N (``doc/model.rst``, ``signoff sim`` runs of the model bench at each corner; the clean-clone figures are in README). With the measured transfer the former step of 5.33 N peaked 2.25 dB at ff, so the step was lowered (``doc/controller.rst``).
   * - RV-11
     - ``model_agreement`` compared the transistor run with the model on the loop bench's parameters (measured transfer, ramped Hz per code, drift after ``hold`` release), while the model bench, which signs bandwidth, peaking, the N step, the temperature ramp and the jitter, took the static UP and DN gain, the static Hz per code and no drift. The 5000 ppm step gives 400 to 550 ps of error, where only the transfer's far slope acts, so the near-lock slope that sets bandwidth and peaking was never compared.
     - high
     - One characterisation for both benches at the N = 6 and N = 12 codes of the corner, with the drift, the agreement judged on that same parameter set, and a small reference phase step, whose response stays within about 100 ps, compared by a row of the project's own.
     - The model bench's ``measure_all`` runs the loop bench's ramp and transfer decks itself at the code nearest 600 MHz (``doc/characterisation.rst``), and its rows rest on them. Not built: the N = 6 code, the drift and the agreement on the model bench's own set (``model_same_parameters``), and the small step (``small_step_comparison``).
   * - RV-12
     - CTRL refuses only ``prop_sel`` below 3, on a sweep made with the DAC of 1.5 µm cells and the static gain. That sweep gave 2.721 and 2.713 MHz at setting 7 at ff (N = 6, 12); the 1.8 µm DAC raised setting 3 by about 6 % and the measured near-lock slope adds about 5 %, which puts setting 7 at ff at or over the 3 MHz bound.
     - medium
     - The sweep run again on the present DAC with the measured transfer at every corner and N = 6 and 12, and only the settings whose bandwidth, peaking and N-step rows hold with margin accepted, or every accepted setting held by rows.
     - Run in part: ``benches/prop_sweep.py --every-ratio`` on the parameter files of the clean-clone run of commit 4e80d1e gave 2.290 to 2.600 MHz at setting 7 over every N and corner, and every setting from 3 to 7 met the bandwidth, peaking and N-step rows (``doc/datasheet.rst``, model). The temperature ramps at settings 4 to 7 and rows in CI are not built: ``prop_sel_sweep``.
   * - RV-13
     - The DAC's ``vbp`` filter is bypassed until its timer runs out after power-up, while band search starts after 512 reference cycles (10.2 µs). At ff, 1.26 V, 125 °C the DAC current stays 1.5 % above its final value until the bypass ends, so words stored in that time are about 1 % off in current after it, on top of the drift scaling's 0.42 %.
     - medium
     - Band search waits for the end of the bypass (a synchronised ready output of the DAC's timer, or a count that covers the slowest timer), and a logic bench case with the measured current step at the bypass's end holds the stored words within 0.2 %.
     - Not built: ``bias_ready_before_search``.
   * - RV-14
     - Every band and fine cell's gate hangs on ``vbpf`` (150 kΩ, about 55 pF). The loop ran 0.5 % fast when every code bit stepped at once (``doc/failures.rst``), and a fixed code rises 0.11 % over 4.2 µs after ``hold`` release with ``vring`` still (``doc/loop_bench.rst``). An N step between 6 and 12 switches several band cells at once, and a kick of a few tenths of a percent would be held by the proportional path as a standing error of a few hundred picoseconds, which no model row sees.
     - medium
     - The code-step settling measured on transistors between the N = 6 and N = 12 words at tt and ff, 125 °C; if over 0.05 % at 1 µs, the kick kept off ``vbpf`` in the circuit; what remains added to the model.
     - Not built: ``code_step_bias_kick``.
   * - RV-15
     - The loop bench's transistor run starts from the model's settled word in the tracking gear, 86 to 218 ps from lock, for about 57 cycles, so ``acquire_at_step`` and the tracking-gear lock window hold by construction, and the lock rows show the proportional path holding a preset word; the product's acquisition gear and gear change were last closed around transistors in the single closed runs of an earlier commit.
     - medium
     - README and the datasheet say that lock is reached in the model's settling run and held on transistors, and a single closed run on transistors from a 3 ns error through the gear change runs at each corner outside CI, compared with the settling run.
     - Not built: ``acquisition_on_transistors``.
   * - RV-16
     - One slow stage more in the PFD's reset gives 208 to 382 ps of UP-DN overlap at 50 % of the swing, which ``prop_linearity`` and ``prop_zero_charge`` rest on, while the PFD's locked row holds the pulse to 300 ps at 90 % of the swing. The PFD's comment says a longer chain kept the detector bench's DC point from converging, a bench limit that set a size. Both proportional rows are read at the 600 MHz code only, while the UP to DN current ratio follows ``vring``, which is lower still at the N = 6 codes.
     - medium
     - Steering switches that open fully within a pulse the PFD's row allows, the reset then shortened; both proportional rows also at the N = 6 code; a bench that cannot find its DC point mended in the bench, not by sizing.
     - Not built: ``prop_rows_at_n6`` and ``pfd_pulse_schematic``; the drawn PFD's row is ``pfd:spec:lock_pulse_extracted``.
   * - RV-17
     - OpenROAD's ``report_power`` on the routed controller (its SPEF, the kit's typical Liberty, ``clk_ref`` and ``div`` at 50 MHz, 5 % input activity) gives 6.6 mW with ``pclk`` stopped and 11.4 mW with ``pclk`` at 100 MHz, of which flip-flop clock pins take 2.7 to 5.3 mW and the clock tree 3.9 to 6.0 mW. The loop bench's 6.57 mW at tt has the controller in ``d_cosim``, which draws nothing, so the IP's total is about 13 to 18 mW against the specification's 14 mW. The earlier estimate of about 1 mW (RV-6) was seven to eleven times low.
     - high
     - Clock gating with the kit's integrated clock gate so that only the integral path, its synchroniser, the ΔΣ and the monitors clock on every reference edge; at most 900 flip-flops; the controller's power reported by the flow bench with activity from a simulation in lock, held to 1 mW by a row of the project's own and added wherever the IP's power is given.
     - Clock gates (``rtl/gated_clock.sv``, mapped by the flow to ``sg13g2_lgcp_1``) stop the band search, the word table and the entry capture in lock, and the flip-flops fell from 1,435 to under 900 (RV-7). ``flow_power`` is still missed (``signoff/pending``, ``doc/attempts.rst``).
