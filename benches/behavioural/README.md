# Behavioural loop

This bench closes the Fostile loop around the controller RTL, which runs in ngspice through `d_cosim` and Icarus, with every analog block replaced by a behavioural model. It is a design aid for the logic and holds no IP. `run_loop.py` writes the deck, runs it and judges it; `gear_model.py` is the reference-cycle model from which the integral path's gear rule was chosen.

## Models

| Block | Model |
|---|---|
| Reference | 50 MHz pulse with 100 ps edges through 50 Ω into 20 fF |
| Controller | `fostile_ctrl` from `build/rtl/fostile_ctrl.vvp`, wrapped by `benches/ctrl_cosim.py` |
| Oscillator | f = 600 MHz · (I / 6000)^0.8 with I = 999.7 + 300 · band + fine in fine codes, so a fine code is 80 kHz at 600 MHz |
| Proportional path | I is scaled by 1 + α (up − dn), α = 0.15 + 0.05 · prop_sel, giving K_I · Ip = α κ f (144 MHz at 600 MHz) |
| Divider | phase integrator at f / N, its rising edge where the phase passes a whole cycle, N taken by a d_dff at each divider edge |
| PFD | two d_dff with a shared reset through a 100 ps AND, held in reset while `pfd_en` is low |
| Bang-bang detector | d_dff clocked by the divider sampling the reference, `early` from its inverted output |

The oscillator stops while `hold` is high and starts 3 ns after the edge at which the controller loads its presets, from a divider phase chosen so that the first divider edge lands 2 ns before or after a reference edge. The bridges take a digital edge at the first time point past the threshold, so the maximum step is 10 ps rather than the 33 ps that 50 steps a cycle would give (at 33 ps the detector's zero sat 20 to 30 ps off the true alignment).

## Cases and results

Each case is run with `python3 -m benches.behavioural.run_loop CASE`. The loop is called locked when every phase error in the last microsecond is within 50 ps, the controller is in its tracking gear and the undithered word moves by at most two codes. Lock time is counted from ring start or from the N step to the last reference edge with an error above 50 ps. The figures below come from the behavioural loop on this machine (ngspice 45, one thread, trap integration), with another run sharing the processor.

| Case | Start | Locked | Lock time | Tracking gear from | Largest error | Last-microsecond error | Run time (simulated) |
|---|---|---|---|---|---|---|---|
| `fast_early` | N = 12, word 0.10 % fast, divider 2 ns early | yes | 1.90 µs | 1.80 µs | 8023 ps | 18.6 ps | 31 s (3 µs) |
| `slow_late` | N = 12, word 0.10 % slow, divider 2 ns late | no | 1.96 µs | 1.84 µs | 8127 ps | 55.4 ps | 37 s (3 µs) |
| `step_down` | `fast_early`, then N 12 to 6 at 3 µs with a word 0.3 % fast | yes | 1.55 µs | 1.43 µs | 276 ps | 6.5 ps | 87 s (7 µs) |
| `step_up` | N = 6, then N 6 to 12 at 3 µs with a word 0.3 % fast | yes | 1.49 µs | 1.37 µs | 282 ps | 10.7 ps | 77 s (7 µs) |

These figures come from the controller with the PFD's sign in its decision (`rtl/phase_decision.sv`), acquisition step 6 codes a cycle at N = 12, run one case after another with other simulations sharing the processor. `slow_late` misses the bench's 50 ps bound by 5.4 ps at 2.01 µs, the first edge of its last microsecond, and its error is about 10 ps from there on. In its first cycles after the ring starts (0.08 to 0.14 µs) UP is still high half a reference period after the reference edge, so the integral takes the PFD's sign and starts its acquisition gear again, and the change to the tracking gear comes about 0.5 µs later than with the bang-bang decision alone. The same case with `up` and `dn` tied low gives the earlier run's phase errors exactly. Before the PFD's sign was added (acquisition step 8 codes a cycle), both start cases locked at 1.38 and 1.40 µs, after an error that grew to -7.6 or -7.7 ns in the first two or three compared cycles and then slipped by one reference period. Every case settles on the word nearest its target (500 or 501 at N = 12, 623 at N = 6). In the acquisition gear the word swings by about ±70 codes around its target at N = 12, and the change to the tracking gear ends the swing.

## Gear rule

`python3 -m benches.behavioural.gear_model` runs the integral path, bit for bit as in `rtl/integral_path.sv` and with the parameters of `rtl/integral_pkg.sv` (read through `model/integral.py`), in a loop that advances one reference cycle at a time, with proportional corrections of 0.15 to 0.3 a cycle, three or four cycles of latency, N = 6 and 12, starting phase errors up to 2 ns and words up to 60 codes off. The worst case of each rule with the product's acquisition step of 8 codes a cycle at N = 12 is below.

| Reversals | Run limit | Midpoint load | Cycles to settle within 25 ps | Final word error |
|---|---|---|---|---|
| 3 | 32 | yes | not within 1500 | 10.1 codes |
| 4 | 32 | yes | 266 | 0.23 codes |
| 6 | 32 | yes | 200 | 0.23 codes |
| 6 | 16 | yes | not within 1500 | 76 codes |
| 6 | 32 | no | not within 1500 | 49 codes |

The acquisition gear's limit cycle has runs of 9 to 33 equal decisions, mostly 11 to 19, so a rule based on frequent sign changes never fires, and a run limit of 16 can clear the count at every run. Six reversals were kept, two more than the fewest that pass, for margin against a noisy detector. The same rule was first chosen with an acquisition step of one code a cycle, where it settled within 244 cycles.
