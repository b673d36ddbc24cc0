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

Every figure below comes from the schematic (junction areas and estimated wire loads, no extracted layout), from one `signoff run signoff/fostile.toml` through `.ci/run` in a clean clone of this project (commit "Loop bench phase set from the closed deck's own prefix"). The ring figures are the worst over the three process and supply corners at -40, 27 and 125 °C; the detector figure is the worst of 16 fixed-seed mismatch samples at the typical corner.

| Row | Limit | Figure | Bench | Status |
|---|---|---|---|---|
| range_low | ≤ 300 MHz | 272.9 MHz (ff, 125 °C) | ring | met |
| range_high | ≥ 600 MHz | 657.5 MHz (ss, -40 °C) | ring | met |
| band_overlap | ≥ 15 % | 23.5 % (ff, 125 °C) | ring | met |
| single_mode | 1 | 1 at every corner and temperature | ring | met |
| lock_typical | 1 | 1, from -5.23 ns, within ±24.5 ps over the last 20 cycles | loop | met |
| lock_corners | 1 at every corner | the fast corner's closed deck finds no DC point | loop | pending |
| ref_spur | ≤ -32 dBc | -42.1 dBc at typical, -40.5 dBc at slow | loop | pending (fast corner) |
| static_phase_error | ≤ 400 ps | 10.2 ps at typical, 20.4 ps at slow | loop | pending (fast corner) |
| static_phase_error_mismatch | ≤ 400 ps | 10.1 ps | detector | met |
| power | ≤ 14 mW | 5.06 mW | loop | met |
| reset_test | 0 | 0 | logic | met |
| model rows, logic bench, flow | | not built yet | | pending |

Other figures of the same run: DAC output conductance at most 1.8 % of g_ring (ss, 125 °C), `vdd - vring` at the top code at least 0.41 V, PFD-BBPD zero offset at most 10.1 ps over the mismatch samples. At the slow corner the loop locks from -5.27 ns, with 20.4 ps of static phase error and a spur of -40.5 dBc. The closed loop at typical took 32.6 minutes on one core (1.34 µs of transient after 4 tuning runs and a 100 ns prefix), over the plan's 25 minutes. The lock transient of that run is `doc/lock_transient.png`, written by `benches/plots.py` from the bench's `lock_history.csv` (`make lock` remakes it).

## Blocks

| Block | File | Function |
|---|---|---|
| bias | `spice/bias.sp` | beta multiplier on rppd with start-up |
| dac | `spice/dac.sp` | 15 thermometer band units and a 10-bit fine word into `vring`, `vbp` low-pass, replica for the proportional current |
| ring_core | `spice/ring_core.sp` | three-stage pseudo-differential FF-CC ring, six readout buffers, `hold` |
| outbuf | `spice/outbuf.sp` | level restorer to full swing, 200 fF driver, divider output |
| div23, divider | `spice/div23.sp`, `spice/divider.sp` | three extended-range TSPC 2/3 cells, N = 6 to 12, ratio retiming |
| pfd | `spice/pfd.sp` | NAND tristate PFD with delayed reset and enable |
| prop | `spice/prop.sp` | current-steering proportional path, α = 0.15 + 0.05 · prop_sel, regulated dump node |
| bbpd | `spice/bbpd.sp` | StrongARM latch with SR latch |
| refbuf | `spice/refbuf.sp` | reference input buffer |
| top | `spice/fostile.sp` | connects the blocks, with estimated wire loads |
| controller | `rtl/*.sv` | integral path with acquisition and tracking gears, first-order ΔΣ on the fine word, band decoder, ratio launch on the falling edge |

The controller's ports, gears and the parts of the logic still to come are described in `doc/controller.rst`. Design failures met on the way are kept in `doc/failures.rst`, and the review of the plan in `doc/design_review.rst`.

## Set-up and use

Two commands do everything on a fresh machine of this kind (ngspice 45, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`). Both install the Python packages they need from `requirements.txt`.

| Command | What it does |
|---|---|
| `make lock` | builds the controller and runs the closed loop on transistors at the typical corner, then writes the lock transient to `doc/lock_transient.png` |
| `make test` | builds the controller and runs every test of the project's own measurements, scripts and logic |

Other targets: `make ring CORNER=ss_1v14_125c`, `make loop CORNER=...`, `make divider CORNER=...` (one bench at one corner), `make rtl-check`, `make behavioural` (the loop on behavioural blocks around the real controller) and `make signoff`.

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). `make signoff` runs `signoff run signoff/fostile.toml`, which simulates every bench at the typical, slow and fast corners and judges each figure against the specification's limits in `signoff/fostile.limits.toml`, a locked copy. Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI prints. A run that ends SIGNOFF OPEN has failed nothing outside that list.
