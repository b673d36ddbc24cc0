Design failures
===============

Each entry gives a circuit, logic or bench that did not work, the cause, and the fix now in the design. All were found in ngspice or Icarus runs on the schematic.

Ring core
---------

Auxiliary inverters at equal strength
   The three-stage FF-CC ring with main and auxiliary inverters of equal size, auxiliary input from stage k-2, latched in a common-mode state from every start state tried (random, latched, differential and mid-rail), at 0.4 to 2 mA and every p/n ratio from 1.5 to 5. With three stages the auxiliary path closes a second loop whose common-mode eigenvalues grow at gm(1+r)/2 against gm(1-r)/2 for the differential oscillation, where r is the auxiliary to main ratio, so at r = 1 the oscillation has no linear growth. The auxiliary inverters are now half the main size, with a cross-coupled inverter pair inside each stage at c = 0.65 of the main size. The pair does not damp the common mode at r = 0.5. With a loss G, the differential oscillation grows at gm((1-r)/2 + c) - G = 0.90 gm, the common-mode oscillation at gm((1+r)/2 - c) - G = 0.10 gm and the static latch at gm(r + c - 1) - G = 0.15 gm, so no c damps both unwanted modes and the single mode rests on the wanted mode's lead in growth. In the ring bench runs the single-mode window spans cross-coupling ratios from 0.4 to 0.95 at r = 0.5.

Cross-coupling with full-strength auxiliary inverters
   With auxiliary inverters at full strength and a cross-coupled pair at 0.75, the ring started from the latched states but held a static differential state (all a nodes high, all b nodes low) at 2 mA at every corner, because the auxiliary and cross-coupled pull-ups outvote the main inverter. At 0.5 it latched in common mode again. No cross-coupling ratio works at r = 1, which led to r = 0.5.

Readout at low ring voltage
   Single inverters driving 30 fF stopped toggling below about 0.5 V of ``vring`` at ff and ss at -40 °C, and the phases came out with 65 to 80 % duty while the ring nodes still swung rail to rail. Most of it came from an asymmetric mode of the cross-coupled ring at r = 1. After the change to r = 0.5, a two-inverter readout at L = 0.26 µm with a fanout near one toggles down to 0.39 V with 47 to 53 % duty at every corner and temperature.

Hold through a PMOS from vring
   The first ``hold`` pulled a0 low through an NMOS and b0 high through a PMOS from ``vring``. That PMOS has only ``vring`` of gate drive against two main-size NMOS, so b0 reached 0.43 V of 0.82 V and the ring released into the common-mode latch. ``hold`` now pulls a0 and b2 low through two short NMOS with the full supply on their gates, and the ring drives b0 high by itself. ``holdb`` is unused. At fs and -40 °C on band 0 the PMOS on b0 lose to the auxiliary NMOS, b0 stays near 0.1 V and ph3 is low, but the ring still releases into the wanted mode.

Range without wire loads
   The ring bench first ran with no capacitance on the ring's six nodes. With 50 fF from each node to ground and 20 fF between each a_k and b_k, estimated from a floorplan of the core, the top of band 15 at ss, 1.14 V and -40 °C fell from 657.5 MHz to 574.2 MHz, under the specification's 600 MHz. The band and fine cells of the DAC were widened from 1.22 µm to 1.5 µm, which raises the top current by about 20 % and leaves the bottom of band 0 where it was. The top is now 644.2 MHz at that corner, the lowest of the nine process and temperature points.

DAC, bias and proportional path
-------------------------------

Code steps on the filtered bias line
   With every unit steered into a dump at ground and 5 pF on the filter, a step from band 2 to band 12 moved the filtered gate line by 4.3 mV and left a 4.5 % error in the DAC current that decayed over about 5 µs. The gate-drain overlap of the sources couples each move of their drains into a node that recovers only through the 100 kHz filter. The dump switches were narrowed so that a dumped drain sits near the middle of the ``vring`` range, and the filter capacitance was raised to about 55 pF. A ten-band step now leaves about 1 % and a one-band step 0.1 %.

Dump follower of the proportional path
   The five-transistor follower that held the dump node sat 50 mV above ``vring`` at the fast cold corner and low current, because its tail was starved and it carried the whole UP-DN mismatch. The UP charge came out 17 % high through charge sharing on the UP steering node. It was replaced by a Miller-compensated regulator (an OTA driving a PMOS source into the dump, with a fixed NMOS sink) and 5.4 pF on the dump, which holds the dump within about 20 mV of ``vring``.

Dump sink at the lowest ring voltage
   At ff, 125 °C, prop_sel 7 and ``vring`` at 0.36 V the DN sink runs 8 % below the UP source, because both mirrors see their output conductance, and the idle excess of UP into the dump, about 24 µA, was more than the fixed sink at 0.6 of the reference current could take. The regulator's PMOS turned off and the dump sat 48 mV above ``vring``. The fixed sink is now 0.9 of the reference. When idle the dump stays within 5 mV of ``vring`` from 0.3 V at that corner to 0.78 V at ss, -40 °C and the top code.

Detectors
---------

PFD dead zone
   The nine-NAND detector with its reset taken from the four latch nodes through an enable NAND and one inverter gave no pulse on the losing side for time differences within about 60 ps, because the reset arrived two gate delays after the later edge. The reset is now taken from inverted copies of the two outputs, so it cannot start before both have switched.

PFD reset overlap
   With two inverters of delay after the reset gate, the UP-DN overlap was 150 ps at the typical corner and about 210 ps at the slow corner. Taking the reset from the output sense inverters and sizing the three gates of that loop for their own loads brought it to 98 ps typical and 133 ps slow.

Asymmetric PFD reset
   A single series stack in the reset gate gave a 120 ps losing DN pulse but no losing UP pulse, because the last input to arrive sat at the top of the stack in one case and near the bottom in the other. Two mirrored stacks in parallel made the two cases equal.

Complementary PFD outputs
   A transmission-gate branch with cross-coupled keepers, meant to align ``up`` and ``upb``, shrank 100 ps pulses and left ``upb`` at half swing. Separate chains of three stages to ``up`` and two to ``upb`` replaced it.

Holders on the reset stack
   Small PMOS holding the reset stack nodes at the supply lengthened the losing pulse to 139 ps at the typical corner near coincident edges. They were removed, and the losing pulse now dips to about 81 ps at a 50 ps time difference.

PFD pulses too short for the proportional path
   In lock the PFD's minimum pulses were 73 to 136 ps wide, and the UP steering switch, a PMOS with its source about 0.7 V above ground, opens only when its gate is within about 0.35 V of ground. Its buffer did not reach that level within such a pulse, while the DN switch already conducted, and both steering pairs broke before they made, so the UP source's current was lost into its own drain node at each switch-over. The detector bench's transfer was 92 to 157 % steeper within 50 ps of zero error than beyond 150 ps, and each compare left 13 to 43 fC of net DN charge. A slow inverter and a driver between the reset gate and ``rstn`` now give 210 to 380 ps of minimum pulse, the last buffers of ``prop`` turn each switch on fast and off slowly, the UP switch's gate falls sharply, and the UP source has 57 fingers in place of 62. The transfer is now within 15 % of straight and leaves under 10 fC at zero error at both temperature ends of every corner (``doc/prop.rst``).

Reset delay chain and the DC point
   A first reset delay of four inverters made the reset loop seven inversions long, and the detector deck, which holds ``en`` high from the DC point, found no operating point at ss and -40 °C. One slow inverter and a driver give enough delay and converge at every corner and temperature and in 16 mismatch samples.

Unresolved bang-bang latch
   Near its zero the StrongARM outputs stayed at 0.87 V and 0.58 V for the whole cycle, because the sampled pair swapped rails during regeneration and cut off the discharging side. An always-on NMOS between the two discharge nodes keeps a path to the tail for both sides, and the latch now resolves in 330 to 710 ps at 1 ps from its zero.

Bang-bang zero offset
   With two stages from ``ref`` to the sampled pair and two from ``div`` to the clock, the BBPD zero sat 34 ps before the PFD zero, because the latch samples well after its clock edge. A third stage in the ``ref`` path moved the offset to within 3 ps at all three corners.

Divider
-------

Idle third cell
   With the standard range extension the third 2/3 cell kept running on f1 while N was 6 or 7, and the first period after a step from 6 to 12 came out as 8 or 10. The idle cell is now clocked by f0 with modin = f1, which leaves it in the state that a running third cell has at the boundary, and its clock is switched only in the cycle after the boundary, while f0 and f1 are both low.

Ratio taken mid-change
   Loading ``n`` into the cells at an arbitrary instant gave periods that were neither the old nor the new ratio, and a single capture of ``n`` taken while its bits changed gave 4 or 14. The ratio is now captured one cycle before the boundary and loaded only when the capture still equals the live ``n``. Otherwise the old ratio runs one more period.

TSPC leakage
   At ff, 1.14 V and 125 °C the cells without keepers divided by N and N - 4 in turn for every N from 8 up, because the third cell's clock stays high for two or three VCO cycles and its precharged node leaked away. Weak long-channel keepers on the precharged and output nodes fixed it.

Logic
-----

Gear change on sign changes in a window
   A rule of 8 sign changes in 16 cycles never fired, because in the acquisition gear the loop holds a limit cycle with runs of 12 to 18 equal decisions. The gear now changes on the sixth reversal of the synchronised decision, cleared by any run longer than 32 cycles.

Gear change at the last reversal
   A reversal is the extreme of the acquisition swing, so the tracking gear took over with the word several codes off and needed up to 670 reference cycles to settle in the cycle model. The accumulator now loads the midpoint of its values at the last two reversals when it changes gear, and every model case settles within 244 cycles.

Gear change after three reversals
   With a 0.3 ns starting error and the word 25 codes low, the first reversals came from the phase slewing back and the gear changed with the word still 9 codes low. Six reversals settle every model case.

PFD enabled just after a reference edge
   In the first closed loop on transistors the PFD's enable was registered on the rising edge of ``clk_ref``. The loop started with ``div`` 4.8 ns behind ``ref``, so the first edge the enabled PFD saw was a ``div`` edge, taken as leading, and it pulsed DN for the remaining 15 ns of the period every cycle. The ring fell to 484 MHz and slipped a cycle before the frequency detector recovered. The enable is now registered on the falling edge, so for any phase error within half a period the first pair of edges it sees is a true one.

Register mirror one entry late
   The controller sent each entry of the register mirror with the index already advanced to the next entry, so every LIVE, STATE, WORD and STEP read showed its neighbour's value (WORD7 held the word of N = 6). The index sent is now the one of the data it carries.

Word loaded at an N step after a temperature change
   With band search at -40 °C, a ramp to 125 °C and then an N step, the model left the loop 5.5 to 8.6 ns from the reference 3 µs after the step at every corner. The ring's f-I curve moves with temperature by different amounts at low and high current, so a stored word scaled by one current ratio was up to 8 % of frequency off, and an acquisition gear of one code a cycle at N = 12 needed about 12 µs to remove it while the proportional path held the phase error near 7 ns. The acquisition step of ``fostile_logic`` is now 8 codes a cycle at N = 12 (``GEAR_SHIFT`` = 9), which removes that error within about 1.5 µs.

Benches
-------

Bridge thresholds
   An ``adc_bridge`` with ``in_low`` below ``in_high`` gives an unknown state between them, which reaches Icarus as x, and a clock passing 0-x-1 has two rising edges. The controller's input bridges use one threshold at half the supply.

Behavioural divider latched the ratio late
   The XSPICE ``d_dff`` adds its own 1 ns rise and fall delays on top of ``clk_delay``, so the behavioural divider took a new ratio 1 ns late. Every ``d_dff`` in the behavioural bench now sets them.

Tuning on one transient
   Switching the fine word from 0 to 1023 in the middle of one transient saved a settling period, but the band-0 frequency then drifted by 0.8 % over 20 cycles while the DAC's filtered bias recovered, so each code was given a run of its own. With the present DAC (narrow dump switches, about 55 pF on the filter) the same step leaves band 0 within 0.04 % and band 15 within 0.1 % of a run of their own at ss, 1.14 V and -40 °C, and the ring bench again steps through the fine words of a band in one transient.

Ring bench run time
   In a CI run of the whole configuration eight of the nine ring runs passed their 25-minute limit while eight benches ran together. Each of the 33 codes had a transient of its own with 20 cycles after hold release, and the 16 ns probe saw too few edges of band 0 at the slow cold corner, so the first codes ran twice. The bench now runs one transient a band: hold release at fine 0 with six cycles to settle and six counted, then fine 1023 with two cycles to settle and six counted, and at band 15 the slope point at fine 767 in between. The ring settles within a cycle of a fine step but over about six after hold release. The probe runs 30 ns. At ss, -40 °C the run went from 8.7 to 7.0 minutes on one core with a load average of 8 to 10 on the eight cores, and the nine points took 4.9 to 7.0 minutes, of which the start states took 1.5 to 2.2.

Controller outputs at the DC point
   The closed loop ran 0.5 % faster than the tuning runs at the same code. At the DC point the controller's output bridges read zero, so the ring was not held and every code bit was low. When the reset values appeared, the band and fine switches kicked the filtered bias line, which then took microseconds to recover. The loop bench now builds the controller with the preset as its reset state and sets the code nodes to those values at the DC point.

Temperature ramp that reached no threshold
   The logic bench's first ramp, from 27 to 100 °C at N = 12, moved the word by about 760 codes. Band search had left it in the upper half of band 10 and the heating moved it down, so it never reached the lower threshold and no recentring was seen. The ramp now runs from 27 to -40 °C and then to 125 °C, which moves the word by about 1700 codes on the way up.

Controller outputs before its first event
   The ``d_cosim`` controller puts its outputs on the bridges only after its first event. With ``rst_n`` low at the DC point that event was the first reference edge, so for the first 3 to 5 ns every code bit, every bit of ``n`` and ``hold`` fell to zero through the 1 kΩ drivers, the ring ran at band 0 and the divider saw a ratio of 0. The bench now holds ``rst_n`` high at the DC point and pulls it low at 1 ps, which applies the reset at once, and the code nodes are back at the preset within 0.2 ns.

Time step of the closed run
   ngspice lowers ``trtol`` from 7 to 1 for the whole circuit when it holds XSPICE devices, so the controller's bridges made every analog node take seven times the usual truncation accuracy. The deck sets ``xtrtol`` to 7, which keeps the default. On 160 ns of the closed deck at the typical corner this cut the time points from 6676 to 5008 and the run time from 139 to 104 s, and moved divider edges by at most 19 ps and output edges by at most 10 ps.

Initial phase from the tuning runs
   The loop bench first predicted the divider's phase in the closed deck from a tuning run with the divider, and set the reference phase from it. The prediction missed by 6.5 ns, and the run started with 1.4 ns of phase error, under the 2 ns the bench requires. The divider has no reset, so its state after the DC point differed between the two decks. For a while the bench ran the closed deck itself up to just before the reference phase step and took the divider's phase from that run, at a cost of 100 ns of the whole deck. Since the divider's state is now set at the DC point, its first edge after release comes on a known clock edge, and the bench takes that edge from the last tuning run, which starts from the same output buffer state.

First divider edge after release
   The bench first counted the divider's first edge after release on the eleventh clock edge from the stored state, the count in the divider run from which the state was taken. In the closed runs it came on the twelfth at all three corners, one VCO period later, so the runs started at -1.6 ns instead of -3 ns and failed the bench's 2 ns floor. The count is now twelve, and the runs start at -3.2 to -3.3 ns.

Model against transistors on the frequency step
   On a 5000 ppm reference step the loop model's phase response peaked at 507 to 588 ps against 276 to 325 ps on transistors, and the largest difference was 90 to 124 % of the transistor peak. The model starts the integral path in its tracking gear while the transistor loop is still in its acquisition gear at the step, and the transistor loop's response is smaller than the model's, as if its proportional path acted about 1.4 times harder per picosecond of UP pulse than the tuning runs' static and pulsed measurements of K_I · Ip give. UP pulses timed to the ring cycle as in the loop gain no more than the static step in a tuning run, so that cause is ruled out. This is open, and the attempts are listed with the loop bench.

DC point of the closed deck at the fast corner
   At ff, 1.26 V and -40 °C the whole closed deck found no DC point ("timestep too small" at the initial time point) at the preset band 7, fine 735, while the tuning runs, which have no divider, converged. Taken block by block at that corner, the deck converged by dynamic gmin stepping with the divider replaced by a resistor, and still failed with the detectors or the proportional path removed. The cause is in the TSPC cells. With the clock stopped at the DC point, nodes such as ``m`` of each cell and the inner nodes of the stacks are held only by off devices, and at -40 °C their leakage is so small that the solver has no conductance to settle them. At another code the same deck converged only by source stepping, so the failure came and went with the code. The closed deck now sets every divider node at the DC point from a stored state, taken from a divider run at 600 MHz just after a ``div`` edge with the clock low, and sets the output buffer's latch to the matching state (clock low). The DC point then converges by gmin stepping at tt, ss and ff, at 1.14 and 1.26 V, at -40 and 125 °C, at bands 4, 7 and 12 (``benches/loop_op.py``).

Ring bench on the planted ring fault
   With the auxiliary inverters driven from the wrong stage, the ring bench gave fmax = 194.7 MHz at the typical corner, a clean miss of range_high, but at -40 °C it stopped at band 0 with "timestep too small" on the bias node ``vbn`` (typical) or ``xbias.nc`` (fast). The bias is not the cause. With ``set ngdebug`` ngspice reports that the whole solution turned to NaN within one Newton step, and a bias node is named only because it is the first node that the check meets. More capacitance on ``nc`` and the removal of either start-up branch left the failure at exactly the same time step, because the bias holds still to eight digits through the run, while the bias alone and with the DAC reached its operating point and started from a supply ramp at every process, both supplies and both temperature ends. The failing step falls on a transition of the output buffer's slicers while the faulty ring runs slowly at band 0 with 308 ps steps. Any change that moved the ring's trajectory (an ideal source in place of the bias or of a resistor, no slicer keepers, a different device order, gear integration) moved or removed the failure, so no single device could be blamed, and the output buffer alone with slow sine inputs and the same steps never failed. From the last good time point the run goes on cleanly when a breakpoint limits the next step to 187 ps or 37 ps, yet after the 308 ps attempt no cut of the step down to 4e-22 s converged, so the NaN outlives the rejected step inside the simulator. The fault is now aimed at the start bench at the typical corner. There the same NaN stopped two of four mismatch samples of the faulty ring, in a release and a slow ramp at band 0 with 410 to 430 ps steps. The start bench therefore holds every step to 100 ps, about the step that band 0 of the real design gets anyway, and with that limit all four failing decks, the two cold ring bench decks among them, run to the end. With it, the start bench on the faulty ring (schematic, typical corner, mismatch seeds 1 to 4) completed every sample and gave 190.9 to 199.1 MHz after the release of hold at the top code, a plain miss of start_top_frequency. The ring bench does not limit its steps. After the ring's wire loads were added and the bench moved to one transient a band, the ring bench on the faulty ring ran to the end at ss, tt and ff at -40 °C and at tt, 27 °C, and missed range_high with fmax from 157.4 to 214.3 MHz. Those four runs used the bench script on a patched copy of the core outside ``signoff``.

Characterisation
----------------

Temperature set as an option
   A characterisation deck that set its temperature with ``.options temp=125`` after the corner's header ran at the header's 27 °C, because ngspice keeps the header's ``.temp`` line over the option. The decks now put a ``.temp`` line after the header, and the temperature of every analysis is read back from ngspice's log.

Short bisection of a mismatch sample
   With the BBPD zero of each mismatch sample bisected in three runs over ±8 ps about its place without mismatch, sample 2 at the typical corner saw only early decisions after an early one, because its zero had moved 6 ps, into the outermost eighth of the bracket where three steps cannot confirm it. The search fell back to its ±160 ps bracket and took twice as long. The short search now spans ±16 ps in four runs.

Loop model
----------

APB writes at the sampling edge
   The model's harness first drove the APB inputs right after the rising ``pclk`` edge. With cocotb's inertial writes trusted, Icarus took those inputs at the same edge in some cases and not in others, so a write of N = 6 to ``CTRL`` never reached the register and the ratio did not change. The harness now drives every APB input on the falling edge of ``pclk``.

Detector noise in the jitter transfer
   The first sweeps divided the divider's phase at the tone by the 1 ps modulation alone. The loop's response to the 3.5 ps detector noise at the same frequency then scattered the gain by about ±0.5 dB from tone to tone, which is a quarter of the peaking limit. The detector noise at the tone is now part of the stimulus, and the scatter fell to about ±0.2 dB.

Model bench on a loop that loses lock
   With the proportional current halved by the planted fault ``prop_replica_half``, the loop lost lock near 125 °C in the temperature ramp and the controller reran its search. The ramp job then asked for the next N step at once, the controller did not take it within 400 cycles while it searched, and the job raised, so the bench stopped without printing the bandwidth that the fault moves. The job now waits for a search to end, up to 400,000 cycles, and asks for the step again if a search starts before the step is taken, at most three times, as a driver does. A search that runs longer, or a step still not taken, fails the bench.

Transfer's zero-error shift on the compare's own edge
   The plant applied the whole measured transfer through the UP pulse's width solver, so the shift at zero PFD error, the net charge of the minimum UP and DN pulses that flows after both edges have arrived, pulled every divider edge less than that shift late onto the reference. At ff (7.7 ps, twice the detector noise) the jitter transfer lost its shape and the corner job on the loop bench's parameters gave 2.739 MHz. The zero-error shift now moves the cycle after the compare, and only the error-dependent part goes through the width solver (design review RV-10).

Peaking over 2 dB with the measured transfer
   Once the model bench measured the per-compare transfer itself, its loop gain near lock rose about 5 % and the ff corner peaked 2.25 dB at N = 7 (2.20 dB with another noise seed), over the 2 dB row; the single run's estimate scatters by about ±0.5 dB from N to N, and the integral's tracking step of 5.33 N left too little margin for it. The step is now 4 N, which gave at most 1.63 dB over the corners with the bandwidth 3 to 6 % lower. ``prop_sel`` 4 also lowered the peaking, but it raises the zero-error charge with the proportional current, and that stood at 9.71 of its 10 fC (``doc/controller.rst``).

Jitter estimate
---------------

Kick shifts counted by the guessed period
   The first ISF extraction counted the cycles of every ring node by the period that the deck was built for. The ring ran 0.6 % slower than that guess, so over 78 cycles the count of some nodes slipped by one, and the shifts fitted through all six nodes scattered by a factor of three while those of one node alone did not. The period is now taken from the reference node's edges before the first kick.

Continuous loop fitted to a sampled loop
   A continuous type-2 loop fitted to the model's jitter transfer at N = 12 missed the tones by up to 4 dB in a run of the bench at the typical corner outside signoff, and put the loop's proportional gain at 0.89 MHz, because the measured phase at 6.5 MHz is only -66° where the fitted continuous loop gave -83°. The fit now uses a sampled loop with its proportional and integral paths delayed by quarter periods, and misses by 0.2 to 0.5 dB.

Ring core layout
----------------

Ideal capacitors in the schematic
   The first LVS run of the drawn ring core failed because the schematic still held the estimated wire loads (``cw_a0`` and the eight others), ideal capacitors that no layout can draw. They were removed from ``spice/ring_core.sp``, because the extraction now gives those loads.

Spines short of the upper tracks
   After the gate taps were moved to interleaved tracks, the node spines still ended at the old highest track, so the taps above it in the top row were left open. LVS found 25 nets against 22, and DRC found three Metal3 pieces under the minimum area (M3.d). The spines now run to the highest track of the top row.

One extracted device a finger
   Magic extracts every gate finger of the kit's cells as a device of its own. The first drawing of the core had its 66 devices in 456 fingers, so the closed-loop deck grew from about 560 to 950 device instances, the loop bench took about 43 minutes a corner against its 30 minutes in CI, and the ring bench about 18 minutes a temperature point instead of about 6. The core is now drawn with the same widths and lengths in 126 fingers, and ``spice/ring_core.sp`` carries the new finger counts and junction values. The ring bench at ss then took 8.0 to 8.6 minutes a temperature point.

Bias line
---------

Bias noise and slow settling on the ``vbp`` filter
   The model bench put the bias and its ``vbp`` line at 5.53 ps of the 6.24 ps random jitter at the typical corner, against a budget of 1.5 ps. The filter was a 50 kΩ rppd resistor into about 55 pF (the MIM capacitor and the gates of the DAC's mirrors), a pole near 58 kHz, so the flicker of the bias mirrors and the resistor's own thermal noise reached the ring between 40 and 500 kHz, where the loop's gain is still low. A ``.noise`` deck of the bias, DAC and proportional path at the bench's operating point gave the resistor 35 % of the share and ``xmp1``, ``xmp2``, ``xmcd`` and ``xmcm`` 11 % each. The same filter was also too slow for the start-up sequencer. After a supply ramp of 1 µs the DAC current was still 5 to 20 % low when ``hold`` can first be released, 10.2 µs later, and it took 16 to 22 µs to come within 1 %.

   The resistor is now rhigh of about 150 kΩ, a pole near 19 kHz. It is not longer because the gate leakage of the DAC's mirrors (1 to 10 nA) flows through it, and its drop lowers the DAC current by 0.4 % at the typical corner and 1.0 % at ff, 1.26 V, 125 °C with the high-resistance corner. 300 kΩ would have given about 1.6 ps instead of 2.5 ps at twice that error. Bias mirrors of twice the width and length gained only 0.2 ps and moved the DAC current over temperature by 2 %, so the bias cell is unchanged. A transmission gate shorts the resistor at power-up until a timer started by the bias current runs out. The model bench now gives 2.46 ps for the bias line and 3.73 ps in all at the typical corner, still above the 1.5 ps budget, and the DAC current at the release of ``hold`` is within 1.5 % of its final value after a fast ramp at the corners of the table in ``doc/jitter.rst``. The figures are in ``doc/jitter.rst``.

Closed loop at the fast corner in a second clean-clone run
   A second clean-clone ``.ci/run`` of the same circuits as the run in the README gave ``locked = 0`` at ff, 1.26 V, -40 °C: the closed run started at +6.86 ns instead of -3.34 ns and ended with the ring near 211 MHz. Its tuning and closed decks equal those of the first run except for the folder in their include lines. That folder was the cause. The clone lay in a temporary folder whose name held capitals, and ngspice lowercases the path in the ``sim_args`` of a ``d_cosim`` model, quoted or not. Icarus could not open the lowercased controller image, ngspice printed a warning and ran the whole transient with no controller, so ``pfd_en`` and the codes stayed at their DC values. The wrapper (``benches/ctrl_cosim.py``) now names the image relative to the folder that ngspice runs in and refuses a path that lowercasing would change. ``benches/sim.py`` fails a run whose log says that the co-simulator's image could not be opened or that its port counts do not match, so a controller that is not loaded can no longer pass as a loop without lock. A deck whose image cannot be opened at all sometimes hangs in ngspice's co-simulator instead of running on, so that case is kept from arising by the relative path, and the test of the log check loads an image with the wrong port count.

Detector bench at slow devices and -40 °C
   At ss, 1.14 V and -40 °C (a crossing corner run outside CI, ``doc/crossings.rst``) one of 16 mismatch samples of the detector bench stopped with "bbpd undecided", because the last step of the zero search landed within 0.3 ps of the BBPD zero and the StrongARM latch took about 1.25 ns to resolve, the time at which the bench reads it. The decision was complete by 1.5 ns, and the controller takes it through a synchroniser. The bench now reads the decision where the controller's first synchroniser flop takes it, 100 ps before the next rising edge of ``clk_ref``, or before the next ``div`` edge or the end of the run if one of these comes first (``read_time`` in ``benches/detector.py``).

Controller flow
---------------

Metal2 notch left by the detailed router
   The stock OpenROAD flow routed ``fostile_logic`` with no violation in the router's own count and no antenna violation, but the kit's KLayout deck found one Metal2 space of 0.205 µm against the 0.21 µm of rule M2.b at (113.2, 291.7) µm. There the router led a pin-access path of net ``_08346_`` 5 nm off its track (x = 113.275 µm against the track at 113.28 µm) and back, and its checker does not flag the notch that the jog leaves. The flow is deterministic, so a second run left the same notch. The same run hung 11 antenna diodes on the net of the ``cal_fail`` register, which the flow counted as a fanout of 19. The placement density is now 0.45 in place of 0.60, so the cells are spread nearer the core's 40 % utilisation, and a run at 0.45 has no KLayout violation outside the chip-level density rules, no antenna diode from the detailed router and no fanout violation.

Sign-off
--------

Ring core configuration beside the whole IP's
   To save its 4.5 minutes, ``make signoff`` once ran ``signoff/ring_core.toml`` beside ``signoff/fostile.toml``. In a clean-clone ``.ci/run`` the machine then carried about 15 simulations on 8 cores, and eight of the nine core bench runs passed the bench's 6-minute time-out, which ends a run as a failure. The two configurations run one after the other again, and the core bench's time-out is 15 minutes, several times the 1.6 to 3.3 minutes a temperature that it takes alone. The loop and model benches have 55 and 45 minutes for the same reason.

Controller flow stopped in synthesis on another machine
   A ``.ci/run`` of commit 7cadefe on the landing machine failed after 93 minutes, while clean-clone runs of the same tree here passed in about 42. Here, the flow's synthesis of ``fostile_logic`` stopped in ``yosys-abc`` with no CPU time used when ``TERM`` was unset and ``TMPDIR`` was a 66-character path: ``make synth`` of the stock flow was still waiting after 6 minutes 40 seconds and was stopped, and the same target ran in 1 minute 20 seconds with ``TMPDIR=/tmp``. The flow bench's time-out of 90 minutes matches the failed run's length, so that is the likely cause there. The landing machine's environment and the failed run's logs were not seen. ``flow/run.sh`` and ``make rtl-check`` now give Yosys ``TMPDIR=/tmp``.

Closed run over 30 minutes a corner on the sign-off machine
   The single closed run on transistors, from a 3.3 ns error through the acquisition gear to lock and the step, covered about 4.3 µs and took 54.1 minutes alone at tt on the present sign-off machine (9.7 on the earlier one), over the specification's 30 minutes a corner, and the CI took 98.9 to 114.5 minutes. The loop bench now runs the specification's two runs: the settling run on the loop model fitted at the corner, with the product's integral path bit for bit, from the tuning preset and a 3 ns error to lock, and a transistor run of about 1.2 µs started in lock from the settled word and fraction in the tracking gear (``fostile_ctrl`` parameters ``FRACTION_RESET`` and ``START_TRACKING``). At tt the bench took 20.3 minutes alone, the transistor run 13.7 (``doc/loop_bench.rst``). With the planted fault on the proportional path also aimed at the typical corner alone, the clean-clone CI of commit 07f84ea took 69.4 minutes.

CI over 75 minutes once the model bench measured its own transfer
   With the model bench's own ramp and transfer runs, the clean-clone ``.ci/run`` of commit 51b30cb took 98 minutes: 16 to 18 processes shared the 8 cores, the flow started 28 minutes into the spec check behind the ring, loop and detector runs that the locked rows list first, and the proportional path's planted fault reran the model bench for 21 minutes after it. Now every run starts at once and priority sets the order (long chains at nice 0, short runs at nice 19), and the fault is caught on the detector bench (row ``prop_gain``). The clean-clone run of commit 4e80d1e then took 84 minutes with 660 CPU-minutes on the 8 cores, 98 % of them busy, so it is bound by the work: the flow alone takes 76 CPU-minutes, 60 of them in detailed routing of the 13,167-cell controller, the model bench about 49 a corner and the loop bench about 46 (runs alone at tt on pinned cores). That run failed on ``signoff/ring_core.toml``: its core bench, at nice 19 beside the whole IP's runs, passed its 15-minute time-out while waiting for cores; the bench has 60 minutes now, doubled by ``patience``. The budget stays open (``signoff/pending``, ``ci_minutes``) until the lean controller shortens the flow.

CI work
-------

The clean-clone ``.ci/run`` of commit c86862b took 81 minutes and about 600 CPU-minutes, with the 8 cores full, so it was bound by the work. Each cut below keeps every row, corner, temperature point, mismatch sample and fault, and every figure that a bench prints to its printed digit, unless the entry says otherwise. The CPU-minutes come from single runs with ``signoff sim`` or the bench script on a loaded machine, where the same deck varied by up to 30 %, so the before and after runs were made side by side or counted in simulated time points.

Planted faults on whole benches
   A fault reruns its row at every corner and temperature of the row, so the four faults reran 12 bench runs, among them the whole logic bench for one case and the start bench's four mismatch samples for one figure of each. Each is now aimed at a row of the project's own that holds one short run: ``power_up_reference`` (the logic case ``power_up_without_reference`` alone, 0.6 CPU-minutes), ``start_top_frequency_typical`` (the start bench's release at the top code alone, 0.4), ``gate_pulse_typical`` and ``prop_gain_cold`` (one of the gate and detector benches' own runs at tt, -40 °C). The first two add about one CPU-minute to the spec check. Under ``signoff run --only faults`` each fault was caught as a plain miss (``doc/signoff.rst``), and the start bench's four samples on the faulty ring, which the fault used to rerun, took 31.6 CPU-minutes against 0.4 now.

Numpy scalars in the loop model
   The reference drew its detector noise as numpy values, so every edge time of the plant became a numpy scalar and each addition paid for numpy's dispatch and floating-point status checks, 15 % of a cocotb job. The noise is now drawn as Python floats with the same values, cocotb's timers are reused by length, and the UP width solver does its table look-up inline. The temperature ramps and the corner job of the model bench took 27 to 35 % fewer CPU-minutes (about 3.3 against 4.8 a ramp job at tt), with every result and plant step the same to the last bit. The logic bench's cases, which share the harness, took 17 % less. The loop bench's settling and replay on the model take a few milliseconds, so the 25 CPU-minutes that an earlier count put on the settling run belong to the drift run on transistors.

Detector runs past their last read
   The detector bench's fine run and ten bisection runs, and the same runs of the model's characterisation and the loop bench's mismatch samples, simulated a whole period after the last reference edge, although the decision and the pulse widths are read by 1.35 ns after it. They now stop where the last reference starts to fall (``stop_time``), and the waveforms up to there are the same point for point. This saved about 5 % of a detector run, and 16 % of the simulated time points of the loop bench's 16 mismatch samples. When the line through the cycles near the PFD zero cannot place a sample's zero, the sample now runs the four sweep cycles within 20 ps of where the line puts it before it falls back to the whole sweep, which saved 7 % of the mismatch samples' time points at tt, and no printed figure moved.

Tuning runs of the detector's transfer
   The detector bench finds the 600 MHz code by the loop bench's secant search, whose tuning runs go on to 88 ns for the UP pulses that only the loop bench reads. The detector now stops them at the first UP pulse (``preset(idle_only=True)``), about 75 CPU-seconds of each of its six nominal runs, with the same code and frequency.

Controller cells and the routers' layers
   The controller's 11,000 combinational cells were mostly the word table's 13 × 16-bit drift-weight multiplier (about 1,110 cells) and three separate reads of the band steps beside one band, in the word table, the band search and the recentring (about 1,440 together). The weight is now built one radix-4 digit a cycle in the division's register, and one read serves all three, which never run at once. The flow's cells fell from 12,195 to 10,901 and the die with them, but first-pass routing violations only from 6,129 to 5,963 and detailed routing from 77 to 67 CPU-minutes, because a fixed utilisation keeps the density. The global router then got less of Metal2 and Metal3 and more of Metal4 and Metal5 (``flow/global_route.tcl``), which cut the first-pass violations to 3,880. Detailed routing then took 52 CPU-minutes and the whole flow bench 64 (``signoff sim`` on four threads), against 77 and 89 before, with no violation, 0.901 ns of setup slack and 0.052 ns of hold slack, 10,903 cells in a 253,049 µm² die and 2.016 mW. The cells' only cost is the word scaling's 8 more cycles, which moved the driver's worst DVFS step from 2.40 to 2.55 µs (``dvfs_latency``, 3 µs allowed).

Model bench without its models in a loaded run
   In the clean-clone ``.ci/run`` of commit 2766e00 the model bench at ss, 1.14 V, 125 °C stopped in its characterisation: the ring curve at -40 °C found no ``psp103va`` model and ngspice ended with "incomplete or empty netlist". The three ring curves run side by side in one folder, and each run wrote the folder's ``.spiceinit`` as it started, so one ngspice read the file while another thread had just emptied it and loaded none of the kit's compiled models. The file is now written under a name of its own and renamed over the old one (``write_spiceinit`` in ``benches/sim.py``), so a reader sees a whole file. ``tests/test_sim_spiceinit.py`` reads the file while four threads write it 300 times each, and it failed on the old writer. The model bench at that corner then met every row with ``signoff sim`` alone.

Cuts that saved nothing
   The detector and ring decks carry the whole IP's netlist, but its start-up is 0.03 s of a run, and a detector deck with only the three blocks it uses was no faster. The bisections cannot stop earlier, since their last step still moves the printed 0.01 ps. The ring bench's runs are each read by a printed figure or size the next run, and its start-up and DC points are about 12 % of it, so no ring run was cut. The closed transistor run spends under 0.1 % in the co-simulated controller and 61 % in the transistor model, and its stop lies 5 ns past its last read. The drift run goes on about 118 ns past its last read at tt, about 9 % of its points, which is not yet cut.

Tuning range and DAC law
------------------------

Top of the range on the extraction's device setting
   signoff simulates the extracted ring core with ``pre_layout=0``, which leaves the gate-to-contact and overlap coupling to the extraction, and Magic's capacitance-only extraction carries only part of it. The extracted core therefore ran 4.5 to 4.8 % faster than its bare schematic although its wiring adds about 340 fF, and ``range_high`` was met only on that optimistic setting. On the same netlist with ``pre_layout=1`` the top code at ss, 1.14 V and -40 °C gave 575.9 MHz against 707.0 MHz, under the specification's 600 MHz. The DAC's band, fine and replica cells were widened from 1.5 to 1.8 µm, and the base is drawn as 192 cells of the same width in place of 271 fingers of 1.22 µm, so the top current rose by about 16 % while the base moved by under 2 %. The ring bench now runs the top code with ``pre_layout=1`` as well (row ``range_high_pre_layout``), and the lowest value is 639.0 MHz at ss, 1.14 V and -40 °C. The DAC's sources kept 0.120 V beyond V_dsat at ss, 1.14 V, 125 °C and the top code, against 0.148 V before (an operating-point deck of the DAC with ``vring`` forced to the bench's value, outside CI).

Word scaling on a stale DAC base
   The controller counted the DAC's base as 2168 LSB, 271 fingers at one cell each, after the band and fine cells had been widened to 1.5 µm while the base fingers stayed at 1.22 µm. The netlist gave 1793 to 1817 LSB in the model bench's characterisation, so a word scaled at an N step was off by the share of the base in the current. The base and band unit in LSB now live in ``rtl/dac_pkg.sv``, the base is drawn at the width of the other cells so that it is an exact number of LSB, and ``tests/test_dac_law.py`` computes both from the devices of ``spice/dac.sp`` and fails when the package or the logic bench's parameters part from them.

Drift weights fitted on the earlier DAC
   The first table of drift weights was fitted on parameter files of the DAC with 1.5 µm cells, and the script that fitted it was not kept. After the cells went to 1.8 µm and the base to 192 cells, the fine LSB was about 1.2 times larger and the same table left the loaded word up to 1.34 % off (ss). ``model/drift_weights.py`` now fits the table from parameter files committed under ``tests/cases/drift_params/`` and writes ``rtl/drift_pkg.sv``, and ``tests/test_drift_weights.py`` fails when the package and the fit part. After the refit the worst error is 0.42 %.

Controller and driver
---------------------

Search rerun from band 8
   A rerun after four bad lock windows bisected the bands from band 8, fine 512 whatever N was, so at N = 6 the tile was clocked near 584 MHz and then 426 MHz for about 0.5 ms. A rerun now walks from the live word towards the goal and sizes each step from the counts gained so far, so the ring does not pass the target by more than the last step. The logic bench's ``rerun_walk`` case found at most 100.03 % of the target during the walk, the last step's error of about one count.

Mirror read at the driver's return
   The driver cases checked LIVE.n and STATE.state at the moment the DVFS call returned. Both come from the register block's mirror, which is refreshed within about 250 reference cycles, and the call now returns about 2 µs after the step, so after the refitted drift weights the mirror still showed the previous N and the SCALE state in both step cases. The cases then judged a mirrored field within one refresh. The register block now fetches an entry from ``clk_ref`` when it is read, and the cases read LIVE and STATE once at the return.

Ready unknown during the bus reset
   The first register block without the mirror drove ``pready`` from its fetch state and from ``psel``, ``penable`` and ``paddr``, which are unknown while ``presetn`` is held, so the reset test counted unknown bits on ``pready`` before the bus was released. ``pready`` is now high while the ``pclk`` reset is asserted, and an entry read waits for its fetch only once the reset is released.
