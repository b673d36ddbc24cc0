Bring-up driver
===============

The bring-up driver (``driver/fostile.c`` and ``driver/fostile.h``) programs the register block of ``fostile_logic`` (``doc/registers.rst``). It reaches the bus only through callbacks that the caller supplies at init, and it waits only through a wait callback, so it runs unchanged on a processor and under the testbench. It is plain C that g++ compiles. ``make driver`` builds ``build/driver/libfostile.so`` with ``g++ -O2 -fPIC -shared -Wall -Wextra -Werror``.

Every function returns a result code. Each wait is a bounded count of polls, and a bad argument is returned before any bus access.

Callbacks
---------

The caller fills a ``struct fostile_bus`` with three callbacks and a context pointer that is passed back to each of them. A register is reached at ``base`` plus its offset in the map.

.. list-table::
   :header-rows: 1

   * - Callback
     - Arguments
     - Returns
   * - read32
     - context, address, pointer to the data
     - 0, or non-zero when the transfer failed (``pslverr``)
   * - write32
     - context, address, data
     - 0, or non-zero when the transfer failed (``pslverr``)
   * - wait
     - context, microseconds
     - 0, or non-zero when the wait could not be made

Functions
---------

.. list-table::
   :header-rows: 1

   * - Function
     - Arguments
     - Action
     - Results
   * - ``fostile_init``
     - handle, bus, base
     - sets up the handle with the default limits, with no bus access
     - ok, bad argument
   * - ``fostile_bring_up``
     - handle, N
     - writes N into CTRL (keeping ``prop_sel``), waits for the start-up band search and for lock at N
     - ok, timeout, calibration failed, reference lost, bus error, wait error, bad argument
   * - ``fostile_set_ratio``
     - handle, N
     - a DVFS step: refuses while busy or failed, writes N and waits for ``good`` at N
     - ok, busy, calibration failed, timeout, reference lost, bus error, wait error, bad argument
   * - ``fostile_search``
     - handle
     - writes ``CMD.search``, waits until the search has started and ended and lock holds at the N of CTRL
     - ok, calibration failed, timeout, reference lost, bus error, wait error, bad argument
   * - ``fostile_check``
     - handle
     - checks the running loop, waits through a lost reference and relock
     - ok, reference recovered, reference lost, calibration failed, timeout, bus error, wait error, bad argument
   * - ``fostile_status``
     - handle
     - the last STATUS read
     - register value
   * - ``fostile_reference_losses``
     - handle
     - lost references seen since init
     - count
   * - ``fostile_handle_size``, ``fostile_result_name``
     - none, result
     - size of the handle, name of a result
     - size, text

N outside 6 to 12, a null handle, a handle whose init failed and a null bus or callback are bad arguments.

.. list-table::
   :header-rows: 1

   * - Code
     - Result
     - Meaning
   * - 0
     - ok
     - lock and good at the requested N held for three polls in a row, or in a DVFS step read once with ``pending`` low
   * - 1
     - reference recovered
     - ``fostile_check`` saw the reference lost, and it returned and lock held again
   * - 2
     - bad argument
     - refused before any bus access
   * - 3
     - bus error
     - a read32 or write32 callback failed, and the driver stopped at that transfer
   * - 4
     - wait error
     - the wait callback failed
   * - 5
     - timeout
     - a poll bound ran out with the reference present
   * - 6
     - calibration failed
     - ``STATUS.cal_fail`` with ``busy`` low, the sequencer's failed state (7)
   * - 7
     - reference lost
     - ``STATUS.ref_lost`` stayed set for the reference bound
   * - 8
     - busy
     - ``fostile_set_ratio`` during start-up or a search, nothing written

Bring-up sequence
-----------------

After ``presetn`` and ``rst_n`` are released the sequencer settles the bias, releases the ring and runs the band search for every N on its own. ``fostile_bring_up`` is called once the handle is set up:

1. CTRL is read and written back with the new N, and the driver polls ``STATUS.pending`` until the controller has taken the write.
2. STATUS is polled while ``busy`` is high. ``cal_fail`` with ``busy`` low ends the call with calibration failed.
3. Once ``busy`` is low, lock is accepted when ``lock`` and ``good`` are high, ``lol`` is low and ``LIVE.n`` equals N at three polls in a row.

``fostile_search`` needs ``busy`` seen high at least once before it accepts lock, because ``busy`` rises about one reference cycle after the command is taken.

DVFS step
---------

``fostile_set_ratio`` reads STATUS once and refuses the step while ``busy`` or ``cal_fail`` is set. It then writes N into CTRL and reads STATUS back to back, with no wait between the reads, until it shows ``lock`` and ``good`` with ``pending``, ``lol``, ``busy``, ``ref_lost`` and ``cal_fail`` low. That read ends the call with ok. The controller keeps ``lock`` through a clean N step and clears ``good`` at the edge at which it takes the new N, and ``pending`` stays set until that has reached STATUS (``doc/registers.rst``), so ``good`` with ``pending`` low is good at the new N. LIVE is not read in this loop, because each LIVE read waits for its fetch from ``clk_ref`` and STATUS alone shows the end of the step.

The reads run back to back because the step is over in about 2 µs and the wait callback's unit is 1 µs. When one of ``lol``, ``busy``, ``ref_lost`` or ``cal_fail`` is read, or ``good`` has not come within ``step_polls`` reads, the call goes on as a bring-up does: it waits for ``pending`` to clear and then for lock and good with ``LIVE.n`` equal to N at three polls in a row, at ``poll_us`` intervals within ``lock_polls``. That covers a step that slipped and the search rerun that follows a loss of lock.

STATUS reads 0 for two ``pclk`` cycles after ``presetn`` is released, while its synchronisers fill. A ``fostile_set_ratio`` in that time does not see ``busy`` and waits for lock and good within the shorter lock bound, so after reset ``fostile_bring_up`` is the call to use.

Poll bounds
-----------

The bounds are in ``device->limits`` and may be changed after init. Polls made while ``STATUS.ref_lost`` is set count against the reference bound, and the others against the bound of the step. With the defaults every call therefore returns within about 17.7 ms of waits.

.. list-table::
   :header-rows: 1

   * - Limit
     - Default
     - Reason
   * - ``poll_us``
     - 10 µs
     - 500 reference cycles between polls of STATUS and LIVE
   * - ``step_polls``
     - 1000 reads
     - reads of STATUS without waits in a DVFS step, 30 µs at the testbench's APB of three 10 ns ``pclk`` cycles a read, against 1.7 to 2.1 µs to ``good`` in the driver bench
   * - ``command_polls``
     - 20 (200 µs)
     - a write is taken within a few reference cycles while the reference runs
   * - ``search_polls``
     - 1500 (15 ms)
     - a band search for every N took 5.9 ms in the logic bench
   * - ``lock_polls``
     - 50 (500 µs)
     - lock came within 100 µs of the loop closing or an N step in the logic bench
   * - ``reference_polls``
     - 100 (1 ms)
     - for each call, the time that the reference may stay away
   * - ``steady_polls``
     - 2
     - lock must hold at three polls in a row, 20 µs or about four lock windows

``fostile_bring_up``, ``fostile_search`` and ``fostile_check`` wait up to ``search_polls + lock_polls`` polls. ``fostile_set_ratio`` makes up to ``step_polls`` reads without waits and then waits up to ``command_polls`` polls for the write to be taken and ``lock_polls`` polls for lock and good, with the reference bound in each wait.

Lost reference and calibration failure
--------------------------------------

While the reference is lost ``STATUS.ref_lost`` reads correctly, a write stays pending and the loop is open. The driver keeps polling within the reference bound, counts the loss, and after the return waits for lock as usual. ``fostile_check`` then returns reference recovered. When the bound runs out it returns reference lost, and the caller checks again later. The flag is also set from reset until the ring first runs, so a flag seen with ``busy`` high at the first poll of a call is not counted as a loss.

Calibration failure is returned by every waiting call, and ``fostile_set_ratio`` returns it without a write. A search command in the failed state restarts the whole start-up sequence, so ``fostile_search`` is the retry.

Verification
------------

The driver bench (``tb/driver_cases.py``) loads the library through ctypes and runs it under cocotb against ``fostile_logic`` in Icarus, closed around the loop model as in the logic bench. It reuses the logic bench's ``Bench``, its case wrapper and its model parameters (``tests/cases/logic_params.py``). Each driver call runs in a thread made by ``cocotb.task.bridge``. The read32 and write32 callbacks run an APB transfer at ``pclk`` through ``cocotb.task.resume``, and the wait callback a timer, so simulation time advances only inside the callbacks. Every case powers up from reset.

All cases but ``bring_up_10`` build ``fostile_logic`` with a search window of 256 reference cycles (``SEARCH_WINDOW``) in place of 1024. That shortens a bring-up from 296,112 to 83,187 reference cycles, and ``bring_up_10`` keeps the full search so that the driver's bounds meet it.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Figures
   * - bring_up_6_step_up_down to bring_up_12_step_down_up
     - ``set_ratio`` during start-up returns busy after one STATUS read, then ``bring_up`` at N returns ok with lock and good (at the port and in STATUS), ``clk_en`` high, no ``lol``, ``busy`` and ``cal_fail`` low, N at the divider, in CTRL and in LIVE, the sequencer running, the phase error below 300 ps and the word within 2 MHz of N · 50 MHz
     - bring-up in 83,187 cycles (window 256) and 296,112 (window 1024)
   * - bring_up_6_step_up_down, bring_up_12_step_down_up
     - DVFS steps from 6 to 12 and back, and from 12 to 6 and back: ok with ``good`` and ``clk_en`` high at the return, ``lock`` never falling, no loss of lock, ``clk_en`` falling once before the ratio changes and rising once after it, the phase error within 1 ns from 3 µs after the ratio changed, the same lock state at the new N. The latency is the simulated time from the start of the CTRL write to the return of the call
     - in ``bring_up_6_step_up_down`` 6 to 12 in 1.92 µs (98 reference cycles) and 12 to 6 in 2.55 µs (130 cycles), in ``bring_up_12_step_down_up`` both steps in 2.22 µs (113 cycles)
   * - bring_up_9_lost_reference
     - reference stopped in lock and restored 1000 cycles later: ``check`` returns reference recovered with one loss counted, lock again with no search. Reference stopped for good: reference lost after 1 to 1.1 ms, STATUS shows it, and after the return ``check`` recovers
     - recovered in 3,023 cycles, gave up after 50,102
   * - bring_up_11_search
     - ``search`` writes the command, one search runs, ok with lock at 11 and a valid word for N = 11
     - 82,685 cycles
   * - calibration_failure
     - a ring 30 % slow (as in the logic bench): ``bring_up`` returns calibration failed, ``cal_fail`` set, loop open, STATE 7; ``set_ratio`` returns calibration failed without a write; ``search`` starts a new search and returns calibration failed again
     - 40,586 cycles to the first failure and 40,585 to the second
   * - bad_arguments
     - init with a null handle, null callbacks, an empty bus and a bus without write32; ``bring_up`` on a handle whose init failed; ``bring_up`` with N of 0, 5, 13, 15 and 2^32 - 1; ``set_ratio`` with 5 and 13; every function with a null handle. Each returns bad argument, and no callback, no ``psel`` and no wait is seen, and CTRL and CMD read back unchanged
     - 16 calls refused
   * - bus_error
     - base 0x80, outside the map: ``bring_up`` returns bus error after exactly one read, and CTRL is unchanged
     -

``tb/test_driver.py`` builds the library with ``make driver`` and runs every case through the cocotb runner, one test a case, failing when g++, Icarus or the library is missing. It also drives the driver against a scripted bus in Python, with no simulator, to count the polls at each bound and the reads of a DVFS step, and it checks that the bad-argument and bus-error cases fail on a driver copy with the N check or the read status removed. ``make test`` builds the library first. ``python3 tb/driver_bench.py`` runs the cases alone and prints ``failures`` and ``cases``, the latency of every DVFS step that ran, and, when both step cases ran, the worst as ``dvfs_latency_us``. A step case that failed or whose steps cannot be read makes it exit with an error. With ``--build`` it compiles ``driver/fostile.c`` into a folder of its own with the flags of ``make driver`` and runs that library.

Sign-off runs the two step cases as the command bench ``driver`` (``signoff/fostile.toml``), with no corners because no corner bears on RTL and the model. The row ``dvfs_latency`` holds ``dvfs_latency_us`` to 3 µs and ``driver_failures`` holds its failed cases to none. The other cases run in the tests.

The step latencies above come from the driver bench (``--build``, the two step cases) in the clean-clone ``.ci/run`` of commit 2766e00, on the RTL whose word scaling builds its drift weights one digit a cycle, so ``dvfs_latency_us`` was 2.55. The word scaling takes about 8 cycles more than with the whole product, and the steps moved from 2.40, 2.07, 2.07 and 1.74 µs in the run of commit 843fd71, by those cycles and by where the 16-cycle good windows and the driver's polls of STATUS fall. The bring-up and other figures come from ``python3 tb/driver_bench.py`` and ``python3 -m pytest tb/test_driver.py``, which took 2.4 and 2.5 minutes on one core beside other runs.
