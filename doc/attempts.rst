Attempts at unmet rows
======================

Each entry gives a row that the design did not meet at first or does not meet yet, what was tried and the figure it gave. The attempts at ``model_agreement`` are in ``doc/loop_bench.rst``. A row may stay unmet only after three recorded attempts.

nstep_phase_error
-----------------

Met since attempt 4. With the first acquisition gear the row held at the temperature of the band search and failed at the other end of the temperature range. Band search at -40 °C, a ramp to 125 °C at 5 °C/ms, and then an N step leave the loop 5.5 to 8.6 ns from the reference at 3 µs, at every corner. After the whole ramp, back at -40 °C, the steps hold within 0.02 ns. The cause is the scaling of a stored word by one current ratio. At fixed current the measured ring runs faster when hot at the bottom of its range and slower when hot at the top, so the current that gives a frequency moves by a different ratio at each N. The model's figures below are from ``benches/model.py`` with the parameters that ``model.characterise.measure_all`` measured at each corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was run
     - Figure
   * - 1
     - The logic as built, a stored word scaled by the ratio of the live word's current to its value at band search (``ramp`` job at each corner)
     - 6.03, 7.56 and 5.99 ns at typical; 5.54, 6.91 and 5.54 ns at slow; 6.76, 8.59 and 6.76 ns at fast; 0.004 to 0.018 ns for every step at the search temperature
   * - 2
     - The frequency of the loaded word computed in the model from the measured curves, to separate the logic from the loop: search at -40 °C, step at 125 °C
     - ratio scaling 8.0 % fast at 12 to 6 and 7.0 % slow at 6 to 12 (typical), which the proportional path holds as about 7 ns
   * - 3
     - Other scaling rules in the same computation, at both search temperatures and both step directions: an equal shift in current, and the log of the ratio scaled by a factor for each N fitted between 27 and 125 °C
     - equal shift 1.7 to 7.2 % off; per-N factor 0.28 to 0.83 % off at typical and slow

   * - 4
     - The acquisition step of ``fostile_logic`` raised from one code a cycle to 8 codes a cycle at N = 12 (``GEAR_SHIFT`` = 9), so that the worst scaled-word error found in attempts 1 and 2 is removed within about 1.5 µs (``signoff sim signoff/fostile.toml model`` at each corner)
     - met: largest phase error from 3 µs after every step 0.354 ns at typical, 0.282 ns at slow and 0.408 ns at fast

The per-N factor of attempt 3 would bring the loaded word within about 1 %. That was an estimate and was not built then, because attempt 4 meets the row with the simpler scaling. The word scaling now uses drift weights for each N (``word_scaling`` below), and the same steps leave at most 0.53 ns in the first 3 µs, or 0.56 ns with the weights fitted again on the resized DAC.

word_scaling
------------

Met in the model since attempt 4 (loaded word within 1 % of the new target). The figure is the frequency of the word that an N step loads, against the new N times 50 MHz, computed in the model from the ring and DAC curves that ``measure_all`` wrote at each corner. The band search and its steps S are taken as the logic finds them at the search temperature, the live word is the word of the present N at the step temperature, and the scaling follows the logic's arithmetic. The parameter files come from ``signoff sim signoff/fostile.toml model --corner NAME`` at each sign-off corner on the circuits of commit 7cadefe (ring core extracted, other blocks schematic), stopped once the file was written. The script of attempts 1 to 4 is not part of the project. Attempt 5 and the row that checks attempt 4 on the resized DAC come from ``model/drift_weights.py``. The columns give the search temperature, the step temperature and the step, and the last column the worst of every pair of N, searched at -40, 27 or 125 °C and stepped at -40, 0, 27, 60, 90 or 125 °C.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Rule
     - Corner
     - -40 to 125 °C, 12 to 6
     - -40 to 125 °C, 6 to 12
     - 125 to -40 °C, 12 to 6
     - 125 to -40 °C, 6 to 12
     - Worst
   * - 1
     - ratio of DAC currents, base 2168 LSB (the logic before)
     - typical, slow, fast
     - 7.40, 6.82, 8.33 %
     - -6.07, -5.78, -6.83 %
     - -7.67, -7.05, -8.64 %
     - 7.17, 6.76, 8.18 %
     - 7.67, 7.05, 8.64 %
   * - 2
     - ratio of currents each offset by 13,000 LSB, which fits a drift linear in current
     - typical, slow, fast
     - 0.08, -0.27, 0.86 %
     - -0.03, 0.14, -0.35 %
     - -0.05, 0.28, -0.79 %
     - 0.03, -0.14, 0.38 %
     - 1.58, 1.34, 1.48 %
   * - 3
     - fixed weight for each N, the mean of the three corners' drift from -40 to 125 °C over that of N = 12
     - typical, slow, fast
     - -0.18, -1.26, 1.26 %
     - 0.09, 0.57, -0.53 %
     - 0.19, 1.14, -1.14 %
     - -0.08, -0.56, 0.55 %
     - 0.37, 1.26, 1.27 %
   * - 4
     - weight for each N linear in the stored current of N = 12, with the logic's integer arithmetic and the netlist's DAC law (base 1796 to 1812 LSB)
     - typical, slow, fast
     - 0.06, 0.42, 0.42 %
     - 0.00, -0.19, -0.15 %
     - 0.48, 0.36, 0.03 %
     - -0.23, -0.19, -0.01 %
     - 0.48, 0.42, 0.42 %
   * - 4, base 2168 LSB
     - attempt 4 with the base of 2168 LSB that ``fostile_logic`` still holds
     - typical, slow, fast
     - 0.27, 0.66, 0.63 %
     - -0.10, -0.32, -0.23 %
     - 0.29, 0.16, -0.15 %
     - -0.14, -0.08, 0.08 %
     - 0.53, 0.66, 0.63 %
   * - 4, resized DAC
     - the table of attempt 4 (centre 9000 LSB) on the curves of the resized DAC (cells of 1.8 µm, base of 1536 LSB in ``rtl/dac_pkg.sv``)
     - typical, slow, fast
     - -0.88, -0.84, -0.45 %
     - 0.39, 0.39, 0.18 %
     - 1.30, 1.34, 0.76 %
     - -0.59, -0.67, -0.34 %
     - 1.30, 1.34, 0.76 %
   * - 5
     - attempt 4 fitted again on the resized DAC by ``model/drift_weights.py`` (centre 7500 LSB, ``rtl/drift_pkg.sv``)
     - typical, slow, fast
     - 0.12, 0.34, 0.40 %
     - -0.04, -0.15, -0.17 %
     - 0.42, 0.37, -0.04 %
     - -0.20, -0.20, 0.00 %
     - 0.42, 0.37, 0.40 %

Attempt 2 fails between the ends, at steps such as 9 to 6, because the drift of the word is not linear in its current. Attempt 3 meets the row at each corner with that corner's own weights (within 0.23 %), but the weight of N = 6 is 0.710 at slow, 0.753 at typical and 0.821 at fast, and one table misses the outer corners by 1.3 %. The weights fall as the ring gets slower, and the stored current of N = 12 shows the ring's speed (7,250, 9,090 and 11,280 LSB at -40 °C from fast to slow). Attempt 4 takes each weight as a straight line in that current. The search temperature moves the current by about 10 %, which leaves up to 0.025 in a weight, and that sets the 0.4 to 0.5 % left. Attempt 4 is built.

The logic of attempt 4 was then run in the model's ramp jobs on the same parameter files, one corner at a time (``python3 -m benches.model --params FILE --only ramp --workers 1``, RTL of commit 88a8e19, ``prop_sel`` 3, 5.8 to 6.8 minutes a corner). Each job searches its bands at one temperature end, ramps to the other at 5 °C/ms and steps N both ways there. The table gives the largest phase error in the first 3 µs after each step, which the loaded word's error sets, and from 3 µs on. With the ratio of DAC currents the first figure was 5.5 to 8.6 ns (attempt 1 of ``nstep_phase_error``). No loss of lock was flagged.

.. list-table::
   :header-rows: 1

   * - Step
     - Typical
     - Slow
     - Fast
   * - 12 to 6 at 125 °C, search at -40 °C
     - 0.433, 0.048 ns
     - 0.357, 0.031 ns
     - 0.531, 0.063 ns
   * - 6 to 12 at 125 °C, search at -40 °C
     - 0.311, 0.020 ns
     - 0.281, 0.004 ns
     - 0.342, 0.017 ns
   * - 6 to 12 at -40 °C, search at 125 °C
     - 0.225, 0.006 ns
     - 0.238, 0.036 ns
     - 0.309, 0.006 ns
   * - 12 to 6 at -40 °C, search at 125 °C
     - 0.336, 0.007 ns
     - 0.266, 0.005 ns
     - 0.348, 0.005 ns

The DAC was then resized (unit cells of 1.8 µm, a base of 192 cells), so the fine LSB is about 1.2 times larger, and the base in the logic's count went from 2168 to 1536 LSB. The stored I12 at -40 °C is now 6,181, 7,711 and 9,532 LSB from fast to slow. The table of attempt 4 then misses by up to 1.34 %. Attempt 5 fits it again on parameter files of the resized DAC, measured at commit 2ba9737 and committed in ``tests/cases/drift_params/`` (``python3 -m model.drift_weights tests/cases/drift_params/params_*.json``). The slope of N = 6 (-1988) lies close to the 12-bit limit, so ``drift_weight`` now takes a 13-bit slope. Attempt 5 is built.

With the table of attempt 5 the model bench was run at each corner (``signoff sim signoff/fostile.toml model --corner NAME``, RTL of commit c6d556a, ``prop_sel`` 3, schematic blocks and the extracted ring core). The steps after the whole temperature range now stay within 0.56 ns in the first 3 µs and 0.062 ns from 3 µs on. The shortest output period within 3 µs of a step lies at most 3.54 % below the new target period (``nstep_short_period``, 5 % allowed), against 13.8 to 15.5 % with the ratio of DAC currents on the model of commit 28c2735. No loss of lock was flagged. The table gives the phase error in the first 3 µs, the phase error from 3 µs on and the shortest period.

.. list-table::
   :header-rows: 1

   * - Step
     - Typical
     - Slow
     - Fast
   * - 12 to 6 at 125 °C, search at -40 °C
     - 0.427, 0.018 ns, 1.63 %
     - 0.413, 0.006 ns, 1.62 %
     - 0.559, 0.014 ns, 2.37 %
   * - 6 to 12 at 125 °C, search at -40 °C
     - 0.355, 0.006 ns, 3.05 %
     - 0.288, 0.005 ns, 2.58 %
     - 0.388, 0.019 ns, 3.12 %
   * - 6 to 12 at -40 °C, search at 125 °C
     - 0.304, 0.009 ns, 2.94 %
     - 0.261, 0.023 ns, 2.25 %
     - 0.347, 0.022 ns, 3.01 %
   * - 12 to 6 at -40 °C, search at 125 °C
     - 0.348, 0.019 ns, 1.85 %
     - 0.326, 0.005 ns, 1.33 %
     - 0.490, 0.062 ns, 2.37 %
   * - worst step at the search temperature (corner job, and 12 to 6 at the start of the cooling ramp)
     - 0.455, 0.009 ns, 2.99 %
     - 0.437, 0.032 ns, 2.60 %
     - 0.602, 0.038 ns, 3.54 %

The same runs gave bandwidths of 1.520 to 1.666 MHz (typical), 1.487 to 1.582 MHz (slow) and 1.717 to 1.960 MHz (fast) over N = 6 to 12, peaking of at most 1.56, 1.50 and 1.59 dB, random jitter of 3.76, 4.14 and 3.65 ps, and no ``lol`` rise in either ramp.

flow_power
----------

Not met. The row holds the routed controller to 1 mW in lock at N = 12, with ``pclk`` stopped (``doc/flow.rst``, Power). Before the lean controller, ``report_power`` on the routed design of 1,435 flip-flops gave 6.6 mW at a default 5 % input activity (design review RV-17), with no clock gate and no row.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was run
     - Figure
   * - 1
     - The lean controller with clock gates on band search, the word table and the entry capture, 882 flip-flops, routed at 60 % utilisation (``FLOW_CORES=3 signoff sim signoff/fostile.toml flow`` on a working tree of commit cd7d6d5 with the lean RTL)
     - 1.927 mW: flip-flops 0.910, clock tree 0.770, other logic 0.247
   * - 2
     - The same with the word scaling's shared weight, serial product and short division, 880 flip-flops and 12,195 cells, routed at 68 % utilisation (the earlier run of ``doc/flow.rst``, RTL of commit d9d0e72)
     - 2.033 mW: flip-flops 0.908, clock tree 0.875, other logic 0.250
   * - 3
     - The word table's drift weights built serially and one read of the band steps for scaling, search and recentring, recentring's band registers clock-gated, band search's window copies held at zero outside a measurement, 880 flip-flops and 10,903 cells, routed at 68 % utilisation with the global router's layer adjustments of ``flow/global_route.tcl`` (the run of ``doc/flow.rst``)
     - 2.016 mW: flip-flops 0.854, clock tree 0.910, other logic 0.253

The three attempts leave about 260 to 280 flip-flops clocked on every edge in lock, which alone take 0.85 to 0.91 mW at about 3.2 µW each, and a ``clk_ref`` tree that reaches all of them. The next attempt is to gate the counters that change only at window ends or on events (the lock detector's window counts, the sequencer's watchdog count and the reversal and run counts) and to clock the ``div`` count's accumulator only at window ends.

ci_minutes
----------

Not met. The clean-clone ``.ci/run`` with an empty HOME must take at most 60 minutes and 400 CPU-minutes of user and system time on this 8-core machine, with every row, sample and fault as before. The clean-clone run of commit c86862b took 81 minutes and about 600 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was cut
     - Figure
   * - 1
     - The planted faults aimed at one short run each, the controller's word table and band-step reads made smaller and the global router's layer adjustments, the loop model's arithmetic on Python floats, the detector's decision runs and its tuning runs stopped after their last read, and the mismatch samples' PFD sweep aimed at the zero (``doc/failures.rst``, CI work). Clean-clone ``.ci/run`` of commit 2766e00
     - 56.7 minutes and 410.8 CPU-minutes, with the model bench at ss stopped early by a fault since mended; about 430 CPU-minutes with that run's 21.2

The clean-clone run of commit 1dd15cb, on the design of attempt 1 with that fault mended, passed in 72.0 minutes and 518.3 CPU-minutes, with every bench 10 to 30 % above its CPU-minutes in the 2766e00 run for no known cause (``doc/signoff.rst``, Minutes).

The loop bench (105 CPU-minutes, 63 of them in the three closed transistor runs and the mismatch samples beside them), the detector bench (61) and the ring bench (50) are now the largest parts, and their runs are each read by a printed figure. Not yet tried: the drift run's 118 ns past its last read, and fewer detector runs by reading more decisions in one transient.
