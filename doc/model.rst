Loop model
==========

The loop model (``model/``) advances the Fostile loop one reference cycle at a time. The analog blocks are Python, fitted to their transistor benches at the corner, and the logic is the RTL itself, run in Icarus under cocotb. The model gives the rows that the transistor loop cannot reach in a transient: bandwidth and peaking at every N, the phase error and the shortest output period after an N step, and loss of lock through a temperature ramp.

Plant
-----

The ring is a two-terminal load. At each temperature its I-V curve V_ring(I) and tuning curve f(I) come from the ring bench, the voltage interpolated linearly in current and the frequency as a power law between points, so that the local exponent is κ = (I/f) · K_I with K_I = df/dI. Between the curves at -40, 27 and 125 °C the voltage and log f are interpolated linearly in temperature.

The DAC gives I = i_base + band · i_band + fine · i_lsb - gout · (V - v_at), with each coefficient interpolated in temperature. Its operating point is the solution of I = I_dac(V_ring(I)) + I_extra, found by fixed-point iteration, which converges at the rate gout / g_ring. The proportional path adds I_extra = ± Ip with Ip = α · I_dac at the word's own operating point, α taken from the prop bench for each prop_sel. The DAC's output conductance therefore takes its share of every proportional pulse, as it does on transistors.

Each step of the plant covers the stretch from one falling reference edge to the next, which holds one rising edge. Within it the ring runs at the frequency of the band and fine word that the logic drove before that rising edge, and of the new word after it, each shifted while an UP or DN pulse is on. The divider counts N ring cycles, with N taken at each divider edge from the logic's ``n`` output, which the RTL launches on the falling edge. The PFD is a tristate state machine on the reference edge and the divider edge, so cycle slips and frequency acquisition follow from it without special cases. With matched UP and DN currents the pulse overlap cancels in ``vring``, so it is carried in the parameters but moves no phase.

The ring's own edges lie where the count left to the next divider edge passes a whole number, so the plant also gives the length of every ring cycle. A cycle that an UP or DN pulse covers in part is shortened or lengthened by that part, as the rates of its pieces give. With ``transfer`` the phase step at the reference edge shortens or lengthens the cycle that holds it.

The bang-bang detector samples the reference at the divider edge shifted by the measured offset (BBPD zero minus PFD zero). Within the measured metastable half-width of a reference edge it returns a seeded random decision. Its decision reaches ``early`` at the end of the stretch, so the first synchroniser flop takes it at the next rising edge, as it does in lock on transistors.

The reference can carry sinusoidal phase modulation, a frequency offset, and loss and return. A seeded white phase noise is added to the reference edge that the two detectors see. Its rms is the plan's random-jitter budget, 3.5 ps (``DETECTOR_NOISE_RMS``). It is a stimulus that sets the bang-bang detector's gain, sqrt(2/π)/σ, and not the noise of any device, and the 1 ps modulation that measures the bandwidth stays below it. The random-jitter estimate of ``doc/jitter.rst`` counts no part of it.

The temperature of the die follows a profile of holds and ramps. The ring and DAC curves are rebuilt whenever the temperature has moved by 2 mK, which at 5 °C/ms is every 20 reference cycles.

Parameters
----------

One JSON file a corner holds the block parameters in SI units. ``model.params.load`` and ``save`` check every field and raise ``ParamsError`` on a missing or garbled one.

.. list-table::
   :header-rows: 1

   * - Field
     - Contents
   * - corner, process, vdd, temp
     - the corner's name, process, supply (V) and temperature (°C)
   * - ring.curves
     - for each temperature (at least -40, 27 and 125 °C): current ``i`` (A, ascending), ``v`` of ``vring`` (V) and ``f`` (Hz), the ring with its readout and ``outbuf`` load
   * - dac.curves
     - for each temperature: ``i_base``, ``i_band``, ``i_lsb`` (A), ``gout`` (S) and ``v_at`` (V)
   * - prop.alpha
     - Ip / I_dac for prop_sel 0 to 7
   * - detector
     - ``offset`` (BBPD zero minus PFD zero), ``overlap`` (UP and DN on together at each compare) and ``metastable`` (half-width of the undecided window), all in seconds
   * - fine_ramp (optional)
     - ``hz_per_code`` of a fine word stepped up one code a reference period, measured over the codes ``code_from`` to ``code_to`` at ``band``
   * - transfer (optional)
     - ``error`` (PFD error, divider minus reference, rising) and ``shift`` (divider-edge shift that one compare gives, positive when the ring gains), both in seconds, and ``prop_sel``, the setting they were measured at; at another setting the shift is scaled by the ratio of the two α
   * - ring_settle_factor (optional)
     - the factor, 0.9 to 1.1, by which the ring curves' frequencies were scaled for the ring's settling at a fixed code; a record, the curves hold it already

The model bench's characterisation (``measure_all``) measures ``fine_ramp`` and ``transfer`` itself, with the loop bench's own ramp and transfer decks on the corner's netlists, at the band and fine code that its ring and DAC curves put nearest 600 MHz at the corner's own temperature; ``ring_settle_factor`` comes from the loop bench alone. With ``fine_ramp`` the DAC's fine LSB is scaled by the measured Hz per code over the model's static Hz per code across the measured span, taken at the parameters' own temperature, with the current at the middle of the span kept; the same ratio is applied at every other temperature. With ``transfer`` the proportional path no longer changes the ring's rate while a pulse is on. A DN compare of error e instead takes shift(e) of ring time from the next cycle at the reference edge. An UP compare ends at the divider edge that the error-dependent part of its charge brings forward, at the width w with w + shift(w) - shift(0) equal to the error it would have had, and shift(0), the net charge of the minimum UP and DN pulses, which flows after both edges have arrived, moves the cycle after that edge (design review RV-10). The table is interpolated linearly and extended along its end segments.

Harness
-------

``model.harness.LoopHarness`` drives the RTL from Python. It works with ``fostile_logic`` and with ``fostile_ctrl``, which has configuration inputs in place of the APB block.

.. list-table::
   :header-rows: 1

   * - Member
     - Use
   * - ``LoopHarness(dut, params, seed, noise_rms, temperature, record)``
     - builds the plant and the reference; ``temperature`` is a function of time or a ``TemperatureProfile``
   * - ``await start(reset_cycles, **config)``
     - resets the logic, starts ``pclk`` and the edge loop; for ``fostile_ctrl`` it sets the configuration inputs
   * - ``await cycles(count)``, ``await until(condition, limit)``
     - waits counted in reference cycles
   * - ``await apb_write(address, data)``, ``await apb_read(address)``
     - one APB transfer, driven on falling ``pclk`` edges; ``pslverr`` raises
   * - ``modulate(amplitude, frequency)``, ``set_frequency_offset(ppm)``, ``lose_reference()``, ``restore_reference()``
     - the reference
   * - ``errors``, ``words``, ``modulation``, ``noise``, ``largest_error``, ``lol_rises``, ``ratio_changes``
     - records by reference cycle: phase error at the detector (div minus ref, NaN when no divider edge falls in the stretch), band and fine word, the reference's own modulation and the detector noise
   * - ``periods``, ``new_periods``
     - records by reference cycle: the shortest ring period that ends in the stretch, and the shortest of those that also begin at or after its rising reference edge (inf where none ends)
   * - ``read(name)``, ``band``, ``fine``, ``cycle``, ``time``
     - the logic's outputs and the plant's clock

The harness writes ``clk_ref``, ``early`` and ``div`` at timed events. ``div`` reaches the logic one nominal reference period after the plant's divider edge, because the plant knows an edge only once its stretch is done. A count of ``div`` edges against the reference therefore differs from the plant's by at most one at the ends of a window. Events within 1 ns of each other share one simulator call. cocotb's inertial writes are trusted (``COCOTB_TRUST_INERTIAL_WRITES``), and every input changes at a timed event or a falling ``pclk`` edge, never at an edge that samples it.

A locked cycle costs about 70 µs with ``fostile_ctrl``. With ``fostile_logic`` it costs about 80 µs when ``pclk`` runs at 1 MHz and about 150 µs at 100 MHz, because Icarus then spends as long on the logic and its clock as Python spends on the plant. A cycle of band search costs more, because the divider edges of an open loop no longer share events with the reference.

Bench
-----

``benches/model.py`` is the ``model`` command bench. It calls ``model.characterise.measure_all`` at the corner, saves the parameters in the run folder, and runs three cocotb jobs of ``model/jobs.py`` on ``fostile_logic`` side by side, one simulator each, with seed 1 and ``pclk`` at 1 MHz. Beside them it runs the transistor decks of the random-jitter estimate, and once all are done it prints the estimate (``rj_ps`` and its sources, ``doc/jitter.rst``). Every other figure it prints comes from the model. While designing, ``python3 -m benches.model --params FILE`` runs the jobs on a parameter file instead of the corner's measurement.

.. list-table::
   :header-rows: 1

   * - Job
     - Run
     - Figures
   * - ``corner``
     - band search at the corner's temperature, then at each N from 6 to 12 a sweep of 15 tones from 0.1 to 6.5 MHz of 1 ps sinusoidal phase modulation, each 1000 cycles to settle and 10000 to measure, and at N = 12 a record of 32768 cycles in lock for the jitter estimate; then N steps 6 to 12 and 12 to 6
     - ``bandwidth_mhz`` and ``peaking_db`` at each N, and for each step ``nstep_phase_error_ns`` and ``nstep_short_period_corner_FROM_to_TO_pct``
   * - ``ramp_up``
     - band search at -40 °C and N = 12, a ramp to 125 °C at 5 °C/ms, then N steps 12 to 6 and 6 to 12
     - ``ramp_lol_flags`` (rising edges of ``lol`` during the ramp), and for each step ``nstep_phase_error_ns`` and ``nstep_short_period_ramp_up_FROM_to_TO_pct``
   * - ``ramp_down``
     - band search at 125 °C, a step to N = 6 there, a ramp to -40 °C at 5 °C/ms, then N steps 6 to 12 and 12 to 6
     - as ``ramp_up``

The jitter transfer at a tone is the divider's phase over the phase that the detectors see, both taken at the tone by a fit over whole periods. The detector noise at the tone is part of that input, so the loop's response to it does not count as error. The bandwidth is the first fall through -3.01 dB, interpolated in dB against log frequency, and the peaking is the largest gain, or 0 dB where the transfer never exceeds unity. The N-step figure is the largest magnitude of phase error from 3 µs after the divider takes the new ratio to 20 µs after it. An edge with no divider edge in its stretch counts as half a reference period.

The short-period figure of a step is the shortest ring period from the reference edge at which the logic takes the new N and loads its word to 3 µs (150 reference cycles) after it, below the new target period T_ref / N and in percent of it. It is positive when the ring ran faster than asked. In the stretch that holds that edge only the ring cycles that begin on the new word count, because the cycles before it were asked for at the old N. The worst over every step of the three jobs is printed as ``nstep_short_period_pct``, and the row ``nstep_short_period`` of ``signoff/fostile.toml`` holds it to 5 %.

Each ramp job covers about 1.9 million reference cycles, of ramp and of band search and N steps.

Figures
-------

The figures below come from the model, from one ``signoff sim`` run of the ``model`` bench at each corner with two workers (``--workers 2`` in a copy of ``signoff/fostile.toml``), on the model and bench of commit 28c2735, with the parameters that ``measure_all`` measured on the schematic in that run. Bandwidth and peaking are the range over N = 6 to 12, and they equal those of the clean-clone run of commit f6f87a2, because the ring periods are only recorded. The N-step figures at the search temperature are the largest over the corner job's two steps and the step to N = 6 at 125 °C in ``ramp_down``.

They were made with the controller's earlier word scaling (one current ratio) and the DAC of 1.5 µm cells, and the steps after band search at the other temperature end missed ``nstep_short_period``. With the drift weights of ``rtl/drift_pkg.sv`` and the DAC of 1.8 µm cells (``signoff sim -j 1 signoff/fostile.toml model --corner C``, the merged tree of the drift-weight refit, schematic blocks with the extracted ring core) the model gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - nstep_phase_error_ns, worst
     - 0.019
     - 0.032
     - 0.062
   * - nstep_short_period_pct, worst
     - 3.05
     - 2.60
     - 3.54
   * - bandwidth_mhz, N = 6 to 12
     - 1.520 to 1.666
     - 1.487 to 1.582
     - 1.717 to 1.960
   * - peaking_db, worst
     - 1.559
     - 1.500
     - 1.593
   * - ramp_lol_flags
     - 0
     - 0
     - 0
   * - rj_ps
     - 3.761
     - 4.138
     - 3.652

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - bandwidth_mhz
     - 1.494 to 1.621
     - 1.440 to 1.671
     - 1.639 to 1.838
   * - peaking_db
     - 0.753 to 1.225
     - 0.530 to 1.822
     - 1.055 to 1.335
   * - nstep_phase_error_ns, at the search temperature
     - 0.030
     - 0.057
     - 0.024
   * - nstep_phase_error_ns, at 125 °C after band search at -40 °C
     - 0.332
     - 0.245
     - 0.448
   * - nstep_phase_error_ns, at -40 °C after band search at 125 °C
     - 0.351
     - 0.265
     - 0.366
   * - nstep_short_period_pct, at the search temperature
     - 2.11
     - 1.70
     - 2.04
   * - nstep_short_period_pct, 12 to 6 at 125 °C after band search at -40 °C
     - 6.99
     - 6.37
     - 7.79
   * - nstep_short_period_pct, 6 to 12 at 125 °C after band search at -40 °C
     - 13.85
     - 13.76
     - 13.88
   * - nstep_short_period_pct, 6 to 12 at -40 °C after band search at 125 °C
     - 6.78
     - 6.25
     - 7.61
   * - nstep_short_period_pct, 12 to 6 at -40 °C after band search at 125 °C
     - 15.14
     - 15.02
     - 15.54
   * - ramp_lol_flags
     - 0
     - 0
     - 0
   * - measure_all, minutes
     - 8.39
     - 7.20
     - 9.82
   * - corner job, minutes
     - 2.80
     - 3.48
     - 2.15
   * - ramp_up job, minutes
     - 3.70
     - 4.63
     - 3.09
   * - ramp_down job, minutes
     - 3.77
     - 3.62
     - 2.85
   * - whole bench, minutes
     - 17.70
     - 16.17
     - 16.91

Every N-step phase error is within the specification's 1 ns 3 µs after the step. The shortest ring period misses the row's 5 % at every corner, in the steps at one temperature end after band search at the other. There the word that the logic scales for the new N is several % off (``doc/attempts.rst``), the phase error reaches 5.4 to 7.7 ns within 3 µs of the step, and while the proportional path and the acquisition gear pull it in, ring cycles run up to 15.5 % short of the new target. At the search temperature every step stays within 2.2 %. The row is listed in ``signoff/pending`` until the loaded word lands closer.

The bench's ramp runs with the bands as measured, 23.7 to 24.2 % overlap. The specification allows 15 %, where a band step is about 860 codes and the recentring thresholds lie closest together, so ``make ramp-overlap`` runs the same ramp job outside CI on a copy of each corner's parameters with the fine LSB narrowed until the least overlap over -40, 27 and 125 °C is 15.0 % (``benches/ramp_overlap.py``). The band currents stay as measured. It takes 8 to 10 minutes a corner and is not part of the model bench, which has no core to spare for it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - overlap as measured, least over temperature
     - 23.96 %
     - 24.04 %
     - 23.70 %
   * - fine LSB scaled by
     - 0.8898
     - 0.8892
     - 0.8915
   * - ramp_lol_flags
     - 0
     - 0
     - 0
   * - largest phase error during the ramps, N = 12 up and N = 6 down
     - 8.4 ps, 10.3 ps
     - 41.2 ps, 25.7 ps
     - 6.8 ps, 34.9 ps
   * - band at the end of each ramp
     - 8, 2
     - 10, 3
     - 6, 1
   * - nstep_phase_error_ns, worst of the five steps
     - 0.300
     - 0.248
     - 0.401
   * - minutes
     - 9.5
     - 9.4
     - 8.4

These figures come from the model, run on the parameter files that ``measure_all`` wrote at each corner in the clean-clone ``.ci/run`` of commit aa9864d (ring core extracted, other blocks schematic), narrowed as above.

Proportional gain setting
-------------------------

``prop_sel`` sets the proportional current as a fraction α of the DAC current, from about 0.14 at 0 to 0.45 to 0.47 at 7 over the corners. The model bench runs at the reset value 3 only, so ``make prop-sweep`` runs the bench's corner job at every setting outside CI (``benches/prop_sweep.py``), with N = 6 and 12 only and the steps 6 to 12 and 12 to 6, on the parameter files of the model bench's last run at each corner. A job takes about a minute, the eight settings of a corner about 9 minutes on one worker, and the script writes ``prop_sweep.json`` and ``prop_sweep.txt`` in ``build/prop_sweep``. With ``--ramp`` it also runs the bench's two ramp jobs at each setting, about 4 minutes each.

The table below comes from the model, on the parameter files of the three bench runs above (schematic), by ``python3 -m benches.prop_sweep PARAMS --workers 2`` at commit 283188e, with tt and ff in one run and ss in another. Each cell gives the figure at N = 6 and then at N = 12. The N-step error and the short period are the worst of the two steps at the three corners' own temperatures.

.. list-table::
   :header-rows: 1

   * - prop_sel
     - α (tt)
     - Bandwidth tt (MHz)
     - Bandwidth ss (MHz)
     - Bandwidth ff (MHz)
     - Peaking tt (dB)
     - Peaking ss (dB)
     - Peaking ff (dB)
     - N-step error, worst (ns)
     - Short period, worst (%)
   * - 0
     - 0.140
     - 1.126, 1.012
     - 1.079, 0.934
     - 1.251, 1.129
     - 3.138, 2.605
     - 3.004, 2.209
     - 3.812, 3.112
     - 0.077
     - 3.42
   * - 1
     - 0.187
     - 1.229, 1.160
     - 1.135, 1.070
     - 1.388, 1.275
     - 2.072, 1.622
     - 1.995, 0.884
     - 1.964, 2.017
     - 0.096
     - 2.52
   * - 2
     - 0.233
     - 1.437, 1.294
     - 1.227, 1.274
     - 1.599, 1.419
     - 2.151, 1.484
     - 1.277, 1.193
     - 1.793, 1.837
     - 0.041
     - 2.57
   * - 3
     - 0.279
     - 1.575, 1.493
     - 1.671, 1.500
     - 1.838, 1.687
     - 1.225, 1.023
     - 1.285, 1.377
     - 1.307, 1.306
     - 0.011
     - 2.67
   * - 4
     - 0.325
     - 1.819, 1.713
     - 1.985, 1.703
     - 2.043, 1.949
     - 0.937, 1.002
     - 0.972, 0.760
     - 1.223, 1.044
     - 0.028
     - 3.08
   * - 5
     - 0.371
     - 2.045, 1.898
     - 1.909, 1.892
     - 2.252, 2.133
     - 1.154, 0.527
     - 0.855, 0.298
     - 0.700, 0.694
     - 0.030
     - 2.47
   * - 6
     - 0.417
     - 2.173, 2.122
     - 2.175, 2.102
     - 2.554, 2.400
     - 0.401, 0.722
     - 0.604, 1.237
     - 0.607, 0.712
     - 0.025
     - 2.07
   * - 7
     - 0.463
     - 2.431, 2.252
     - 2.411, 2.275
     - 2.721, 2.713
     - 0.902, 0.699
     - 0.440, 0.357
     - 0.659, 0.513
     - 0.028
     - 2.83

Settings 3 to 7 hold the bandwidth (1.2 to 3 MHz), peaking (2 dB) and N-step (1 ns) rows at every corner, and the reset value 3 is the lowest of them. CTRL therefore refuses settings 0 to 2 (``doc/registers.rst``), and ``make prop-sweep`` now runs 3 to 7. The rows of settings 0 to 2 come from the run at commit 283188e, made before the register refused them. Setting 0 misses the bandwidth and the peaking, 1 misses the bandwidth at tt and ss and the peaking at tt and ff, and 2 misses the peaking at tt (2.151 dB at N = 6). The bandwidth grows by about 0.2 MHz a setting, and setting 7 gives the highest, 2.721 MHz at ff and N = 6. The peaking does not fall steadily with α, because a single run's figure scatters with the detector noise. At setting 3 the bench's own run at ss gave 0.658 dB at N = 7 and 1.822 dB at N = 8, so a setting that holds at N = 6 and 12 is not shown to hold at every N in between.

The ramp jobs were run at settings 3 to 7 at tt and ff only (``python3 -m benches.prop_sweep PARAMS --settings 3,4,5,6,7 --ramp --workers 2``, commit 283188e, 37.1 minutes), and not at ss or at settings 0 to 2. The table gives the worst over the seven steps of the corner job and the two ramp jobs at each setting, and the ``lol`` rises during the ramps at tt and ff.

.. list-table::
   :header-rows: 1

   * - prop_sel
     - N-step error tt (ns)
     - N-step error ff (ns)
     - Short period tt (%)
     - Short period ff (%)
     - ramp_lol_flags
   * - 3
     - 0.351
     - 0.448
     - 15.14
     - 15.54
     - 0, 0
   * - 4
     - 0.323
     - 0.318
     - 17.05
     - 17.41
     - 0, 0
   * - 5
     - 0.252
     - 0.292
     - 18.89
     - 19.23
     - 0, 0
   * - 6
     - 0.246
     - 0.217
     - 20.62
     - 20.87
     - 0, 0
   * - 7
     - 0.239
     - 0.191
     - 22.25
     - 22.48
     - 0, 0

The N-step row holds at the other temperature end at every setting tried, and the error 3 µs after the step falls as α grows. The shortest period after those steps grows with α instead, from 15.1 % at setting 3 to 22.5 % at 7, because a larger proportional current runs the ring faster during each UP pulse. So settings 3 to 7 hold the bandwidth, peaking and N-step rows, and the short-period row, missed at every setting with the word that the logic loads today, is missed least at 3.

Comparison with transistors
---------------------------

``model.compare.frequency_step(params, band, fine, n, prop_sel, step_ppm, cycles)`` returns the phase error at the detector (s, div minus ref) at each reference edge after a step of the reference frequency. The loop starts in lock at that word: the reference runs at the word's own frequency over N, the divider edge sits on the PFD's zero, and the integral path is in its tracking gear with a zero fraction. The integral path there is a Python copy of ``rtl/integral_path.sv`` and ``rtl/delta_sigma.sv`` with the two-flop synchroniser, so the call needs no simulator. With ``integral=False`` only the proportional path acts.

``model.compare.replay_step`` replays a closed transistor run from one of its reference edges instead of from rest. It takes the integral path as it stood before that edge, the fine code it drove, the detector output that the synchroniser takes at the edge and the phase error measured there. The reference runs at 50 MHz and steps after a set count of edges. ``model.compare.replay_integral`` gives that integral path by clocking the Python copy through the controller's own detector decisions from its preset, and fails at the first edge where its word differs from the controller's. ``model.compare.replayed_response`` subtracts the mean over the cycles before the step, as the transistor response has its static phase error subtracted.

With a late divider the UP pulse speeds the ring until the divider edge, so e[k+1] = (e[k] + r) / (1 + δ) with δ = (1 + α)^κ - 1 and r the period change. With an early one the DN pulse slows it after the edge, so e[k+1] = (1 - δ') e[k] + r with δ' = 1 - (1 - α)^κ. Both gains are near α · κ, and the tests hold the model to these recursions on a ring with an exact power law.

The model bench's parameters now carry ``fine_ramp`` and ``transfer`` from its own characterisation, so its plant takes the proportional path's gain per compare as the transistors give it, near lock and far from it, and the Hz per code of a moving fine word. Until then they carried neither, and the plant took the proportional gain from the static UP and DN steps of ``prop`` and the static Hz per code. In the clean-clone ``.ci/run`` of commit 07f84ea (static gain, integral tracking step 5.33 N) the model bench's worst figures were a bandwidth of 1.487 MHz (ss), 1.52 MHz at tt, 1.593 dB of peaking (ff), 0.0617 ns of N-step error (ff), 3.54 % of short period (ff) and 4.138 ps of jitter (ss). With the measured transfer and the same integral (``signoff sim signoff/fostile.toml model --corner NAME``, one run folder a corner, before the tracking step changed) it gave 1.576 to 1.689 MHz and up to 1.41 dB (tt), 1.495 to 1.565 MHz and up to 1.76 dB (ss) and 1.579 to 1.720 MHz and up to 2.25 dB (ff, N = 7), which misses the 2 dB row; the near-lock slope raised the bandwidth by about 4 to 5 % and the peaking with it. The integral's tracking step was then lowered to 4 N (``doc/controller.rst``), and the same runs gave 1.565 to 1.627 MHz and 0.85 to 1.36 dB (tt), 1.481 to 1.539 MHz and 0.86 to 1.45 dB (ss) and 1.502 to 1.628 MHz and 1.07 to 1.63 dB (ff), N-step errors of at most 0.016, 0.025 and 0.025 ns, shortest periods of at most 2.19, 1.99 and 2.82 %, jitter of 3.59, 4.14 and 3.89 ps, and no loss-of-lock flag in the temperature ramps. The jitter transfer that the estimate fits moved with them (fitted bandwidth 1.62 MHz at tt and 1.55 MHz at ff). The model bench's corner job on the loop bench's parameter files had given 2.739 MHz at N = 12 at ff, against 1.639 MHz from the model bench; the cause was the plant's handling of the transfer's zero-error shift (design review RV-10), which pulled every divider edge less than that shift late onto the reference and flattened the jitter transfer. The model bench still measures the transfer at the code nearest 600 MHz only, and no drift after ``hold`` release, and ``model_agreement`` is judged on the loop bench's own runs (``signoff/pending``, ``model_same_parameters``).

Limits of the model
-------------------

The model has no UP and DN current mismatch, no settling of the DAC after a code step, no filtered ``vbp`` and no device noise other than the white detector noise. The ring curves of ``measure_all`` are read soon after release, while on transistors the ring at a fixed code runs about 0.1 % faster some microseconds later. The loop bench scales its ring curve by that settling (``ring_settle_factor``, ``doc/loop_bench.rst``), and the model bench does not. Device noise is estimated outside the plant (``doc/jitter.rst``). The reference spur and the static phase error are rows of the transistor loop.
