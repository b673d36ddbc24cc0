Loop bench
==========

The loop bench (``benches/loop.py``) runs the whole loop on transistors at N = 12 with the controller RTL in ``d_cosim``, at one corner per call. It finds its own preset word in open-loop tuning runs, starts the closed loop from that word with a phase error of 3 ns, judges lock over 20 reference cycles, and then steps the reference frequency by 5000 ppm and records the phase error of the next 25 cycles. The same step is then run in the loop model, from the same word and from parameters measured by the bench itself at that corner.

Tuning runs
-----------

Each tuning run holds the ring at one code through the DAC, proportional path and output buffer, releases ``hold`` at 2 ns, measures the frequency from 16 to 44 ns, and then holds UP on from 46 ns and measures the frequency again from 52 ns. Zero-volt sources in series with the DAC and proportional path outputs give the ring current and the UP current. The first two runs are at band 7 and band 10 (fine 512), and secant steps over the whole code follow until the frequency lies within two fine codes of 600 MHz. The last run's code is the preset. Its frequency step with UP on is K_I · Ip, the figure that the spur formula needs.

Closed run
----------

Every code node, the divider and the output buffer are set at the DC point. The controller's reset state is the preset, the divider state is the one just after a ``div`` edge with the clock low (``benches/decks/divider_state.txt``, fractions of the supply), and the output buffer's latch holds the clock low. Without the divider state the deck found no DC point at ff and -40 °C, because the TSPC cells' dynamic nodes float while the clock is stopped.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 2 ns
     - ``rst_n`` released
   * - 3 ns
     - first reference edge
   * - 43 ns
     - ``hold`` released by the controller at the third reference edge
   * - 45 ns
     - reference edges from here on delayed by the phase shift
   * - 60 ns
     - ``en_cfg`` raised, ``pfd_en`` follows on the next falling reference edge
   * - first compared edge
     - 3 ns after a ``div`` edge, between 83 and 103 ns
   * - 16 cycles later
     - lock window of 20 cycles
   * - 36 cycles later
     - reference period shorter by 5000 ppm from this edge on, 25 cycles recorded

Because the divider state is fixed, its first edge after release comes on the eleventh clock edge. The bench takes that edge from the last tuning run, which starts from the same output buffer state, shifts it by the controller's release delay, and sets the reference phase from it. The printed initial phase error is measured in the closed run, and a run that starts with less than 2 ns fails.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - locked
     - 1 when all 20 cycles of the lock window lie within 150 ps and the output frequency is within 0.05 % of 600 MHz
   * - static_phase_error_ps
     - magnitude of the mean phase error over the lock window
   * - spur_run_dbc
     - largest reference spur of the output edges in the lock window
   * - spur_mismatch_dbc
     - 20 · log10(K_I · Ip · Δt) with Δt the largest PFD to BBPD zero offset of 16 fixed-seed mismatch samples of the detectors at the corner
   * - spur_dbc
     - the worse of the two spurs
   * - power_mw
     - supply power over the lock window, into 200 fF
   * - step_peak_ps
     - largest phase error in the 25 cycles after the step, less the static error
   * - step_error_pct
     - largest difference between the transistor and model trajectories, in percent of the transistor peak
   * - tune_minutes, closed_minutes, mismatch_minutes, model_minutes, loop_minutes
     - minutes of each part and of the whole bench

The step is large enough that the phase response, about 400 ps, stands well clear of the bang-bang limit cycle of a few tens of picoseconds. The model's parameters are taken from the tuning runs: the ring's current, voltage and frequency with and without UP, a DAC line fitted through the tuning currents with a band worth 768 fine codes, and α from the UP current over the DAC current. The detector overlap is the time per cycle that UP and DN are both on in the lock window. Only the corner's own temperature is measured, so its curves stand in at the other temperatures of the schema and are listed in the parameter file under ``copied_temps``.

DC point at the crossings
-------------------------

``python3 benches/loop_op.py`` runs the DC point of the closed deck, outside sign-off, at tt, ss and ff, 1.14 and 1.26 V, -40 and 125 °C, each at bands 4, 7 and 12. Every one of the 36 points converges by gmin stepping.
