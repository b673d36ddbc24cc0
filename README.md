# Fostile

Fostile is a per-tile clock PLL for IHP SG13G2. It multiplies a 50 MHz reference by N = 6 to 12 and delivers 300 to 600 MHz from 1.2 V ±5 % at -40 to 125 °C. The loop is a hybrid: a NAND tristate PFD drives a current-steering proportional path that injects charge straight into the supply node of a three-stage feed-forward cross-coupled (FF-CC) ring, and a bang-bang detector feeds a digital integral path that sets the segmented PMOS current DAC feeding the same node. The proportional current is a programmable fraction of the DAC current, so the loop bandwidth, α·κ·f_ref/2π, is the same at every N.

```
 ref_in ─► refbuf ─┬──────────────────────────────► clk_ref ─► controller (rtl/)
                   │                                              │ band_t, fine, prop_sel, n, pfd_en, hold
              ┌────┴───┐  up/dn  ┌──────┐  Ip pulses             │
              │  pfd   ├────────►│ prop ├──────────┐             │
              └────┬───┘         └──▲───┘          ▼             │
              ┌────┴───┐  early     │ iprop_ref ┌───────┐ vring ┌─┴─────────┐ ph0..5 ┌────────┐
              │  bbpd  ├────────────┼──────────►│  dac  ├──────►│ ring_core ├───────►│ outbuf ├─► clk_out (200 fF)
              └────▲───┘            └───────────┤ pmos  │       │   FF-CC   │        └───┬────┘
                   │ div                        └───▲───┘       └───────────┘            │ clk_vco
                   └──────────── divider (3 × div23) ◄─┼─────────────────────────────────┘
                                                bias ──┘ vbp (filtered inside dac)
```

## Results

Every figure below comes from the schematic with junction areas and estimated wire loads (the ring core is not drawn yet), or from the loop model with parameters measured on that schematic at the same corner. All come from one run of `.ci/run` in a clean clone with an empty HOME, on commit "Pending list, README results, design review and controller documents brought up to the merged design" (58 minutes in all, 34.5 of them for the spec check). That run's fault stage failed on `prop_replica_half`, because the model bench stopped on a loop that had lost lock instead of printing its figures. The model bench was mended in two later commits. After them, the model bench on a copy with that fault applied (`signoff sim`, typical and fast corners) printed bandwidths of 0.979 to 1.218 MHz, a plain miss at both, and the unfaulted bench at the slow corner gave the figures below unchanged. A clean-clone `signoff run --only faults` of the first of those commits was stopped before its verdict. Its faulted start bench had printed 186 to 194 MHz after release at the top code and its faulted logic bench 2 failed cases, and in the full run above signoff judged both faults caught. The whole `.ci/run` was not repeated after these commits. The ring figures are the worst over the three process and supply corners at -40, 27 and 125 °C, and the detector figure is the worst of 16 fixed-seed mismatch samples at the typical corner.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| range_low | ≤ 300 MHz | 237.9 MHz (ff, 125 °C) | ring bench, schematic | met |
| range_high | ≥ 600 MHz | 644.2 MHz (ss, -40 °C) | ring bench, schematic | met |
| band_overlap | ≥ 15 % | 23.5 % (ff, 125 °C) | ring bench, schematic | met |
| single_mode | 1 | 1 at every corner and temperature | ring bench, schematic | met |
| lock_typical | 1 | 1, from -3.29 ns | loop bench, schematic | met |
| lock_corners | 1 at every corner | 1 at tt, ss and ff | loop bench, schematic | met |
| ref_spur | ≤ -32 dBc | -51.7 dBc (ss, from the run) | loop bench, schematic, with detector mismatch | met |
| static_phase_error | ≤ 400 ps | 19.7 ps (ff) | loop bench, schematic | met |
| static_phase_error_mismatch | ≤ 400 ps | 10.1 ps | detector bench, 16 samples | met |
| power | ≤ 14 mW | 5.92 mW | loop bench, schematic | met |
| model_agreement | ≤ 20 % | 92.0 % (tt) to 128.5 % (ff) | loop bench, model against schematic | unmet, pending |
| bandwidth | 1.2 to 3 MHz | 1.464 (ss) to 1.824 MHz (ff) over N = 6 to 12 | model | met |
| peaking | ≤ 2 dB | 1.198 dB (ff) | model | met |
| nstep_phase_error | ≤ 1 ns | 0.408 ns (ff) | model | met |
| temperature_ramp | 0 | 0 at every corner | model | met |
| jitter | ≤ 12 ps | 3.73 ps (tt), 5.76 (ss), 5.49 (ff), estimate | model bench: ISF and `.noise` of the schematic, quantisation from the model, shaped by the model's loop; `signoff sim` at each corner after the run above | met |
| logic_bench, logic_cases | 0, ≥ 6 | 0 failures in 11 cases | logic bench (RTL and model) | met |
| reset_test | 0 | 0 | logic bench (Icarus) | met |
| flow rows | | flow not built yet | | pending |

The jitter estimate (`doc/jitter.rst`) also meets the 8 ps stretch at every corner. The slow and fast figures predate the present `vbp` filter, with which the bias line gave 4.7 to 5.5 ps against the plan's 1.5 ps and the total with the bang-bang gain matched to the estimate's own jitter rose to 7.2 to 9.3 ps. With the present filter the typical corner gives 2.46 ps for the bias line and 3.92 ps with the matched gain (`signoff sim`, model bench, 16.9 minutes). With the estimate in it, the model bench took 18 to 21 minutes a corner on a shared machine.

Rows of the project's own, on the start bench over four fixed-seed mismatch samples at the typical corner: one mode from every start state at the start-up band and at the top code (`start_modes`), the wanted phase order after the release of `hold` at both (`start_release_order`), and 745 to 769 MHz after release at the top code (`start_top_frequency`, at least 600).

Other figures of the same run: the DAC's output conductance is at most 2.3 % of g_ring (ss, 125 °C), `vdd - vring` at the top code is at least 0.378 V, and the DAC sources keep 0.142 V beyond V_dsat at ss, 125 °C (an operating-point run outside CI). In that run the loop bench took 27.0 to 28.4 minutes a corner on one core (tuning about 2, closed run 17.0 to 20.2, the 16 detector mismatch samples 6.2 to 7.7), the model bench 13.2 to 14.6 minutes (characterisation 6.8 to 8.2), one ring run about 6 minutes and one start sample 3.2 to 4.0 minutes. The lock transient of a typical loop run of the same circuits (`signoff sim`, same figures), with the 5000 ppm reference step after cycle 40, is `doc/lock_transient.png`, written by `benches/plots.py` from the bench's `lock_history.csv` (`make lock` remakes it).

## Blocks

| Block | File | Function |
|---|---|---|
| bias | `spice/bias.sp` | beta multiplier on rppd with start-up |
| dac | `spice/dac.sp` | 15 thermometer band units and a 10-bit fine word into `vring`, `vbp` low-pass, replica for the proportional current |
| ring_core | `spice/ring_core.sp`, `layout/ring_core.py` | three-stage pseudo-differential FF-CC ring, six readout buffers, `hold`, drawn in 6513 µm² (53.08 × 122.70 µm) and simulated from its extraction |
| outbuf | `spice/outbuf.sp` | level restorer to full swing, 200 fF driver, divider output |
| div23, divider | `spice/div23.sp`, `spice/divider.sp` | three extended-range TSPC 2/3 cells, N = 6 to 12, ratio retiming |
| pfd | `spice/pfd.sp` | NAND tristate PFD with delayed reset and enable |
| prop | `spice/prop.sp` | current-steering proportional path, α = 0.15 + 0.05 · prop_sel, regulated dump node |
| bbpd | `spice/bbpd.sp` | StrongARM latch with SR latch |
| refbuf | `spice/refbuf.sp` | reference input buffer |
| top | `spice/fostile.sp` | connects the blocks, with estimated wire loads |
| controller | `rtl/fostile_logic.sv` and the modules beside it | integral path with acquisition and tracking gears, ΔΣ on the fine word, band search, word scaling, recentring, lock and loss of lock, lost reference, start-up sequencer with a hold watchdog, APB register block |
| loop core | `rtl/fostile_ctrl.sv` | the integral path and launch logic alone, with preset inputs, for the closed loop on transistors |
| model | `model/` | edge-by-edge loop model, its cocotb harness around the RTL, block characterisation |

| Document | Contents |
|---|---|
| `doc/controller.rst` | ports, sequencer, band search, scaling, recentring, flags, gains |
| `doc/registers.rst` | register map (also `tb/regmap.py`) |
| `doc/model.rst` | the loop model and its bench |
| `doc/jitter.rst` | the random-jitter estimate by source, and `doc/phase_noise.png` |
| `doc/characterisation.rst` | block measurements that feed the model at each corner |
| `doc/loop_bench.rst` | the closed loop on transistors, its timing and the model comparison |
| `doc/design_review.rst` | review findings of the plan and of the ring's change, with the run that covers each |
| `doc/ring_core_layout.rst` | floorplan, ports and checks of the drawn ring core |
| `doc/failures.rst`, `doc/attempts.rst` | design failures met on the way, and attempts at rows not met at first |

## Set-up and use

Two commands do everything on a fresh machine of this kind (ngspice 45, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`). Both install the Python packages they need from `requirements.txt` (numpy, matplotlib, pytest and cocotb).

| Command | What it does |
|---|---|
| `make lock` | builds the controller and runs the closed loop on transistors at the typical corner, then writes the lock transient to `doc/lock_transient.png` |
| `make test` | builds the controller and runs every test of the project's own measurements, scripts, model and logic |

Other targets: `make ring CORNER=ss_1v14_125c`, `make loop CORNER=...`, `make model CORNER=...`, `make phase-noise` (the model bench at the typical corner, then `doc/phase_noise.png`), `make divider CORNER=...`, `make core CORNER=...` (one bench at one corner), `make start` (the start bench's mismatch samples), `make logic` (the logic bench), `make loop-op` (the closed deck's DC point at the crossing corners), `make layout` (the ring core's GDS and `doc/ring_core_layout.png`), `make rtl-check`, `make behavioural` (the loop on behavioural blocks around the real controller) and `make signoff`.

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). `make signoff` runs `signoff run signoff/ring_core.toml` and `signoff run signoff/fostile.toml`. The first judges the drawn ring core alone (kind analog, `signoff/ring_core.limits.toml`), and until the core is drawn its one row is pending. The second simulates every bench at the typical, slow and fast corners and judges each figure against the specification's limits in `signoff/fostile.limits.toml`. Both limits files are locked copies. Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI prints. A run that ends SIGNOFF OPEN has failed nothing outside that list.

### Core bench

The core bench (`benches/core.py`, bench `core` of `signoff/ring_core.toml`) simulates the ring core alone, from the netlist that signoff supplies for `ring_core`. That netlist is the extracted layout once the core is drawn, and the schematic until then. It feeds `vring` from a current source in parallel with the DAC's output conductance, at two codes, band 0 fine 0 and band 15 fine 1023. Every phase drives the input of an output buffer (three instances of `spice/outbuf.sp`, each with the loop's 200 fF and 15 fF loads), and the loop's estimated wire loads are placed on `vring` (25 fF) and on each phase (4 fF).

The current and the conductance are taken from a DC sweep of the schematic bias and DAC (`spice/bias.sp`, `spice/dac.sp`) at the code, with `vring` forced from 0.2 V to 0.1 V below the supply in 5 mV steps. They are read at the mean `vring` that the ring settles to after the release of `hold`, the conductance as the slope over ±10 mV. The release runs again when that voltage lies more than 20 mV from the one the source was taken at. The source holds none of the DAC's capacitance and has no compliance limit, so `vring` is not held below the supply.

The start states are those of the ring bench (`benches/start_states.py`): the release of `hold`, the two latches, the static differential state and three fixed-seed random states, and at band 0 also the slow ramp of `vring`. Each runs with trapezoidal integration for 22 cycles at 50 steps a cycle or more, with no step longer than 100 ps. Runs at one current are told apart by their phase order and by frequency within 5 %. A phase order met at both currents is one mode, and a run that does not reach sustained oscillation is a mode of its own.

| Figure | Meaning |
|---|---|
| `bottom_ma`, `top_ma` | DAC current at the code, at the ring's `vring` |
| `bottom_gout_ms`, `top_gout_ms` | DAC output conductance at the same point |
| `bottom_at_v`, `top_at_v` | `vring` at which both are read |
| `bottom_mhz`, `top_mhz` | frequency after the release of `hold` (0 if the ring stops) |
| `bottom_modes`, `top_modes` | modes at one current |
| `modes` | modes over both currents, judged by `single_mode_extracted` (exactly 1) |
| `minutes` | run time |

The figures below come from the schematic of the ring core, each corner from one run of `signoff sim -j 1 signoff/ring_core.toml core --corner NAME` on one core. Every start state at both currents reached the wanted phase order (ph0 to ph5).

| Corner | Temperature | Band 0 fine 0 | Band 15 fine 1023 | `modes` |
|---|---|---|---|---|
| tt, 1.20 V | -40 °C | 405.7 µA, 28.7 µS, 159.1 MHz | 3.172 mA, 318.5 µS, 744.6 MHz | 1 |
| tt, 1.20 V | 27 °C | 426.3 µA, 24.3 µS, 171.7 MHz | 3.339 mA, 297.5 µS, 755.6 MHz | 1 |
| tt, 1.20 V | 125 °C | 469.3 µA, 20.4 µS, 196.3 MHz | 3.680 mA, 296.6 µS, 770.8 MHz | 1 |
| ss, 1.14 V | -40 °C | 347.0 µA, 29.8 µS, 132.0 MHz | 2.713 mA, 351.8 µS, 643.6 MHz | 1 |
| ss, 1.14 V | 27 °C | 368.7 µA, 25.2 µS, 143.2 MHz | 2.887 mA, 339.1 µS, 659.7 MHz | 1 |
| ss, 1.14 V | 125 °C | 409.5 µA, 21.2 µS, 164.8 MHz | 3.208 mA, 364.5 µS, 682.3 MHz | 1 |
| ff, 1.26 V | -40 °C | 477.7 µA, 28.5 µS, 193.6 MHz | 3.721 mA, 303.9 µS, 862.5 MHz | 1 |
| ff, 1.26 V | 27 °C | 498.2 µA, 24.2 µS, 208.0 MHz | 3.890 mA, 283.1 µS, 866.8 MHz | 1 |
| ff, 1.26 V | 125 °C | 545.4 µA, 20.7 µS, 235.4 MHz | 4.268 mA, 276.4 µS, 871.3 MHz | 1 |

A corner took 5.9 (tt), 4.9 (ss) and 5.4 minutes (ff), and one temperature 1.6 to 2.2 minutes. The extracted netlist has not been timed. As a check of the source, the ring bench's deck with the DAC on transistors and one output buffer, run outside signoff at ss, 1.14 V and 27 °C at the top code, gave 2.853 mA at a `vring` of 0.755 V and 660.9 MHz, against 2.887 mA, 0.755 V and 659.7 MHz from the core bench.

The bench was also run, outside signoff, at tt, 1.20 V and 27 °C on a copy of the schematic with the auxiliary inverters at the size of the main ones. It printed `modes = 10`, because no start state oscillated at band 0 and the static differential state stayed still at the top code.
