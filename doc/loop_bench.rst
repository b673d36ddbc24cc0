Loop bench
==========

The loop bench (``benches/loop.py``) closes the loop at N = 12 at one corner per call, in the specification's two runs, because a single closed run on transistors from a 3 ns error until settled takes over 30 minutes a corner on the sign-off machine (section "Run time on a slower machine"):

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Start
     - Shows
   * - settling run
     - the loop model (``model/``): behavioural oscillator, DAC, divider and detectors fitted to the bench's own tuning, ramp, transfer and drift runs at the corner, and the product's integral path bit for bit (``model/integral.py``)
     - the tuning preset, the divider edge 3 ns ahead of the reference, the integral path in its acquisition gear
     - the change to the tracking gear and lock within 186 reference cycles, and the settled word and fraction
   * - transistor run
     - every analog block on transistors (extracted ring core, other blocks schematic) with the controller RTL in ``d_cosim``
     - in lock: the settled word and fraction as the controller's reset state, its tracking gear, the reference aimed at the predicted divider edge
     - lock held over 20 cycles at 600 MHz (the divider's count), static phase error, spur, power, and the response to a 5000 ppm reference step, which the loop model replays

The controller is ``fostile_ctrl``, whose integral path takes the product's parameters from ``integral_pkg`` (``doc/controller.rst``), so it acquires at 6 codes a cycle at N = 12 as ``fostile_logic`` does. Every figure the bench prints names its run: ``settling_*`` come from the settling run on the model, ``settle_factor``, ``ramp_*``, ``transfer_*`` and ``ki_ip_*`` from block runs on transistors, ``step_error_pct`` and ``replay_*`` from the model's replay of the transistor run, and the rest from the transistor run.

Tuning runs
-----------

Each tuning run holds the ring at one code through the DAC, proportional path and output buffer, and releases ``hold`` at 2 ns. The frequency is measured from 16 to 44 ns. Two UP pulses of 0.5 ns follow at 46 and 56 ns, and the phase each gains against the idle edges gives the proportional gain K_I · Ip as the loop sees it. UP is then held on from 68 ns and the frequency measured again from 74 to 88 ns. Zero-volt sources in series with the DAC and proportional path outputs give the ring current and the UP current.

The first two runs are at band 7 and band 10 (fine 512), and secant steps over the whole code follow until the frequency lies within two fine codes of 600 MHz. The last run's code is the preset.

The pulsed gain is the one used for the spur from detector mismatch. It came out within 2 % of the static one, the frequency step with UP held on, at all three corners.

Three more runs at the preset code feed the model, side by side, one simulation each. The ramp run holds the preset band and steps the fine word up one code every 20 ns, 24 codes centred on the preset fine word, through the same 1 kΩ drivers and 80 ps edges as the logic. The ring's frequency in each 20 ns period is read from the clock edges inside it, and a line through the periods after the first two gives the Hz per code of a moving word (``ramp_khz_per_code``).

The transfer run adds the reference buffer, the PFD and the bang-bang detector to the tuning circuit, with the PFD enabled. The reference comes from a 50 Ω source with 200 ps edges and the divider input from a 1 kΩ driver with 80 ps edges, one compare every 20 ns after the idle window, at 18 offsets of the divider edge from -200 to 850 ps after the reference source's edge. The PFD error of each compare is the divider's crossing less the buffered reference's, as the transistor run measures it. Its shift is the ring's phase gained over the compare, read on the clock edges from 6 ns after it to the next compare against the line through the idle edges, in seconds of ring time. The table of shift against error goes to the model as ``transfer``, and the bench prints the shift at zero error (``transfer_zero_ps``) and the ratio of shift to error at the largest offset (``transfer_far_gain``).

The ring at a fixed code keeps speeding up for microseconds after ``hold`` is released, by about 0.1 % over a few microseconds, while the tuning runs read it within 44 ns. The drift run (folder ``settle``) therefore holds the tuning circuit at the preset code with UP off for 1.3 µs, past the transistor run's last cycle. The ring's frequency over the reference edges that the model replays (30 cycles before the step to 25 after it), over its frequency from 16 to 44 ns, is ``settle_factor``, which scales every ring frequency of the model in both the settling run and the replay.

Settling run
------------

The model's parameters (``settling_params.json``) come from the tuning, ramp, transfer and drift runs as described under "Model comparison" below, with the detectors' offset and the UP-DN overlap taken as zero, since the mismatch samples and the transistor run that measure them come later. The run (``model.compare.settling_run``) starts the model's integral path from its reset state at the preset, in its acquisition gear, with the divider edge 3 ns ahead of the reference, and runs 186 compared cycles at 50 MHz:

.. list-table::
   :header-rows: 1

   * - Cycles
     - Part
   * - 0 to 150
     - the latest cycle at which the integral path may leave its acquisition gear
   * - 150 to 166
     - settling in the tracking gear
   * - 166 to 186
     - lock window: every cycle in the tracking gear and within 150 ps

The allowance for the acquisition gear is a count of cycles set from the loop's own dynamics. The reference-cycle model of the integral path (``benches/behavioural/gear_model.py``, proportional gains of 0.15 to 0.5 a cycle and three or four cycles of latency) leaves the acquisition gear 44 to 111 cycles after a 3.3 ns start at N = 12, and at most 136 cycles over its whole sweep (N = 6 and 12, words up to 60 codes off). It is then within 150 ps in at most 8 cycles. The bench prints the gear change, lock, static and largest phase error of the window, and the word and fraction at the end (``settling_gear_change_cycle``, ``settling_locked``, ``settling_static_phase_error_ps``, ``settling_max_phase_error_ps``, ``settling_word``, ``settling_fraction``), saves the run cycle by cycle (``settling_run.csv``), and stops with an error when the path has not left its acquisition gear within 150 cycles or the run has not locked. The transistor run then starts from the word and fraction at its end.

Transistor run
--------------

Every code node, the divider and the output buffer are set at the DC point. The controller's reset state is the settled word and fraction in its tracking gear (``fostile_ctrl`` parameters ``FINE_RESET``, ``FRACTION_RESET`` and ``START_TRACKING``, which leave the product's reset unchanged when at their defaults; ``tests/test_track_start.py``), the divider state is the one just after a ``div`` edge with the clock low (``benches/decks/divider_state.txt``, fractions of the supply), and the output buffer's latch holds the clock low. Without the divider state the deck found no DC point at ff and -40 °C, because the TSPC cells' dynamic nodes float while the clock is stopped. ``rst_n`` is high at the DC point and pulled low at 1 ps, because the controller drives its outputs only after its first event.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 1 ps to 1 ns
     - ``rst_n`` low
   * - 2 ns
     - first reference edge
   * - 42.4 ns
     - ``hold`` released by the controller after the third reference edge
   * - 44 ns
     - reference edges from here on delayed by the phase shift
   * - 59 ns
     - ``en_cfg`` raised, ``pfd_en`` follows on the next falling reference edge
   * - first compared edge
     - the reference source's crossing aimed at the predicted ``div`` edge, between 82 and 102 ns
   * - 12 cycles later
     - lock window of 20 cycles
   * - 32 cycles later
     - reference period shorter by 5000 ppm from this edge on, 25 cycles recorded

With the divider state fixed, its first edge after release comes on the twelfth clock edge at every corner. The bench takes that edge from the last tuning run, which starts from the same output buffer state, moves it by the controller's release delay of 0.4 ns, and sets the reference phase from it. The printed initial phase error is measured in the transistor run, and a run that starts more than 0.5 ns from lock fails. The 12 cycles before the lock window are about two of the loop's time constants at its 1.5 MHz bandwidth.

The gear is read from the controller's ``acquire`` output a quarter period after each reference edge. Lock counts only when every cycle of the lock window is in the tracking gear and within 150 ps, and the output frequency over the window is within 0.05 % of 600 MHz, the divider's count of 12. When the controller is in its acquisition gear at the step, the bench prints ``acquire_at_step = 1`` with the other figures and then exits with an error that says so. The step shows the correction's sign: the model replays the transistor run with the same step and ``step_error_pct`` compares the two responses.

The deck sets ``xtrtol`` to 7, because ngspice would otherwise lower the truncation tolerance of the whole circuit to 1 for the controller's XSPICE devices.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Meaning
   * - settling_gear_change_cycle, settling_locked, settling_static_phase_error_ps, settling_max_phase_error_ps, settling_word, settling_fraction
     - settling (model)
     - as above
   * - start_word, start_fraction
     - transistor
     - the controller's reset word and fraction, from the settling run
   * - initial_phase_error_ns
     - transistor
     - phase error at the first compared edge
   * - locked
     - transistor
     - 1 when all 20 cycles of the lock window are in the tracking gear and lie within 150 ps, and the output frequency is within 0.05 % of 600 MHz
   * - static_phase_error_ps
     - transistor
     - magnitude of the mean phase error over the lock window
   * - spur_run_dbc
     - transistor
     - largest reference spur of the output edges in the lock window
   * - spur_mismatch_dbc
     - block runs
     - 20 · log10(K_I · Ip · Δt), with the pulsed K_I · Ip and Δt the largest PFD to BBPD zero offset of 16 fixed-seed mismatch samples of the detectors at the corner
   * - spur_dbc
     - both
     - the worse of the two spurs
   * - power_mw
     - transistor
     - supply power over the lock window, into 200 fF
   * - overlap_ps
     - transistor
     - time per cycle that UP and DN are both on in the lock window
   * - acquire_at_step
     - transistor
     - 1 when the controller is in its acquisition gear at the step, which fails the bench
   * - word_at_step
     - transistor
     - the controller's integral word at the step
   * - ramp_khz_per_code
     - ramp
     - Hz per code of the fine word stepped once a reference period
   * - settle_factor
     - drift
     - the ring's frequency at the preset code over the replayed edges over the one in the tuning window
   * - transfer_zero_ps, transfer_far_gain
     - transfer
     - divider-edge shift of one compare at zero PFD error, and shift over error at the largest offset
   * - replay_edge, replay_error_ps, replay_word, replay_fraction, replay_acquire
     - replay (model)
     - the reference edge from which the model replays the transistor run, the phase error there, and the integral word, its fraction in 2^-12 of a code and its gear before that edge
   * - step_peak_ps
     - transistor
     - largest phase error in the 25 cycles after the step, less the static error
   * - step_error_pct
     - replay (model)
     - largest difference between the transistor and model trajectories, in percent of the transistor peak
   * - NAME_minutes, NAME_cpu_minutes
     - all
     - wall (and, for parts that run alone, processor) minutes of the tuning (tune), the ramp, transfer and drift runs side by side (ramp, transfer, settle), the settling run (settling), the transistor run (closed), the wait for the mismatch samples after it (mismatch_wait), the model (model) and the whole bench (loop); ``mismatch_minutes`` is the wall time of the 16 detector samples, which run two at a time beside the transistor run

Model comparison
----------------

The step gives a phase response of about 400 ps, well clear of the bang-bang limit cycle of a few picoseconds in the tracking gear. The model (``model.compare.replay_step``) replays the transistor run from the reference edge 30 cycles before the step, 10 cycles ahead of the lock window. The controller's integral state there is found by clocking the model's copy of the integral path (``model/integral.py``, which reads ``rtl/integral_pkg.sv``) from the controller's reset state (the settled word and fraction in the tracking gear) through the detector output that the controller took at every reference edge of the transistor run, read from the ``early`` wave at each edge. The replay fails at the first edge at which its word differs from the controller's ``word`` output a quarter period later. From that edge the model starts with the measured phase error, the word, its fraction, its gear and the dither residue, runs the same 30 compares at 50 MHz, steps the reference by 5000 ppm and runs 25 more. Its response is the 25 errors after the step less its own mean over the 20 cycles of the lock window, as the transistor response has the static phase error of that window subtracted.

The model's parameters come from the tuning runs: the ring's current, voltage and frequency with and without UP, a DAC line fitted through the tuning currents with a band worth 768 fine codes, α as the UP current over the DAC current scaled by the pulsed to static gain ratio, and the measured UP-DN overlap. The fine LSB is scaled to the ramp run's Hz per code, the proportional path follows the transfer run's table, and every ring frequency is scaled by the drift run's factor. Only the corner's own temperature is measured, so its curves stand in at the other temperatures of the schema and are listed in the parameter file under ``copied_temps``. The bench saves the parameters (``model_params.json``), the replay's inputs (``replay.json``: the reset word, fraction and gear, the detector output, run flag and word at every edge up to the step and the phase error at every edge), both step responses (``step_response.csv``, ``step_model.csv``) and the model's whole replayed trajectory (``replay_model.csv``). ``make replay RUNS="FOLDER ..."`` (``benches/replay.py``) runs the model's part again on those records, with ``--drop fine_ramp``, ``--drop transfer`` or ``--gain SCALE`` to see what each measurement does. The spur from mismatch needs ``model.characterise.detector_offsets``; where it is missing, the bench says so and leaves ``spur_dbc`` unprinted, so that row fails.

Results of the two runs
-----------------------

The figures below come from ``signoff sim signoff/fostile.toml loop --corner NAME`` at each corner, one run folder a corner, on the circuits of commit 8f32df2 with the integral's tracking step of 4 N (``doc/controller.rst``) and the model's plant applying the transfer's zero-error shift to the next cycle (design review RV-10): the three corners side by side, with the model bench at ff (three simulations) and the test suite beside them, about 12 simulations on the 8 cores, so the minutes are longer than alone. The transistor figures come from the extracted ring core with every other block schematic, the settling figures and ``step_error_pct`` from the loop model with the parameters that each run measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - preset band, fine (tuning runs)
     - tuning
     - 7, 532 (3)
     - 8, 831 (4)
     - 5, 826 (5)
   * - K_I · Ip, static and pulsed
     - tuning
     - 103.66, 106.21 MHz
     - 92.72, 96.18 MHz
     - 111.34, 112.59 MHz
   * - ``ramp_khz_per_code``, ``transfer_zero_ps``, ``transfer_far_gain``
     - ramp, transfer
     - 57.70, 4.24, 0.181
     - 48.55, 1.32, 0.162
     - 70.70, 7.67, 0.190
   * - ``settle_factor`` over the replayed edges
     - drift
     - 1.000248
     - 1.000380
     - 1.000166
   * - gear change, cycles after the first compare
     - settling (model)
     - 79
     - 82
     - 77
   * - locked, static and largest phase error of the lock window
     - settling (model)
     - 1, 17.04 ps, 18.58 ps
     - 1, 15.38 ps, 16.89 ps
     - 1, 18.81 ps, 20.62 ps
   * - settled word and fraction (the transistor run's start)
     - settling (model)
     - 528 + 448/4096
     - 830 + 496/4096
     - 822 + 352/4096
   * - initial phase error
     - transistor
     - -0.160 ns
     - -0.086 ns
     - -0.206 ns
   * - locked, acquire_at_step
     - transistor
     - 1, 0
     - 1, 0
     - 1, 0
   * - static and largest phase error of the lock window
     - transistor
     - 7.20 ps, 12.26 ps
     - 12.13 ps, 16.28 ps
     - 6.92 ps, 9.32 ps
   * - output frequency over the lock window
     - transistor
     - 600.0018 MHz
     - 600.0150 MHz
     - 599.9920 MHz
   * - spur of the run, from mismatch
     - transistor, detector samples
     - -77.57 dBc, -54.72 dBc
     - -55.94 dBc, -53.19 dBc
     - -46.10 dBc, -57.57 dBc
   * - power
     - transistor
     - 6.575 mW
     - 6.122 mW
     - 7.450 mW
   * - UP-DN overlap
     - transistor
     - 285.6 ps
     - 385.7 ps
     - 205.7 ps
   * - step peak, transistors and model
     - transistor, replay
     - 545.3 ps, 557.9 ps
     - 592.6 ps, 606.9 ps
     - 523.9 ps, 537.4 ps
   * - ``step_error_pct``
     - replay (model)
     - 5.81 %
     - 4.92 %
     - 6.08 %
   * - minutes: tuning; ramp, transfer and drift side by side; transistor run; whole (wall)
     - all
     - 1.91; 4.98, 5.19, 9.37; 20.42; 31.70
     - 2.30; 4.80, 5.00, 9.67; 18.31; 30.29
     - 3.34; 4.70, 5.28, 10.00; 22.29; 35.63

Every corner meets every loop row. The transistor run starts 86 to 206 ps from lock, with the reference source's crossing aimed at the predicted divider edge. The output frequency over the lock window is 600 MHz within 0.003 %, so the divider counts 12. After the step the reference runs 5000 ppm fast, which left alone would move the divider edge 100 ps later every cycle, 2.5 ns over the 25 cycles; the transistor loop holds it at 524 to 593 ps, and the model's replay of the same run follows it within 4.92 to 6.08 % of the peak. The run's spur at ff, -46.1 dBc, is the limit cycle of the tracking gear within the lock window (the two mismatch samples give -57.6 and -53.2 dBc at ff and ss). With the smaller tracking step the settling run's static phase error fell from 15 to 47 ps to 15 to 19 ps and the transistor run's from 11 to 28 ps to 7 to 12 ps; the settling run's figure still differs from the transistor run's because the model takes the detectors' offset as zero there. The earlier runs of this bench, on commit 8f32df2 with the tracking step of 5.33 N and the zero-error shift applied to the compare's own edge, gave gear changes at 80, 85 and 74 cycles, static phase errors of 27.7, 10.6 and 18.9 ps on transistors and ``step_error_pct`` of 6.41, 4.75 and 6.83 %, and took 20.1 to 24.7 minutes a corner with the typical corner alone.

With the PFD's ``up`` and ``dn`` taken into the controller (``rtl/phase_decision.sv``) and brought out of the ``fostile`` subcircuit as ports, the bench at tt (``signoff sim``, alone, 28.5 minutes, transistor run 19.9) gave the same controller behaviour: the same ``early`` decision and word at all 61 reference edges of the transistor run, the tracking gear throughout and no long PFD pulse at any falling edge of ``clk_ref``. The new inputs add time points inside the PFD's first pulse after enable (the steps first differ at 82.6 ns), and the phase errors then differ by at most 2.7 ps: static and largest phase error 6.98 and 12.33 ps (7.20 and 12.26 above), output frequency 600.0016 MHz, the run's own spur -82.79 dBc, step peak 545.1 ps, while ``spur_dbc`` (-54.72 dBc), power (6.575 mW), the settling run and ``step_error_pct`` (5.81 %) are unchanged. The ss and ff corners were not run again.

The clean-clone ``.ci/run`` of commit b19ded5, which held this bench with the earlier tracking step, printed that earlier run's figures at every corner to the printed digit, with the bench taking 24.13 (tt), 23.02 (ss) and 27.48 (ff) minutes beside the other benches, of which the transistor run took 16.59, 15.28 and 18.66.

The loop rows compare with the single closed run of the clean-clone CI of commit 86a9b54 (below): static phase error 23.5, 67.9 and 38.2 ps there, 7.2, 12.1 and 6.9 ps here; spur -52.4, -41.6 and -55.8 dBc there, -54.7, -53.2 and -46.1 dBc here; ``step_error_pct`` 6.44, 5.06 and 7.77 % there, 5.81, 4.92 and 6.08 % here; power at tt 6.58 mW there and 6.58 mW here. The single run read its window about 100 cycles after the gear change, while the integral still wandered (section "Results of the single closed run"), so the two do not read the same state.

Results of the single closed run
--------------------------------

The runs in this section and the next two were made with the single closed run that the two runs above replaced: the closed loop on transistors from the tuning preset and a 3.3 ns error through the acquisition gear to lock and the step.

The figures below come from the extracted ring core with every other block schematic (junction areas and estimated wire loads). They are from one run of ``signoff sim signoff/fostile.toml loop --corner NAME`` at each sign-off corner on the circuits of commit "Datasheet: the bandwidth in its opening names its source and run" and the controller with the integral package, the three corners one after another on a machine shared with other simulations (load average 2 to 10 on 8 cores). Every figure is read in the tracking gear.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - preset band, fine (tuning runs)
     - 8, 845 (4)
     - 10, 624 (4)
     - 6, 854 (5)
   * - K_I · Ip, static and pulsed
     - 111.02, 110.82 MHz
     - 99.39, 101.18 MHz
     - 119.07, 118.73 MHz
   * - initial phase error
     - -3.29 ns
     - -3.21 ns
     - -3.34 ns
   * - gear change, cycles after the first compared edge
     - 73
     - 73
     - 80
   * - acquire_at_step
     - 0
     - 0
     - 0
   * - locked
     - 1
     - 1
     - 1
   * - static phase error
     - 17.9 ps
     - 31.8 ps
     - 15.2 ps
   * - largest error in the lock window
     - 19.5 ps
     - 33.4 ps
     - 18.4 ps
   * - spur of the run, from mismatch
     - -39.0 dBc, -58.9 dBc
     - -37.5 dBc, -55.8 dBc
     - -40.9 dBc, -59.8 dBc
   * - power
     - 5.78 mW
     - 5.38 mW
     - 6.56 mW
   * - UP-DN overlap
     - 109 ps
     - 148 ps
     - 79 ps
   * - word at the step
     - 843
     - 622
     - 853
   * - step peak, transistors and model
     - 416 ps, 529 ps
     - 396 ps, 576 ps
     - 386 ps, 495 ps
   * - step_error_pct
     - 28.0 %
     - 45.7 %
     - 28.5 %
   * - minutes, tuning, closed run, mismatch, whole (wall)
     - 0.8, 16.5, 1.9, 17.4
     - 0.6, 14.3, 1.9, 14.9
     - 0.8, 14.4, 1.4, 15.3
   * - minutes, whole (processor)
     - 19.1
     - 18.2
     - 17.8

Every corner locks in the tracking gear and meets the spur, static phase error and power rows. From the 3.3 ns start the phase error overshoots to 406 ps (ss) to 607 ps (ff) within about 20 cycles, and the acquisition gear then holds a limit cycle of about ±100 to ±200 ps with runs of 10 to 13 equal decisions until its sixth reversal. Ten cycles after the change to the tracking gear the error is -6.3 ps (tt), -17.3 ps (ss) and -8.3 ps (ff). It then wanders slowly. At tt it moves from -7 to -19 ps over the 110 cycles before the step, while the word moves from 845 to 843 and the decision stays early over the last 80 cycles, so the static phase error is a mean over a window in which the integral is still moving. The cause of the wander was not looked into.

The run's own spur is 2.4 to 16.0 dB higher than in the last earlier runs, which were read in the acquisition gear (below), and it is the worse of the two spurs at every corner, 2.5 dB inside the stretch limit at ss. Its cause was not looked into either.

The whole bench took 14.9 to 17.4 minutes a corner (17.8 to 19.1 processor minutes), inside the 30-minute aim. The closed run covers about 215 reference cycles against the 65 of the earlier plan and took 14.3 to 16.5 minutes with the machine shared. Alone at tt the earlier plan took 5.3 minutes (tuning 0.8, closed run 4.5, mismatch samples 1.9 beside the closed run), so the present plan is expected to take about 16 minutes alone. That was not measured.

Earlier runs
~~~~~~~~~~~~

The runs below were made with ``fostile_ctrl`` acquiring at one code a cycle (``GEAR_SHIFT`` = 6) and a plan of 16 cycles before the lock window. The controller was still in its acquisition gear at the step at every corner, so lock, spur, static phase error and power were read while the integral slewed.

The first of them came from the schematic (junction areas and estimated wire loads), from one run of ``benches/loop.py`` at each sign-off corner with the sign-off header of that corner, the three corners in parallel on a shared machine. The mismatch spur and the model comparison used ``detector_offsets`` and ``frequency_step`` of the characterisation and model parts of the loop model package as they stood beside this bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.20 V, 27 °C
     - ss, 1.14 V, 125 °C
     - ff, 1.26 V, -40 °C
   * - preset (band, fine), tuning runs
     - 10, 132, 4
     - 11, 830, 5
     - 7, 735, 4
   * - K_I · Ip, static and pulsed
     - 108.5, 108.5 MHz
     - 97.3, 99.1 MHz
     - 116.0, 115.7 MHz
   * - initial phase error
     - -3.29 ns
     - -3.21 ns
     - -3.34 ns
   * - locked
     - 1
     - 1
     - 1
   * - static phase error
     - 16.8 ps
     - 8.8 ps
     - 23.2 ps
   * - largest error in the lock window
     - 37.2 ps
     - 26.6 ps
     - 53.1 ps
   * - spur of the run
     - -60.1 dBc
     - -56.6 dBc
     - -50.4 dBc
   * - spur from mismatch
     - -59.1 dBc
     - -56.0 dBc
     - -50.4 dBc
   * - power
     - 5.06 mW
     - 4.69 mW
     - 5.79 mW
   * - UP-DN overlap
     - 106 ps
     - 147 ps
     - 77 ps
   * - step peak, transistors
     - 325 ps
     - 303 ps
     - 276 ps
   * - step peak, model
     - 540 ps
     - 588 ps
     - 507 ps
   * - step_error_pct
     - 90.5 %
     - 115.2 %
     - 124.1 %
   * - minutes, tuning, closed run, mismatch, whole (processor)
     - 2.3, 18.6, 6.5, 27.4
     - 2.8, 17.5, 6.7, 27.1
     - 2.6, 19.4, 6.2, 28.2
   * - minutes, whole (wall)
     - 33.0
     - 32.9
     - 33.8

The typical corner was run once more through ``signoff sim`` with the machine less loaded. Every figure came out the same, and the bench took 26.8 minutes, of which 2.3 went to tuning, 16.7 to the closed run and 7.7 to the mismatch samples.

Every corner locks and meets the spur and static phase error rows. The whole bench takes at most 28.2 processor minutes a corner, inside 30 but over the 25 that CI aims at, and the wall time on the shared machine was about 33 minutes. The controller is still in its acquisition gear at the step at every corner, because the six reversals that end it take far longer than the run.

The figures above were taken before the ring's wire loads, the wider DAC cells and the larger dump sink of the proportional path. With those circuits the bench was run again at each corner through ``signoff sim signoff/fostile.toml loop`` (schematic), three corners side by side.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - preset band, fine
     - 10, 590
     - 12, 619
     - 8, 382
   * - locked
     - 1
     - 1
     - 1
   * - initial phase error
     - -3.29 ns
     - -3.21 ns
     - -3.34 ns
   * - static phase error
     - 14.9 ps
     - 3.4 ps
     - 19.7 ps
   * - spur from the run, from mismatch
     - -69.7 dBc, -59.2 dBc
     - -51.7 dBc, -56.2 dBc
     - -52.8 dBc, -60.2 dBc
   * - power
     - 5.92 mW
     - 5.50 mW
     - 6.72 mW
   * - step peak, transistors and model
     - 327 ps, 548 ps
     - 312 ps, 603 ps
     - 274 ps, 512 ps
   * - step_error_pct
     - 92.0 %
     - 114.5 %
     - 128.5 %
   * - minutes, tuning, closed run, mismatch, whole (wall)
     - 1.7, 19.3, 6.7, 27.7
     - 2.1, 18.9, 6.7, 27.7
     - 1.8, 19.9, 6.4, 28.2

With the drawn ring core the bench simulates its extraction in place of the estimated wire loads, and the ``vbp`` filter of the DAC is the present one. The figures below come from the clean-clone ``.ci/run`` on commit "Pending list: the extracted ring core keeps one mode at every corner and temperature", the three corners side by side with the other benches on a fully loaded machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - preset band, fine
     - 8, 845
     - 10, 624
     - 6, 854
   * - locked
     - 1
     - 1
     - 1
   * - initial phase error
     - -3.29 ns
     - -3.21 ns
     - -3.34 ns
   * - static phase error
     - 27.7 ps
     - 20.0 ps
     - 37.3 ps
   * - spur from the run, from mismatch
     - -47.8 dBc, -58.9 dBc
     - -53.5 dBc, -55.8 dBc
     - -43.3 dBc, -59.8 dBc
   * - power
     - 5.78 mW
     - 5.38 mW
     - 6.56 mW
   * - step peak, transistors and model
     - 319 ps, 529 ps
     - 328 ps, 576 ps
     - 282 ps, 495 ps
   * - step_error_pct
     - 92.0 %
     - 94.9 %
     - 116.9 %
   * - minutes, tuning, closed run, mismatch, whole (wall)
     - 2.1, 26.0, 10.0, 38.1
     - 1.9, 23.8, 9.2, 34.9
     - 2.8, 27.0, 9.0, 38.8

The extracted ring's devices take the kit's post-layout model setting and run faster at the same current, so each corner locks at a lower band. The run's own spur at the fast corner rose from -52.8 to -43.3 dBc and its static phase error from 19.7 to 37.3 ps, both far inside their limits. The cause was not looked into. The closed run took 23.8 to 27.0 minutes a corner and the whole bench 34.9 to 38.8, above the 30 minutes that CI aims at, because the extracted core holds 126 devices against the schematic's 66 and the machine ran ten or more simulations at once. The typical corner took 33.7 minutes in an earlier ``signoff sim`` with five other benches running.

Results with the linear proportional path
-----------------------------------------

The PFD's longer minimum pulse and the skewed steering buffers of ``prop`` (``doc/prop.rst``) change the loop's proportional gain near lock. The figures below come from one run of ``signoff sim signoff/fostile.toml loop --corner NAME`` at each sign-off corner on commit "Merge the model's replay of the closed run", the three corners side by side with one other simulation on the machine. The clean-clone ``.ci/run`` of the same commit printed the same figures to the printed digit. They are from the extracted ring core with every other block schematic, and the model figures from the model with the parameters that each run measured.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - preset band, fine
     - 8, 845
     - 10, 624
     - 6, 854
   * - initial phase error
     - -3.29 ns
     - -3.21 ns
     - -3.34 ns
   * - gear change (cycles after the first compared edge)
     - 92
     - 96
     - 84
   * - locked, acquire_at_step
     - 1, 0
     - 1, 0
     - 1, 0
   * - static phase error
     - 35.8 ps
     - 65.1 ps
     - 54.3 ps
   * - spur of the run, from mismatch
     - -49.4 dBc, -54.8 dBc
     - -42.6 dBc, -53.3 dBc
     - -49.4 dBc, -57.7 dBc
   * - power
     - 5.80 mW
     - 5.40 mW
     - 6.59 mW
   * - UP-DN overlap
     - 280 ps
     - 379 ps
     - 207 ps
   * - step peak, transistors and model
     - 552.5 ps, 557.9 ps
     - 597.3 ps, 601.3 ps
     - 530.5 ps, 532.2 ps
   * - step_error_pct
     - 6.16 %
     - 5.52 %
     - 8.11 %
   * - minutes, tuning, ramp, transfer, closed run, settling run, whole (wall)
     - 0.47, 0.54, 0.57, 9.86, 4.87, 11.45
     - 0.44, 0.52, 0.56, 9.28, 4.56, 10.81
     - 0.63, 0.59, 0.60, 10.36, 5.25, 12.19

The transistor step peak rose by 30 to 50 % from the runs above, because the proportional path's gain near lock fell to its gain far from lock. The model's measured transfer now follows the circuit, and the row is met at every corner. The static phase error rose to 36 to 65 ps, because the transfer's slope near zero halved, and stays far inside its 400 ps limit. The settling run and the detector samples run beside the closed run, so the bench takes 11 to 12 minutes a corner.

Model agreement
---------------

With the model started from rest in its tracking gear at the word of the step, ``step_error_pct`` was 28.0 % (tt), 45.7 % (ss) and 28.5 % (ff) on the runs of the first table above. The model now replays the closed run as described above, and the row is judged on ``step_error_pct`` as before. The figures below come from one run of ``signoff sim signoff/fostile.toml loop --corner NAME --out build/sim-loop-CORNER`` at each sign-off corner on the circuits of the first table above, the three corners one after another with the machine otherwise lightly loaded. The transistor figures are from the extracted ring core with every other block schematic, and the model figures from the model with the parameters that each run measured. Every transistor figure that the two sets of runs share came out the same as in the first table, within the printed digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - fine word Hz per code over the ramp's codes, the model from the tuning runs and the ramp run
     - 47.00, 49.86 kHz
     - 37.60, 42.10 kHz
     - 58.10, 61.29 kHz
   * - transfer, shift at zero error and shift over error at the largest offset
     - -5.22 ps, 0.196
     - -6.46 ps, 0.192
     - -0.62 ps, 0.212
   * - replay start, edge, phase error, word and fraction, gear
     - 160, -15.4 ps, 844 + 1664/4096, tracking
     - 160, -28.6 ps, 622 + 2944/4096, tracking
     - 160, -12.8 ps, 854 + 448/4096, tracking
   * - mean phase error over the lock window, transistors and model
     - -17.9 ps, +14.0 ps
     - -31.8 ps, +14.0 ps
     - -15.2 ps, +0.5 ps
   * - minutes, tuning, ramp, transfer, closed run, whole (wall)
     - 0.48, 0.53, 0.62, 9.76, 11.42
     - 0.44, 0.50, 0.51, 9.43, 10.89
     - 0.69, 0.55, 0.58, 10.36, 12.20

The model's attempts on these runs follow, numbered after the three earlier ones in the second table below. Attempt 5 is what the bench printed in these runs. Attempt 4 is the same run's records with the transfer left out (``benches/replay.py --drop transfer``), so that α from the tuning runs sets the proportional path. Attempt 6 is attempt 5 with the measured transfer scaled by 0.95 and by 1.05 (``--gain``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - transistor step peak
     - 415.5 ps
     - 395.6 ps
     - 385.5 ps
   * - 4, replay from the run's own state, ramped Hz per code, α from the tuning runs: model peak, ``step_error_pct``
     - 528.2 ps, 27.73 %
     - 576.1 ps, 45.60 %
     - 493.9 ps, 28.30 %
   * - 4 without the ramped Hz per code
     - 27.78 %
     - 45.69 %
     - 28.33 %
   * - 5, as 4 with the measured transfer per compare: model peak, ``step_error_pct``
     - 485.2 ps, 17.39 %
     - 471.8 ps, 19.25 %
     - 440.4 ps, 14.43 %
   * - 6, attempt 5 with the transfer scaled by 0.95 and 1.05
     - 23.99 %, 11.67 %
     - 26.52 %, 12.84 %
     - 21.06 %, 8.64 %

Attempt 5 meets the specification's 20 % at every corner, with 17.39 % (tt), 19.25 % (ss) and 14.43 % (ff), but with no margin against the gain: with the transfer 5 % lower the figure is 23.99, 26.52 and 21.06 %, over the limit at every corner.

In the tracking gear the integral moves 1/64 of a code a cycle, less than half a code over the 25 cycles, so the step response is set by the proportional path alone. That is why the replay and the ramped Hz per code move the figure by 0.3 points at most, and why the measured transfer lowers it by 10 to 26 points.

The model still peaks 55 to 76 ps higher than the transistor loop. Each cycle the closed loop corrects about 17 ps (tt), 21 ps (ss) and 15 ps (ff) more ring time than the transfer run gives at the same PFD error, nearly the same at the lock point and 400 ps after the step. The cause is the ring's frequency at a fixed code, which keeps rising for microseconds after ``hold`` is released, while the tuning runs read it 16 to 44 ns after release. A run of the tuning circuit at the typical preset code with UP off for 4.6 µs (the settling run) went from 600.04 MHz over its first 200 ns to 600.69 MHz at 4.2 µs, 0.11 % more, and was still rising by about 130 kHz a microsecond, while ``vring`` moved by 0.2 mV. At the replay's first edge, 3.16 µs after release, it ran 0.093 % faster than in the tuning window. The transfer run's 14 ps of DN ring time per compare at the transistor's lock point of -17.9 ps, 0.07 % of a reference period, nearly balances that, and the slow wander of the closed run before the step, with its word falling from 845 to 843, follows the same rise. The model takes the tuning runs' frequency, so it moves within five cycles from the transistor's state to its own lock point, near +14 ps (tt, ss) and +0.5 ps (ff), and meets the step with less push from the proportional path. A divider on ``clk_vco`` in a copy of the typical tuning run at the preset code moved the frequency by 3 kHz only, so the divider's load is not the cause. What rises inside the ring core or its output buffer was not found.

Attempt 7 scales every ring frequency of the model by the settling run's frequency around the replay's first edge over its frequency in the tuning window. The settling factor comes from a block run at the preset code, not from the closed run. On the three runs above it was computed by ``benches/replay.py --settle``, which runs the bench's settling run on the run folder's own header and netlist, and the loop bench now makes the same run itself (see the tuning runs above).

.. list-table::
   :header-rows: 1

   * - Attempt 7
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - settling factor at the replay's first edge
     - 1.000932
     - 1.001152
     - 1.000758
   * - model peak, ``step_error_pct``
     - 422.4 ps, 6.89 %
     - 387.6 ps, 7.88 %
     - 403.2 ps, 8.52 %
   * - with the transfer scaled by 0.95 and 1.05
     - 8.38 %, 8.66 %
     - 6.27 %, 11.29 %
     - 10.96 %, 11.10 %
   * - without the transfer, α from the tuning runs
     - 26.22 %
     - 41.74 %
     - 26.91 %

With the settling the model agrees within 6.89 to 8.52 % at every corner, and within 11.29 % with the transfer 5 % lower or higher, so it meets the specification's 20 % with more than 8 points of margin against a 5 % error in the measured gain. Without the measured transfer it still misses (26.22 to 41.74 %). The loop bench with its own settling run was then run once more at the typical corner (``signoff sim signoff/fostile.toml loop --corner tt_1v20_27c --out build/sim-loop-tt2``). It printed the same transistor figures, ``settle_factor`` = 1.000932 and ``step_error_pct`` = 6.89 % (model peak 422.4 ps), and took 11.23 minutes, with the settling run's 4.50 minutes beside the closed run's 9.68. The slow corner was run the same way (``--out build/sim-loop-ss2``) and printed ``settle_factor`` = 1.001152 and ``step_error_pct`` = 7.88 % (model peak 387.6 ps) in 10.59 minutes, with the settling run's 4.30 beside the closed run's 9.09. The fast corner was run the same way (``--out build/sim-loop-ff2``) and printed ``settle_factor`` = 1.000758 and ``step_error_pct`` = 8.52 % (model peak 403.2 ps) in 12.74 minutes, with the settling run's 7.01 beside the closed run's 10.96. Each bench figure equals the one that ``benches/replay.py --settle`` gave on the earlier run of its corner.

Attempts 4 to 7 ran on the proportional path before its minimum pulse was lengthened. On the linear path the bench as it stands, attempt 7, printed 6.16 % (tt), 5.52 % (ss) and 8.11 % (ff) (section "Results with the linear proportional path" above). With the measured gain scaled by 0.95 and 1.05 (``make replay`` with ``--gain`` on those run folders, which keeps each run's own settling factor) the figure is 6.06 and 8.00 % (tt), 5.44 and 7.12 % (ss) and 6.52 and 9.64 % (ff), so the row holds with more than 10 points of margin against a 5 % error in the measured gain.

Attempt 8 applies the transfer's zero-error shift to the cycle after the compare, not to the compare's own divider edge (design review RV-10), with the integral's tracking step of 4 N. It printed 5.81 % (tt), 4.92 % (ss) and 6.08 % (ff) in the runs of the first table above. With the measured transfer scaled by 0.95 and 1.05 (``python3 -m benches.replay FOLDERS --gain 0.95``, and 1.05, on those run folders) the figure is 7.70 and 7.30 % (tt), 7.39 and 6.78 % (ss) and 8.11 and 7.69 % (ff), so the row holds with more than 11 points of margin against a 5 % error in the measured gain. The same runs' replay at the zero-error shift's former place was not made.

The three attempts that came before were made with the transistor loop in its acquisition gear at the step.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss
     - ff
   * - closed runs starting at -1.6 ns, ``frequency_step`` as it is (tracking gear), α from the static UP step
     - 81.7 %
     - 105.8 %
     - 105.6 %
   * - the same runs, a copy of ``frequency_step`` with the integral path started in its acquisition gear
     - 41.2 %
     - 69.0 %
     - 51.5 %
   * - closed runs starting at -3.3 ns, α scaled by the pulsed gain, ``frequency_step`` as it is and the acquisition-gear copy
     - 90.5 %, 62.0 %
     - 115.2 %, 77.2 %
     - 124.1 %, 66.4 %

Two causes were found. The model's ``frequency_step`` starts its integral path in the tracking gear, while the transistor loop takes the step in the acquisition gear, which moves the word by one code every cycle. And in the closed runs the proportional path acts about 1.4 times harder than K_I · Ip predicts: a least-squares fit of each cycle's phase step against the UP and DN pulse widths and the word over the lock window and the step gave a UP gain of 0.24 per cycle at all three corners, against 0.17 to 0.19 from K_I · Ip / (N · f_ref), with the word's gain matching the tuning runs' Hz per code. The cause of the second is not found yet. The PFD's UP pulses end at a fixed point of the ring cycle, one divider and reset delay after a clock edge, but in a tuning run at the typical preset a 0.3 ns UP pulse ending at that point and one half a ring period later gained 109.8 and 108.5 MHz, within 1.2 % of the static step, so the ring's sensitivity to the pulse's timing does not explain it. The fit itself mixes each pulse's effect on its own divider edge into the step, which a model of the edge timing rather than a straight line would separate. The model has neither effect.

DC point at the crossings
-------------------------

``python3 -m benches.loop_op`` runs the DC point of the closed deck, outside sign-off, at tt, ss and ff, 1.14 and 1.26 V, -40 and 125 °C, each at bands 4, 7 and 12. On the deck as it stands every one of the 36 points converges by gmin stepping, in 5 to 22 s each. Before the divider state was set, the same deck failed at ff, 1.26 V and -40 °C at band 7, fine 735.

Run time on a slower machine
----------------------------

``signoff sim signoff/fostile.toml loop --corner tt_1v20_27c`` on commit b1a3e60, with no other simulation on the 8-core machine, printed the same transistor figures as the clean-clone run of 06b09f2 (``static_phase_error_ps`` 23.5, ``spur_dbc`` -52.39, ``step_error_pct`` 6.44, ``gear_change_cycle`` 88, ``acquire_at_step`` 0) and took these minutes (wall):

.. list-table::
   :header-rows: 1

   * - Part
     - This machine
     - Earlier machine (tt, ``--out build/sim-loop-tt2`` above)
   * - tuning
     - 1.41
     - not printed then
   * - closed run
     - 54.13
     - 9.68
   * - settling run, beside the closed run
     - 22.15
     - 4.50
   * - whole bench
     - 60.08
     - 11.23

The same decks run about 5 to 6 times slower here. The ring bench at the same corner took 4.8 to 5.3 minutes a temperature alone. The closed run at one corner took over the specification's 30 minutes, and the CI of commit b1a3e60 took 114.5 minutes in all, against the 75-minute aim, so the bench now runs the specification's two runs in its place (section "Results of the two runs").
