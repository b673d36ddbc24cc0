Controller
==========

The controller (``rtl/``) runs at ``clk_ref``. It takes the bang-bang decision ``early`` through a two-flop synchroniser and integrates it into a 22-bit accumulator, 10 integer bits that form the fine word and 12 fractional bits. A first-order error-feedback ΔΣ modulator adds the carry of the fractional bits to the fine word each cycle, and a thermometer decoder turns the band into ``band_t``. In the closed loop on transistors the controller runs inside ngspice through ``d_cosim`` and Icarus (``benches/ctrl_cosim.py``).

Ports
-----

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
     - asynchronous assert, synchronous release
   * - early
     - 1
     - in
     - BBPD decision, 1 when the ``div`` edge came first
   * - n_cfg
     - 4
     - in
     - division ratio, clamped to 6 to 12
   * - band_cfg, fine_cfg
     - 4, 10
     - in
     - preset band and fine word, loaded after reset and at every ratio change
   * - prop_sel_cfg
     - 3
     - in
     - proportional fraction, α = 0.15 + 0.05 · prop_sel
   * - hold_cfg, en_cfg
     - 1, 1
     - in
     - ring hold request and PFD enable request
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
     - to ``prop``
   * - n
     - 4
     - out
     - to the divider, launched on the falling edge of ``clk_ref``
   * - pfd_en
     - 1
     - out
     - PFD enable, launched on the falling edge of ``clk_ref``
   * - hold, holdb
     - 1, 1
     - out
     - ring hold and its complement
   * - word, acquire
     - 10, 1
     - out
     - undithered integer part of the accumulator and the gear, for observation

The configuration inputs come straight from registers. They must be synchronous to ``clk_ref``; the APB block will provide that.

Integral gain
-------------

The step is K_i in units of 2^-12 of a fine code. It is set for each N, because the fine LSB is a larger share of the frequency at N = 6. The acquisition gear uses 64 times the tracking step.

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
     - 2048
     - 2368
     - 2752
     - 3072
     - 3392
     - 3776
     - 4096

At N = 12 the tracking step is 1/64 of a code, about 1.25 kHz a cycle at 600 MHz, and the acquisition step one code a cycle. The table scales with N. With a fixed-current LSB and κ near 0.7 the LSB's share of frequency goes closer to (N/12)^1.4, so the table is to be refitted from the model once the model takes the measured DAC and ring.

The integral starts in the acquisition gear after reset, after every ratio change (also while lock is flagged) and whenever the PFD is disabled or the ring is held. It changes to the tracking gear on the sixth reversal of the synchronised decision, and a run of more than 32 equal decisions clears the count. At the change the accumulator takes the midpoint of its values at the last two reversals. The integral holds while ``pfd_en`` is low or ``hold`` is high.

The reset state of the band and the fine word are parameters (``BAND_RESET``, ``FINE_RESET``, default band 0 and code 512). The closed-loop bench builds the controller with its preset as the reset state, so that the DC point of the transistor deck already has the preset codes.

Parts still to come
-------------------

Band search, recentring, lock and lost-reference detection, the start-up sequencer with its watchdog and the APB register block are not written yet. Each has a row in ``signoff/pending``. They are to keep these rules, which come from the review of the plan (``doc/design_review.rst``).

.. list-table::
   :header-rows: 1

   * - Part
     - Rule
   * - band search
     - Stores a band and fine word for each N and the DAC current of the live word at the same time. Each band step S is measured with the loop open, by counting frequency and finding the words in adjacent bands that give equal counts, for every band that temperature drift can reach. Calibration fails, and says so, if no band reaches the target or if S exceeds 900 codes.
   * - word scaling
     - A stored word is scaled by the ratio of the live word's DAC current to its value at band search before it is loaded. A search rerun after a sustained loss of lock changes only the live word, so the stored words and their reference currents stay one set.
   * - recentring
     - Judges the undithered accumulator. Steps the band up above code 512 + S/2 + 32 and down below 512 - S/2 - 32, and offsets the fine word by S.
   * - lost reference
     - Counts ``div`` edges, deasserts ``pfd_en`` and flags the loss. The flag resets to lost, is set again whenever ``hold`` is asserted, and clears only after several reference edges.
   * - sequencer and watchdog
     - Releases ``hold`` once the DAC has settled, and reapplies it when reference edges arrive without ``div`` edges.
