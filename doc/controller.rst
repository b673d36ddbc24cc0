Controller
==========

The controller (``rtl/``) runs at ``clk_ref``. It takes the bang-bang decision ``early`` through a two-flop synchroniser and integrates it into a 22-bit accumulator, 10 integer bits that form the fine word and 12 fractional bits. A first-order error-feedback ΔΣ modulator adds the carry of the fractional bits to the fine word each cycle, and a thermometer decoder turns the band into ``band_t``.

The logic exists in two tops that share the integral path, the ΔΣ modulator and the synchronisers. ``fostile_logic`` is the whole controller: band search, word scaling, recentring, lock and lost-reference detection, the start-up sequencer with its watchdog and the APB register block (``doc/registers.rst``). ``fostile_ctrl`` is the loop core alone with its words taken from configuration inputs. The closed loop on transistors runs it inside ngspice through ``d_cosim`` and Icarus (``benches/ctrl_cosim.py``), preset to the code that the bench measured at the corner.

Ports of fostile_logic
----------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Meaning
   * - clk_ref
     - 1
     - in
     - reference clock from ``refbuf``
   * - rst_n
     - 1
     - in
     - asynchronous power-on reset, released through two flops at each clock
   * - early
     - 1
     - in
     - BBPD decision, 1 when the ``div`` edge came first
   * - div
     - 1
     - in
     - divided oscillator, a clock that runs without the reference
   * - pclk, presetn, psel, penable, pwrite, paddr, pwdata
     - 1, 1, 1, 1, 1, 8, 32
     - in
     - APB slave
   * - prdata, pready, pslverr
     - 32, 1, 1
     - out
     - APB slave
   * - band_t
     - 15
     - out
     - thermometer band code
   * - fine
     - 10
     - out
     - fine word after ΔΣ
   * - prop_sel
     - 3
     - out
     - proportional fraction, α = 0.15 + 0.05 · prop_sel
   * - n
     - 4
     - out
     - division ratio, launched on the falling edge of ``clk_ref``
   * - pfd_en
     - 1
     - out
     - PFD enable, launched on the falling edge and forced low while the reference is lost
   * - hold, holdb
     - 1, 1
     - out
     - ring hold and its complement
   * - word, band
     - 10, 4
     - out
     - undithered integer part of the accumulator and the live band
   * - lock, lol, ref_lost, cal_fail, busy
     - 1 each
     - out
     - lock, loss of lock, lost reference, calibration failure, start-up or search in progress

Ports of fostile_ctrl
---------------------

``fostile_ctrl`` has the same ``clk_ref``, ``rst_n``, ``early`` and loop outputs, and an ``acquire`` output that shows the gear. Its words come from inputs that must be synchronous to ``clk_ref``: ``n_cfg`` (clamped to 6 to 12), ``band_cfg`` and ``fine_cfg`` (loaded after reset and at every ratio change), ``prop_sel_cfg``, ``hold_cfg`` and ``en_cfg``. The reset state of its band and fine word are the parameters ``BAND_RESET`` and ``FINE_RESET`` (band 0 and code 512 by default), so that the DC point of a transistor deck already has the preset codes.

Start-up sequencer
------------------

After reset the ring is held and the sequencer counts 512 reference cycles (10.2 µs) for the bias and the DAC's filtered ``vbp`` to settle. The DAC shorts its ``vbp`` filter for 65 to 180 µs after power-up, so the DAC current is then within 1.5 % of its final value (``doc/jitter.rst``). It then releases ``hold`` with the DAC at band 0, code 512, and waits until the lost-reference monitor has seen the reference for 32 edges, which also shows that ``div`` runs. The band search follows for every N, and the loop is closed at the ratio in CTRL (12 after reset). ``busy`` is high from reset until the loop is closed.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - hold
     - pfd_en
     - Leaves when
   * - bias
     - 1
     - 1
     - 0
     - 512 cycles have passed
   * - release
     - 2
     - 0
     - 0
     - the reference is seen at ``div``
   * - search
     - 3
     - 0
     - 0
     - every word is found, or the reference is lost (back to release)
   * - close
     - 4
     - 0
     - 0
     - at once, loading the word
   * - run
     - 5
     - 0
     - 1
     - an N step, a search command or a sustained loss of lock
   * - scale
     - 6
     - 0
     - 1
     - the scaled word is ready, about 40 cycles
   * - fail
     - 7
     - 0
     - 0
     - a start or search command

The watchdog reapplies ``hold`` whenever 64 reference cycles pass without a ``div`` edge while the ring is released. The sequencer then starts again from the bias state. When the stored words are valid it reruns the search for the current N only, otherwise the search for every N. STATE counts these events.

Band search
-----------

The search runs with the loop open and the integral held. Each measurement sets a band and fine word, lets the ring settle for 32 cycles and counts ``div`` edges over a window of 1024 reference cycles (20.5 µs). With the divider at the target N, a count of 1024 is the target frequency. The ``div`` edges are counted at ``div`` by a gray counter, which is sampled at ``clk_ref`` through two flops and accumulated there, so the count is exact to within one edge at each end of the window.

The window is set by the word loaded at an N step, which must be within about 2 MHz. One count is 1/1024 of the frequency, 0.59 MHz at 600 MHz and 0.29 MHz at 300 MHz. A loaded word combines two stored words, and so errs by up to 1.2 MHz. A window of 512 cycles would give 2.3 MHz.

For each N the search first finds, with the fine word at 512, the lowest band that reaches the target. It then bisects the fine word in that band and in the band below, and keeps the word nearer to code 512. The two words give equal counts in adjacent bands, so their difference is the band step S between them. A search takes about 24 measurements for each N.

Once every N has a word, the search measures S for every other boundary that the live word can reach through temperature. The bias current drifts by about ±25 % from -40 to 125 °C, and the loop moves the word against it, so the boundaries from 3/4 of the lowest stored DAC current to 4/3 of the highest are measured. For each, the count at code 96 of the upper band is taken, with the divider at 6 for the finest resolution, and the equal count is bisected in the lower band. The whole search took about 294,000 reference cycles (5.9 ms) in the logic bench.

Calibration fails, ``cal_fail`` is set and the loop stays open, when no band reaches an N or when a band step exceeds 900 codes. The search still finishes every N, so WORD and STEP show what was found.

N steps and word scaling
------------------------

A write of N in CTRL while the loop runs starts an N step. The stored word of the new N was found at the temperature of band search, and the DAC current of a fixed word has drifted with the bias since then. The live word has drifted in proportion, so the new word is scaled by the ratio of the live word's DAC current to that of the stored word of the present N. Currents are counted in fine LSB, I = 1536 + 768 · band + fine. The DAC's base is 192 cells and a band unit 96 cells, all 1.8 µm wide and 1 µm long, and a fine LSB is an eighth of a cell, so both counts are exact. The controller takes them from ``rtl/dac_pkg.sv`` (``BASE`` and ``BAND_UNIT``). ``tests/test_dac_law.py`` computes them from the devices of ``spice/dac.sp`` and fails when the package or the logic bench's parameters part from the netlist. The model bench's characterisation (``model/characterise.py``) measures the base as ``i_base`` / ``i_lsb`` and the band unit as ``i_band`` / ``i_lsb``, with ``i_lsb`` taken from the step to fine word 1023 of band 0, which includes the stacked cells of the three lowest bits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Base, measured (LSB)
     - Band unit, measured (LSB)
   * - tt_1v20_27c
     - -40 °C
     - 1541.3
     - 768.2
   * - tt_1v20_27c
     - 27 °C
     - 1540.1
     - 768.1
   * - tt_1v20_27c
     - 125 °C
     - 1539.3
     - 768.0
   * - ss_1v14_125c
     - -40 °C
     - 1542.9
     - 768.2
   * - ss_1v14_125c
     - 27 °C
     - 1541.3
     - 768.1
   * - ss_1v14_125c
     - 125 °C
     - 1540.2
     - 768.0
   * - ff_1v26_m40c
     - -40 °C
     - 1540.4
     - 768.2
   * - ff_1v26_m40c
     - 27 °C
     - 1539.4
     - 768.1
   * - ff_1v26_m40c
     - 125 °C
     - 1538.8
     - 767.9

The measured base lies 2.8 to 6.9 LSB above the drawn 1536, within 0.4 %, and the band unit within 0.2 LSB of 768. Before the base was drawn at the cells' width, the controller took 2168 LSB where the same measurement gave 1793 to 1817. The figures come from ``signoff sim -j 3 signoff/fostile.toml model --corner C`` at each corner (commit aa76477, schematic DAC, extracted ring core).

The scaling is done in about 40 cycles. The live word is first carried into the band of the present N's stored word with the measured steps S. Its difference from that stored word is multiplied by the new N's stored current and divided by the present one, by a restoring divider of 30 steps, and added to the new N's stored word. The result is moved to the band that puts it inside the recentring thresholds. The ratio is then launched on a falling edge and the word loaded at the next rising edge, at which the divider starts the new ratio. The integral enters the acquisition gear at every N step.

At one temperature the scaled word is only as good as the two stored words, about 0.2 % of frequency at worst. After a large temperature change since band search it can be up to about 8 % off, because the ring's f-I curve does not move by one ratio over the range of currents. The acquisition gear, 8 codes a cycle at N = 12 and 4 at N = 6, removes that within 2.5 µs.

A search rerun after a loss of lock changes only the live word. The stored words and their band steps stay the set found together, so the scaling ratio still compares like with like.

Recentring
----------

In the running state the undithered integer word is compared each cycle with 512 + S/2 + 32 and 512 - S/2 - 32, where S is the measured step to the band above or below. Above the upper threshold the band steps up and the accumulator is offset by -S, below the lower one the band steps down and the accumulator is offset by +S. The fraction is kept, and the band and fine word change at the same clock edge, so the frequency moves only by the error of the measured S, which stays within 24 codes in the logic bench, and no cycle slips. The word lands at least 32 codes inside the opposite threshold. No band is stepped across a boundary whose S was not measured, nor beyond band 0 or 15.

Lock and loss of lock
---------------------

The lock detector works on windows of 256 reference cycles while the loop runs. A window is good when the integral is in its tracking gear, the synchronised decision has reversed at least 8 times and the ``div`` edges in the window number 256 ± 1. Lock is flagged after 2 good windows in a row.

A window is bad when its ``div`` edges differ from 256 by more than one, which means a cycle has slipped, or when a run of 4096 equal decisions has been seen. At the tracking step that is a run in which the integral moved by 64 codes without reaching the phase, which no temperature ramp within the specification gives. A bad window clears lock and, if lock was set, flags loss of lock. Four bad windows in a row flag loss of lock and rerun the search for the current N. ``lol`` stays set until lock is found again. A window with few reversals but no slip or long run clears neither flag, so the run of equal decisions after a recentring with a slightly wrong S does not drop lock.

Lost reference
--------------

The lost-reference monitor is clocked by ``div``. A three-bit counter at ``clk_ref`` changes its top bit every four reference edges, and the monitor takes that bit through two flops. When 32 ``div`` edges pass without a change the flag is set, and it clears after 8 changes, 32 reference edges. The flag is set asynchronously by reset and whenever ``hold`` is asserted, because ``div`` stops then, and it therefore reads as lost at power-up until the ring runs and the reference has been seen.

``pfd_en`` is the registered enable gated by the flag, so it falls as soon as the flag is set even though ``clk_ref`` has stopped. The integral holds because its clock has stopped, and it stays held (``run`` low) until the synchronised flag has cleared. The PFD is then enabled again on a falling edge and the integral restarts in the acquisition gear. A search that is interrupted by a lost reference starts again once the flag has cleared.

Integral gain
-------------

The step is K_i in units of 2^-12 of a fine code. It is set for each N, because the fine LSB is a larger share of the frequency at N = 6. The acquisition gear uses 512 times the tracking step (``GEAR_SHIFT`` = 9).

The package ``integral_pkg`` (``rtl/integral_pkg.sv``) holds the integral path's parameters: ``FRACTION``, ``GEAR_SHIFT``, ``REVERSALS``, ``RUN_LIMIT`` and the function ``k_track`` that gives the tracking step for each N. Both tops and ``integral_path`` take them from there, and the model's copy of the integral path (``model/integral.py``) reads the same file, so ``fostile_ctrl`` in the transistor loop bench runs the product's gears. Every list of RTL sources puts the package first, because Icarus needs a package ahead of the modules that import it.

.. list-table::
   :header-rows: 1

   * - N
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
   * - Tracking step
     - 32
     - 37
     - 43
     - 48
     - 53
     - 59
     - 64
   * - Acquisition step
     - 16384
     - 18944
     - 22016
     - 24576
     - 27136
     - 30208
     - 32768

At N = 12 the tracking step is 1/64 of a code, about 1.25 kHz a cycle at 600 MHz. The acquisition step is 8 codes a cycle there and 4 at N = 6. It is sized for the error of a scaled word after an N step. The ring's f-I curve moves with temperature by different amounts at low and high current, so a word stored at band search and scaled by one current ratio can be up to about 8 % of frequency off after the whole temperature range (the model at every corner). That is about 600 codes at N = 12, which 8 codes a cycle remove in 1.5 µs. The table scales with N. With a fixed-current LSB and κ near 0.7 the LSB's share of frequency goes closer to (N/12)^1.4, so the table is to be refitted from the model once the model takes the measured DAC and ring.

The integral starts in the acquisition gear after reset, after every ratio change (also while lock is flagged) and whenever the PFD is disabled or the ring is held. It changes to the tracking gear on the sixth reversal of the synchronised decision, and a run of more than 32 equal decisions clears the count. At the change the accumulator takes the midpoint of its values at the last two reversals. The integral holds while ``pfd_en`` is low or ``hold`` is high. A recentring offset moves the stored midpoint with the accumulator.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Test
     - Command
     - What it checks
   * - reset test
     - ``python3 tb/reset_test.py``
     - Both tops in Icarus from unknown inputs through reset, release, start-up and register accesses, counting output bits that are ever unknown (``reset_unknown_outputs``). ``fostile_logic`` runs with a window of 64 cycles and a bias count of 16 so that the test reaches the search.
   * - gain test
     - ``python3 tb/gain_test.py``
     - ``fostile_ctrl``: integral steps and gears at every N, ratio launch, saturation, dither and band code
   * - integral parameters
     - ``python3 -m pytest -q tests/test_integral_params.py``
     - both tops elaborated in Icarus (``tb/integral_params_test.sv``) with each one's ``FRACTION``, ``GEAR_SHIFT``, ``REVERSALS``, ``RUN_LIMIT`` and tracking step at every N, held equal to each other and to ``model/integral.py``
   * - monitor test
     - ``python3 tb/monitor_test.py``
     - the ``div`` edge counter at ratios above and below one, and the lost-reference flag's setting by reset, hold and a stopped reference and its clearing after the reference returns
   * - logic bench
     - ``python3 tb/logic_bench.py``
     - ``fostile_logic`` under cocotb, closed around the loop model's harness (``model/harness.py``), and the reset test. It prints ``failures``, ``cases`` and ``reset_unknown_outputs``, and fails when a simulation cannot run.

The logic bench runs the model with parameters of its own (``tests/cases/logic_params.py``): a power-law ring and a DAC with the real DAC's base of 1536 LSB and band of 768 LSB, whose currents rise by 0.25 %/K while the ring at a fixed current slows by 0.1 %/K. Each case starts from reset unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - register_block
     - reset value of CTRL, ``pslverr`` and no change for N of 0, 5, 13 and 15, an unmapped address and a write to STATUS, a legal write applied
   * - cold_start
     - every N's stored word within 1.2 MHz of N · 50 MHz and inside the recentring thresholds, the steps on both sides of every stored band, every step within 24 codes of the model's, lock at N = 12 with the phase error below 300 ps
   * - n_steps
     - N from 12 to 6 and back: the loaded word within 2 MHz, the phase error within 1 ns from 3 µs on, no loss of lock, lock again
   * - lock_loss_rerun
     - a 60 K jump of the die temperature: loss of lock flagged, the search rerun for the current N, lock again, the stored words unchanged, then a step to N = 6 with the word within 2 MHz
   * - temperature_ramp
     - 27 to -40 to 125 °C at 25 °C/ms, five times the specification's rate: recentring, no loss of lock, lock held, the phase error within 1 ns, then a step to N = 6 at 125 °C, 98 K from band search, with the word within 2 MHz
   * - lost_reference
     - reference lost in lock: flag within 200 cycles, ``pfd_en`` and ``lock`` low, STATUS shows it, the word held, the flag still set 5 edges after the return and clear within 300, lock again without a search
   * - power_up_without_reference
     - reset with no reference: flag set, ring held, PFD off, STATUS shows it; then calibration and lock once the reference comes
   * - calibration_out_of_range
     - a ring 30 % slow, which cannot reach 600 MHz: ``cal_fail``, loop open, STATUS shows it, no word for N = 12 and a word for N = 6
   * - calibration_wide_step
     - a band step of 960 codes: ``cal_fail`` and the loop open
   * - reset_mid_run
     - reset in lock: ring held, PFD off, flags reset at once, then calibration and lock again
   * - watchdog
     - a ring that stays still at its first release: ``hold`` reapplied, calibration and lock after the second release, a watchdog count of one
