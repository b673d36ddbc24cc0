Controller
==========

The controller (``rtl/``) runs at ``clk_ref``. It takes the bang-bang decision ``early`` through a two-flop synchroniser, or the PFD's sign while the PFD's pulses are long (``rtl/phase_decision.sv``), and integrates that decision into a 22-bit accumulator, 10 integer bits that form the fine word and 12 fractional bits. A first-order error-feedback ΔΣ modulator adds the carry of the fractional bits to the fine word each cycle, and a thermometer decoder turns the band into ``band_t``.

The logic exists in two tops that share the integral path, the ΔΣ modulator and the synchronisers. ``fostile_logic`` is the whole controller: band search, word scaling, recentring, lock and lost-reference detection, the start-up sequencer with its watchdog and the APB register block (``doc/registers.rst``). ``fostile_ctrl`` is the loop core alone with its words taken from configuration inputs. The closed loop on transistors runs it inside ngspice through ``d_cosim`` and Icarus (``benches/ctrl_cosim.py``), preset to the code that the bench measured at the corner.

Structure
---------

``fostile_logic`` keeps one function a file. Its top holds the synchronisers, the ``div`` edge counter, the integral path and one cycle count that the functions below take in turn.

.. list-table::
   :header-rows: 1

   * - File
     - Function
   * - ``rtl/sequencer.sv``
     - start-up states, requests from the register block, watchdog, the source of the loaded word
   * - ``rtl/band_search.sv``
     - band search, band steps and the search rerun's walk
   * - ``rtl/word_table.sv``
     - stored words and band steps, the steps beside one band, word scaling at an N step (``drift_weight``)
   * - ``rtl/recentring.sv``
     - live band, its thermometer code and the recentring offset
   * - ``rtl/lock_detect.sv``
     - lock windows, loss of lock, ``good`` and ``clk_en``
   * - ``rtl/ref_monitor.sv``
     - lost-reference flag at ``div``
   * - ``rtl/apb_regs.sv``
     - APB register block at ``pclk``
   * - ``rtl/entry_fetch.sv``
     - the ``clk_ref`` side of a table read, one entry captured on request
   * - ``rtl/integral_path.sv``, ``rtl/delta_sigma.sv``, ``rtl/phase_decision.sv``
     - integral path, shared with ``fostile_ctrl``

The bias wait, the search's settling and counting window and the lock and ``good`` windows never run at once, so they share an 11-bit count of reference cycles. It restarts at a command, at a watchdog event and whenever the loop is unsettled, and the lock and ``good`` windows are its low 8 and 4 bits. The search's walk and its bisection share their bracket registers, because a rerun walks before it bisects and a full search never walks. Word scaling and the band walk before it share one band and one value register. The scaling, the search's probe and the recentring each need the measured steps to the bands above and below one band, and they never run at once, so the table gives those two steps for one band only, chosen by the scaling and search states. The edge counts of the lock and ``good`` windows are kept modulo 1024 and 64, above the most edges that a ring within the DAC's range gives in 256 and 16 cycles.

The register block reads WORD, STEP, LIVE and STATE one entry at a time. A read starts a request across the crossing, ``entry_fetch`` captures that entry at ``clk_ref`` and acknowledges it, and ``pready`` waits for the acknowledgement (``doc/registers.rst``). No copy of the table is kept at ``pclk``.

The search, the table with its scaling, the live band with its thermometer code and the capture of a fetched entry take their clocks through latch-based clock gates (``rtl/gated_clock.sv``). Each gate is enabled only while its registers can change: the search from its start to its end, the table at a store, a clear or an N step, the live band at a load or a recentring step, the capture while a fetch is pending. In lock the integral path, the ``div`` count, the synchronisers, the cycle count, the lock detector and the sequencer are clocked at every reference edge, and ``pclk`` can stop between accesses. Outside a measurement the search holds its copies of the ``div`` count and the cycle count at zero, so that its window arithmetic does not switch in lock.

Generic synthesis of ``fostile_logic`` with Yosys (``read_slang`` of ``rtl/``, ``synth -flatten``) gives 883 flip-flops, 4 clock-gate latches and 9,431 generic cells. It gave 3 latches and 11,091 cells before the drift weights were built serially, the steps read once and the live band gated, and 1,489 flip-flops and 16,134 cells before the table mirror was removed, the counts shared and the word scaling made serial. The routed figures are the flow bench's (``doc/flow.rst``).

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
   * - up, dn
     - 1, 1
     - in
     - the PFD's outputs, taken at the falling edge of ``clk_ref``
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
   * - lock, good, lol, ref_lost, cal_fail, busy
     - 1 each
     - out
     - lock, frequency good at the requested N, loss of lock, lost reference, calibration failure, start-up or search in progress
   * - clk_en
     - 1
     - out
     - enable of the clock gate on ``clk_out``, registered at ``clk_ref`` and cleared at once by a lost reference

Ports of fostile_ctrl
---------------------

``fostile_ctrl`` has the same ``clk_ref``, ``rst_n``, ``early``, ``up``, ``dn`` and loop outputs, and an ``acquire`` output that shows the gear. Its words come from inputs that must be synchronous to ``clk_ref``: ``n_cfg`` (clamped to 6 to 12), ``band_cfg`` and ``fine_cfg`` (loaded after reset and at every ratio change), ``prop_sel_cfg``, ``hold_cfg`` and ``en_cfg``. The reset state of its band and fine word are the parameters ``BAND_RESET`` and ``FINE_RESET`` (band 0 and code 512 by default), so that the DC point of a transistor deck already has the preset codes.

Start-up sequencer
------------------

After reset the ring is held and the sequencer counts 512 reference cycles (10.2 µs) for the bias and the DAC's filtered ``vbp`` to settle. The DAC shorts its ``vbp`` filter until a timer started by the bias current runs out. After a fast supply ramp at the corners of the table in ``doc/jitter.rst``, the DAC current is within 1.5 % of its final value at the release of ``hold``. At the sf corner at 1.14 V and -40 °C the short does not conduct, and at ff and -40 °C with wcs passives the timer runs out during a 100 µs ramp; in both cases the DAC current is well below its final value at the release of ``hold``, which fails the 1.5 %, and it then settles through the filter alone. The sequencer then releases ``hold`` with the DAC at band 0, code 512, and waits until the lost-reference monitor has seen the reference for 32 edges, which also shows that ``div`` runs. The band search follows for every N, and the loop is closed at the ratio in CTRL (12 after reset). ``busy`` is high from reset until the loop is closed.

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
     - every word is found (the rerun's one word), or the reference is lost (back to release)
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

The watchdog reapplies ``hold`` whenever 64 reference cycles pass without a ``div`` edge while the ring is released. The sequencer then starts again from the bias state. When the stored words are valid it reruns the search for the current N only, starting from its stored word, otherwise the search for every N. STATE counts these events.

Band search
-----------

The search runs with the loop open and the integral held. Each measurement sets a band and fine word, lets the ring settle for 32 cycles and counts ``div`` edges over a window of 1024 reference cycles (20.5 µs). With the divider at the target N, a count of 1024 is the target frequency. The ``div`` edges are counted at ``div`` by a gray counter, which is sampled at ``clk_ref`` through two flops and accumulated there, so the count is exact to within one edge at each end of the window.

The window is set by the word loaded at an N step, which must be within about 2 MHz. One count is 1/1024 of the frequency, 0.59 MHz at 600 MHz and 0.29 MHz at 300 MHz. A loaded word combines two stored words, and so errs by up to 1.2 MHz. A window of 512 cycles would give 2.3 MHz.

For each N the search first finds, with the fine word at 512, the lowest band that reaches the target. It then bisects the fine word in that band and in the band below, and keeps the word nearer to code 512. The two words give equal counts in adjacent bands, so their difference is the band step S between them. A search takes about 24 measurements for each N.

Once every N has a word, the search measures S for every other boundary that the live word can reach through temperature. The bias current drifts by about ±25 % from -40 to 125 °C, and the loop moves the word against it, so the boundaries from 3/4 of the lowest stored DAC current to 4/3 of the highest are measured. For each, the count at code 96 of the upper band is taken, with the divider at 6 for the finest resolution, and the equal count is bisected in the lower band. The whole search took about 294,000 reference cycles (5.9 ms) in the logic bench.

Calibration fails, ``cal_fail`` is set and the loop stays open, when no band reaches an N or when a band step exceeds 900 codes. The search still finishes every N, so WORD and STEP show what was found.

Search rerun
------------

A rerun finds the word of the present N again without leaving its neighbourhood. It follows four bad lock windows in a row, and a watchdog event or a lost reference once calibration has finished. A search command still runs the full search above. The loop is opened with the integral held, and the rerun walks from the word in force, or from the stored word of the present N after a watchdog event or a lost reference. Every probe is a measurement as in the band search, 32 cycles of settling and a window of 1024 cycles.

The first probe, at the start word, gives the direction, and the second is 16 codes further on. From then on each step is sized from the counts gained since the start. The codes walked so far are halved or doubled until the expected gain is the largest that stays short of the goal, or, once the goal is within 2 counts, the smallest that reaches it. A walk that has gained fewer than 4 counts doubles its step instead. Steps are at most 512 codes. A probe outside the recentring thresholds is moved to the next band by the measured step S, so the walk crosses bands as recentring does. The ring therefore approaches the goal from its own side, and only the last step of the walk crosses it, by about the error of one count.

The step that crosses brackets the goal, and the bracket is halved down to one code. The rerun ends at the lowest word found to reach the goal, which is loaded when the loop closes. When the walk reaches code 0 of band 0 or code 1023 of band 15 short of the goal, ``cal_fail`` is set. The stored words and steps are not changed.

In the logic bench's ``rerun_walk`` case (``python3 tb/logic_bench.py`` on the RTL with the shared cycle count and the clock gates, RTL with the bench's made-up loop), a 60 K fall of the die temperature in lock at N = 6 left the word 5.56 % slow. The rerun took 10,624 cycles, and the ring ran at most 100.03 % of the target, 0.09 MHz above it. The full search that a rerun ran before started at band 8, code 512, near 1.95 times the target at N = 6.

N steps and word scaling
------------------------

A write of N in CTRL while the loop runs starts an N step. The stored word of the new N was found at the temperature of band search, and the word that holds each N has moved with temperature since then. The live word shows how far the present N has moved. The other N move by different amounts, because the ring's f-I curve does not move by one current ratio over its range. In the model's measured curves the word of N = 6 moves by 0.71 to 0.81 of the current that the word of N = 12 moves by from -40 to 125 °C, and that share stays nearly the same at every temperature in between. The move seen at the present N is therefore scaled by a weight for each N to give the move of the new N.

The weights are smaller in a slow ring, which needs more current for each N, so each weight is a straight line in the stored current of N = 12. In 1/1024 of the weight of N = 12 it is W + s · (I12 - 7500) / 65536, with I12 in fine LSB, evaluated in 12-bit arithmetic with a 13-bit slope (``drift_weight`` in ``rtl/word_table.sv``). The centre and the table are the package ``rtl/drift_pkg.sv``, which ``model/drift_weights.py`` generates.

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
   * - W
     - 771
     - 844
     - 908
     - 960
     - 996
     - 1014
     - 1024
   * - s
     - -1988
     - -1789
     - -1766
     - -1570
     - -1155
     - -500
     - 0

The script reads the model bench's parameter files of the three sign-off corners (``tests/cases/drift_params/``). For each corner and each search temperature (-40, 27 and 125 °C) it finds the stored words as band search does, with the band step S of that temperature, and takes I12 from them. The centre is the middle of the I12 found, rounded to 100 LSB. A least-squares line for each N relates the move of its word to the move at N = 12 over the step temperatures (-40, 0, 27, 60, 90 and 125 °C). Each line is then rounded and moved within ±4 of W and ±256 of s to the integers whose steps to and from N = 12 miss least, with the scaling computed as the logic does it. The script prints the loaded word's error for every pair of N at every corner and pair of temperatures, and the worst of them (``drift_error_pct``).

The table must be fitted again when the ring, the DAC's LSB or the DAC law of ``rtl/dac_pkg.sv`` changes. New parameter files are taken from ``signoff sim signoff/fostile.toml model --corner NAME`` at each corner (``params_NAME.json`` in the run folder, written before the loop jobs start) and replace those in ``tests/cases/drift_params/``. Then ``python3 -m model.drift_weights --write tests/cases/drift_params/params_*.json`` rewrites the package, and ``tests/test_drift_weights.py`` holds the package to the fit of the committed files.

Currents are counted in fine LSB, I = 1536 + 768 · band + fine, where 1536 is the base current of 192 DAC cells against 96 for a band unit of 768 LSB (``rtl/dac_pkg.sv``). The band search uses them to find the boundaries within reach of drift, and the scaling uses them for I12.

The DAC's base is 192 cells and a band unit 96 cells, all 1.8 µm wide and 1 µm long, and a fine LSB is an eighth of a cell, so both counts are exact. The controller takes them from ``rtl/dac_pkg.sv`` (``BASE`` and ``BAND_UNIT``). ``tests/test_dac_law.py`` computes them from the devices of ``spice/dac.sp`` and fails when the package or the logic bench's parameters part from the netlist. The model bench's characterisation (``model/characterise.py``) measures the base as ``i_base`` / ``i_lsb`` and the band unit as ``i_band`` / ``i_lsb``, with ``i_lsb`` taken from the step to fine word 1023 of band 0, which includes the stacked cells of the three lowest bits.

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

The scaling is done in about 40 cycles. The live word is first carried into the band of the present N's stored word with the measured steps S, one band a cycle. Meanwhile both weights are built, one radix-4 digit of I12 - 7500 a cycle for 8 cycles, so the walk takes at least 9 cycles. Each step adds 0, ±s or ±2s to a 12-bit sum and halves it twice, rounding down, so that after 8 steps the sum is s · (I12 - 7500) / 65536 rounded down, as ``drift_weight`` gives it. A full 13 by 16-bit multiplier took about 1,100 of the controller's cells. The word's difference from the present N's stored word is then multiplied by the weight of the new N, one bit of the weight a cycle (11 cycles), and divided by the weight of the present one by a restoring divider of 16 steps, and the quotient is added to the new N's stored word. The quotient stays below 2^16 while the new weight is less than twice the present one, which every pair of the table meets, so the division starts at bit 16 of the product. A larger quotient would saturate at 4095 codes, as one above 12 bits does. The result is moved to the band that puts it inside the recentring thresholds. The ratio is then launched on a falling edge and the word loaded at the next rising edge, at which the divider starts the new ratio. The integral enters the acquisition gear at every N step.

On the model's measured curves the loaded word lies within 0.42 % of the new target at every corner, for every pair of N, searched at -40, 27 or 125 °C and stepped at -40, 0, 27, 60, 90 or 125 °C (``python3 -m model.drift_weights tests/cases/drift_params/params_*.json``, ``doc/attempts.rst``). The ratio of DAC currents used before missed by up to 8.6 % after band search at the other temperature end. In the logic bench, with its made-up ring that follows the weights, the steps from 12 to 6 and back loaded words +0.69 % and -0.48 % off at 125 °C after band search at -40 °C, and +0.38 % and -0.26 % off at -40 °C after band search at 125 °C (``steps_after_warming`` and ``steps_after_cooling``, ``signoff sim signoff/fostile.toml logic`` at commit fd9fe3a, every case passed). The acquisition gear removes what is left within a few hundred nanoseconds.

A search rerun after a loss of lock changes only the live word. The stored words and their band steps stay the set found together, so the drift is still measured from one temperature.

Recentring
----------

In the running state the undithered integer word is compared each cycle with 512 + S/2 + 32 and 512 - S/2 - 32, where S is the measured step to the band above or below. Above the upper threshold the band steps up and the accumulator is offset by -S, below the lower one the band steps down and the accumulator is offset by +S. The fraction is kept, and the band and fine word change at the same clock edge, so the frequency moves only by the error of the measured S, which stays within 24 codes in the logic bench, and no cycle slips. The word lands at least 32 codes inside the opposite threshold. No band is stepped across a boundary whose S was not measured, nor beyond band 0 or 15.

Lock and loss of lock
---------------------

The lock detector works on windows of 256 reference cycles while the loop runs. A window is good when the integral is in its tracking gear, the synchronised decision has reversed at least 8 times and the ``div`` edges in the window number 256 ± 1. Lock is flagged after 2 good windows in a row.

A window is bad when its ``div`` edges differ from 256 by more than one, which means a cycle has slipped, or when a run of 4096 equal decisions has been seen. At the tracking step that is a run in which the integral moved by 64 codes without reaching the phase, which no temperature ramp within the specification gives. A bad window clears lock and, if lock was set, flags loss of lock. Four bad windows in a row flag loss of lock and rerun the search for the current N. ``lol`` stays set until lock is found again. A window with few reversals but no slip or long run clears neither flag, so the run of equal decisions after a recentring with a slightly wrong S does not drop lock.

An N step keeps lock. The windows start again at the ratio change, and a slip after the step is a bad window like any other, which clears lock and flags loss of lock. Lock is cleared when the sequencer leaves the running and scaling states, when ``hold`` is applied and while the reference is lost. So ``lock`` says that the loop has held its phase since it was last found, and ``good`` says that it runs at the requested N.

Frequency good and clock enable
-------------------------------

``good`` is judged on windows of 16 reference cycles, which start at every edge at which the frequency is not known and then follow one another. The frequency is not known while any of these holds:

* the sequencer is in another state than running (bias, release, search and its reruns, close, scaling, failed),
* the loop does not run (``pfd_en`` low, ``hold`` high or the synchronised lost-reference flag set),
* a word or a ratio is loaded, or the requested N differs from the applied N,
* the controller takes a request from the register block that carries a new N or a start or search command.

``good`` is cleared at the next ``clk_ref`` edge when one of them holds, when a 16-cycle window ends with a ``div`` count outside 15 to 17, when a lock window ends bad, and while the running count of the present lock window is off by more than one from the cycles it has run, which a slip leaves behind. It is set at the end of a 16-cycle window whose ``div`` count is 15 to 17 while the integral is in its tracking gear and none of these holds. The running count keeps a slip in the pull-in after the loop is closed from raising ``good`` once and dropping it again when that lock window ends. The output is the registered flag gated by the lost-reference flag, so it falls as soon as the monitor flags a lost reference, as ``lock`` does.

The tracking gear is entered only after six reversals of the bang-bang decision, and there the acquisition swing of at most 6 codes a cycle has been replaced by its midpoint, so the frequency is then within a few codes of the target. The window adds a check that no cycle has slipped. After an N step the ratio changes when scaling ends, about 40 cycles after the write is taken, and ``good`` follows once the integral has reached its tracking gear. In the driver bench (``python3 tb/driver_bench.py``, RTL with the loop model) the driver saw ``good`` 1.92 to 2.55 µs after the start of its CTRL write, against 10.24 µs at the earliest for a lock after two lock windows.

``clk_en`` is the enable of the glitch-free clock gate on ``clk_out``. It is a flop at ``clk_ref`` that takes the same next value as the flag of ``good``, so it rises and falls at the same ``clk_ref`` edge. Its asynchronous clear is the reset and the lost-reference flag, because ``clk_ref`` stops with the reference. It is a level in the ``clk_ref`` domain, and the gate must take it through its own synchroniser at ``clk_out``.

.. list-table::
   :header-rows: 1

   * - Event
     - clk_en
   * - reset, bias, release, band search, close
     - low
   * - end of the first 16-cycle window in the tracking gear after the loop is closed
     - rises
   * - a CTRL write with a new N taken by the controller
     - falls at that edge, about 40 cycles before the ratio changes
   * - end of the first 16-cycle window in the tracking gear after the new ratio and word are loaded
     - rises
   * - search command, start command, search rerun after a loss of lock, calibration failure
     - falls at the edge at which the command is taken or the state changes, and stays low until the loop is closed again
   * - a slip in a 16-cycle window or in the present lock window, or a bad lock window
     - falls at the window's end, or at once when the lock window's running count shows the slip, and rises again after a clean window in the tracking gear once the lock window with the slip has ended
   * - lost reference
     - falls asynchronously when the monitor sets its flag, 32 ``div`` edges after the reference stopped, and rises again only after a clean window once the flag has cleared and the integral has reached its tracking gear
   * - recentring of the band
     - stays high

While the reference is gone and before the monitor has flagged it, the integral holds because ``clk_ref`` has stopped, so the ring keeps the frequency of its last word.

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
     - 24
     - 28
     - 32
     - 36
     - 40
     - 44
     - 48
   * - Acquisition step
     - 12288
     - 14336
     - 16384
     - 18432
     - 20480
     - 22528
     - 24576

At N = 12 the tracking step is 3/256 of a code, 0.57 to 0.85 kHz a cycle at 600 MHz with the 48 to 72 kHz a code that the model bench's ramp runs measure over the corners. The acquisition step is 6 codes a cycle there and 3 at N = 6. It was first sized at 8 codes a cycle for the error of a word scaled by one current ratio after an N step, up to about 8 % of frequency after the whole temperature range, or about 600 codes at N = 12. The drift weights now keep the loaded word within 0.5 % in the model, 40 to 60 codes, which 6 codes a cycle remove within 10 cycles. The tracking step was 64 at N = 12 (5.33 N) until the model bench measured the proportional path's per-compare transfer itself (design review RV-10, RV-11). With that transfer, the loop's near-lock gain, the model bench peaked at up to 2.25 dB at ff (N = 7, 0.6 MHz), and its corner job alone on the same parameter file with another noise seed (the job of ``python3 -m benches.prop_sweep PARAMS --settings 3 --every-ratio --seed 2``) at 2.20 dB, over the specification's 2 dB, where the N = 6 to 12 spread of 1.25 to 2.25 dB at one corner is mostly the noise of a single run's estimate. The integral sets that peaking: at 4 N (3/4 of the old steps) the corner job on the model bench's parameter files of each corner, seeds 1 and 2 at ff and seed 1 at tt and ss, gave 1.07 to 1.63 dB and 0.93 to 1.56 dB at ff, 0.86 to 1.45 dB at ss and 0.84 to 1.36 dB at tt, with the bandwidth 3 to 6 % lower (1.48 to 1.65 MHz). Raising ``prop_sel`` to 4 instead gave 1.09 to 1.55 dB at ff, but it raises the charge at zero error with the proportional current, which the detector bench holds to 10 fC and which stood at 9.71 fC. The table scales with N. With a fixed-current LSB and κ near 0.7 the LSB's share of frequency goes closer to (N/12)^1.4, so the table is to be refitted from the model once the model takes the measured DAC and ring at every N.

The integral starts in the acquisition gear after reset, after every ratio change (also while lock is flagged) and whenever the PFD is disabled or the ring is held. It changes to the tracking gear on the sixth reversal of the synchronised decision, and a run of more than 32 equal decisions clears the count. At the change the accumulator takes the midpoint of its values at the last two reversals. The integral holds while ``pfd_en`` is low or ``hold`` is high. A recentring offset moves the stored midpoint with the accumulator.

Beyond half a reference period of phase error the bang-bang decision wraps, because the detector compares ``div`` with the nearer reference edge, and an integral that follows it runs the wrong way. The PFD keeps its state across that point. Its ``up`` and ``dn`` are taken by a flop at the falling edge of ``clk_ref``, half a period after the reference edge, where the PFD is idle in lock, and then by two flops at the rising edge, so that they reach the integral at the same age as the synchronised ``early``. While exactly one of them was high there, the decision is the PFD's (``dn`` high means the divider leads), the step is the acquisition step, and the integral returns to its acquisition gear with its reversal count cleared. Both high is the PFD's reset overlap of an edge at the sampling point and counts as idle. The lock detector counts reversals of the same decision.

In the model (``model/compare.py``, ``frequency_step`` on the parameter file of the typical corner in ``tests/cases/drift_params``, band 6, N = 12, acquisition gear, 500 cycles) a reference step of 8 % at ``prop_sel`` 1 and of 10 % at ``prop_sel`` 2 holds more than half a period for some cycles. With the PFD's sign the loop ends within 50 ps of lock; with the bang-bang decision alone it ends more than 1 ns off, the integral having run away (``tests/test_phase_decision.py``). CTRL accepts ``prop_sel`` 3 to 7 only, and no step in the model bench comes near half a period, because the loaded word of an N step is within 0.42 % of its target.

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
     - both tops elaborated in Icarus (``tb/integral_params_test.sv``) with each one's ``FRACTION``, ``GEAR_SHIFT``, ``REVERSALS``, ``RUN_LIMIT``, ``INTEGER``, the ``INTEGER`` and ``FRACTION`` of its ``delta_sigma`` and the tracking step at every N, held equal to each other and to ``model/integral.py``. A copy of the RTL with one of them changed must fail.
   * - phase decision
     - ``python3 -m pytest -q tests/test_phase_decision.py``
     - ``fostile_ctrl`` in Icarus (``tb/phase_decision_test.sv``) through 400 edges of random decisions, long UP and DN runs and reset overlaps, against ``model/integral.py`` edge by edge (a copy with UP and DN swapped in the decision must differ), and the model's steps of 8 and 10 % at ``prop_sel`` 1 and 2 with and without the PFD's sign
   * - monitor test
     - ``python3 tb/monitor_test.py``
     - the ``div`` edge counter at ratios above and below one, and the lost-reference flag's setting by reset, hold and a stopped reference and its clearing after the reference returns
   * - logic bench
     - ``python3 tb/logic_bench.py``
     - ``fostile_logic`` under cocotb, closed around the loop model's harness (``model/harness.py``), and the reset test. It prints ``failures``, ``cases`` and ``reset_unknown_outputs``, and fails when a simulation cannot run.

The logic bench runs the model with parameters of its own (``tests/cases/logic_params.py``): a power-law ring and a DAC with the real DAC's base of 1536 LSB and band of 768 LSB, whose currents rise by 0.25 %/K. The cases keep that ring at 27 °C and move it with temperature as the drift weights say (``drifting_ring`` in ``tb/logic_cases.py``). Its curve at another temperature draws the current of a DAC word moved by 1500 LSB from -40 to 125 °C at N = 12, and by the controller's weight of that at the other N. The weights are read from ``rtl/drift_pkg.sv`` and taken at the bench's N = 12 word of 41 °C, the middle of the range, so that a band search at either end misreads the ring's speed by the same amount. Each case starts from reset unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - register_block
     - reset value of CTRL, ``pslverr`` and no change for N of 0, 5, 13 and 15, an unmapped address and a write to STATUS, a legal write applied
   * - cold_start
     - every N's stored word within 1.2 MHz of N · 50 MHz and inside the recentring thresholds, the steps on both sides of every stored band, every step within 24 codes of the model's, lock at N = 12 with the phase error below 300 ps
   * - n_steps
     - N from 12 to 6 and back: the loaded word within 2 MHz, the phase error within 1 ns from 3 µs on, no loss of lock, lock held
   * - lock_loss_rerun
     - a 60 K jump of the die temperature: loss of lock flagged, the search rerun for the current N, lock again, the stored words unchanged, then a step to N = 6 with the word within 2 MHz
   * - rerun_walk
     - at N = 6, a 60 K fall of the die temperature: loss of lock, a rerun that never runs the ring further above the target than the larger of the start word's excess and 1.2 MHz, with its highest frequency in percent of the target, then lock again
   * - steps_after_warming
     - band search at -40 °C, a ramp to 125 °C at 25 °C/ms, then N from 12 to 6 and back: each loaded word within 1 % of its target, the phase error within 1 ns from 3 µs on, no loss of lock
   * - steps_after_cooling
     - the same from 125 °C to -40 °C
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
