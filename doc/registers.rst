Registers
=========

The register block of ``fostile_logic`` is an APB slave at ``pclk``. Every register is 32 bits wide at a word-aligned byte address on the 8-bit ``paddr``. CTRL, CMD and STATUS complete in their access phase. A read of LIVE, STATE, WORD or STEP holds ``pready`` low while the entry is fetched from ``clk_ref`` (see Clock crossing), 60 to 90 ns with ``pclk`` at 100 MHz. The same map is kept for the testbenches and the driver in ``tb/regmap.py``.

Map
---

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 72

   * - Address
     - Name
     - Access
     - Fields
   * - 0x00
     - CTRL
     - read, write
     - ``n`` [3:0], division ratio 6 to 12, reset 12. ``prop_sel`` [6:4], proportional fraction α = 0.15 + 0.05 · prop_sel, 3 to 7, reset 3. Settings 0 to 2 are refused (see Errors), because they miss the bandwidth or peaking row at some corner (``doc/model.rst``).
   * - 0x04
     - CMD
     - write
     - ``start`` [0] restarts the start-up sequence with a full band search. ``search`` [1] reruns the band search for every N and replaces the stored words and band steps. Writing 1 requests the command, and reads return 0.
   * - 0x08
     - STATUS
     - read
     - ``lock`` [0], ``lol`` [1] loss of lock, ``ref_lost`` [2], ``cal_fail`` [3], ``busy`` [4] start-up or search in progress, ``pending`` [5] a write to CTRL or CMD not yet taken by the controller, ``good`` [6] the frequency is good at the N that the controller has taken (``doc/controller.rst``).
   * - 0x0C
     - LIVE
     - read
     - ``word`` [9:0] undithered fine word, ``band`` [19:16], ``n`` [27:24] ratio applied.
   * - 0x10
     - STATE
     - read
     - ``state`` [3:0] sequencer state, ``prop_sel`` [6:4] applied, ``watchdog`` [15:8] hold reapplications since the last start, saturating at 255.
   * - 0x20 + 4 · (N - 6)
     - WORD6 to WORD12
     - read
     - Stored word of ratio N: ``fine`` [9:0], ``band`` [19:16], ``valid`` [31].
   * - 0x40 + 4 · k
     - STEP0 to STEP14
     - read
     - Band step S between band k and band k + 1 in fine codes: ``step`` [9:0], ``valid`` [31].

A search requested during start-up or a search runs once the loop has closed, and in the failed state it restarts the whole sequence. The sequencer states in STATE are 1 bias settling, 2 release of ``hold``, 3 band search, 4 closing the loop, 5 running, 6 scaling a stored word for an N step and 7 calibration failed.

Errors
------

``pslverr`` is asserted in the access phase, and the access changes no register, for:

* an address outside the map or not word-aligned,
* a write to a read-only register,
* a write to CTRL with ``n`` outside 6 to 12 or ``prop_sel`` below 3,
* a read of LIVE, STATE, WORD or STEP whose fetch has not returned within 256 ``pclk`` cycles, because ``clk_ref`` has stopped.

Clock crossing
--------------

CTRL and the commands reach ``clk_ref`` through a toggle handshake. A write is held in CTRL and sent as one payload with any requested command when no transfer is in flight. The payload then stays unchanged until the controller's acknowledgement returns through a two-flop synchroniser, so no multi-bit value is sampled while it changes. While the reference is lost, ``clk_ref`` stops and a write stays pending (``STATUS.pending``) until the reference returns.

STATUS bits are single flags, each taken through its own two-flop synchroniser. The controller clears ``good`` at the edge at which it takes a new N, and that edge also returns the acknowledgement. The two cross to ``pclk`` through separate synchronisers and may arrive a cycle apart, so ``pending`` stays set one ``pclk`` cycle after the acknowledgement. A read that shows ``good`` with ``pending`` low therefore shows good at the N of CTRL. ``ref_lost`` comes from the monitor clocked by ``div`` and reads correctly while ``clk_ref`` has stopped. LIVE, STATE, WORD and STEP are fetched on request. The setup phase of such a read starts a fetch of its entry: the index is held at ``pclk`` and a toggle crosses to ``clk_ref``, where the entry is taken into an 18-bit register and a second toggle returns. The index and the entry are each stable while the other domain samples them. The access phase waits with ``pready`` low until the return has passed its synchroniser, two synchroniser delays in each domain. While the reference is lost ``clk_ref`` has stopped, so a fetch never returns. After 256 ``pclk`` cycles the read completes with ``pslverr`` and reads 0, and STATUS still reads correctly. A fetch that is still in flight from such a read is finished before the next one starts.
