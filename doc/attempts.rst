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

The per-N factor of attempt 3 would bring the loaded word within about 1 %. That is an estimate and was not built, because attempt 4 meets the row with the simpler scaling.
