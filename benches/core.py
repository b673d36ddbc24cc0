"""Core bench: the ring core alone, fed through the DAC's output conductance at the bottom and top band currents."""

import sys
import time

import numpy as np

from benches import cost, measure, ring, sim, start, start_states

# label, band, fine, slow ramp of vring, guessed frequency and vring
CODES = (("bottom", 0, 0, True, 240e6, 0.5),
         ("top", ring.BANDS - 1, ring.FINE_TOP, False, 750e6, 0.8))
SWEEP_LOW = 0.2
SWEEP_TOP = 0.1
SWEEP_STEP = 0.005
SLOPE_SPAN = 0.01
VRING_TOLERANCE = 0.02
CLOCK_LOAD = "200f"
DIVIDER_LOAD = "15f"
VRING_WIRE = "25f"
PHASE_WIRE = "4f"

SPICE = sim.ROOT / "spice"
PHASES = ring.PHASES
PROBES = ring.PROBES


def norton(volts, currents, at, span=SLOPE_SPAN):
    """DAC current and output conductance at vring = at, from a DC sweep of its output.

    The conductance is the slope over +-span, positive for a current that falls as
    vring rises.
    """
    try:
        volts = np.asarray(volts, dtype=float)
        currents = np.asarray(currents, dtype=float)
        at, span = float(at), float(span)
    except (TypeError, ValueError):
        raise ValueError("DAC sweep is not numeric") from None
    if volts.ndim != 1 or volts.shape != currents.shape or volts.size < 3:
        raise ValueError("DAC sweep needs matching columns of at least three points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(currents))):
        raise ValueError("DAC sweep holds NaN or infinite values")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("DAC sweep voltages do not rise")
    if not (np.isfinite(at) and span > 0 and volts[0] <= at - span and at + span <= volts[-1]):
        raise ValueError("vring %r V lies outside the DAC sweep %g to %g V" % (at, volts[0], volts[-1]))

    current = float(np.interp(at, volts, currents))
    low, high = np.interp([at - span, at + span], volts, currents)
    conductance = float(-(high - low) / (2 * span))
    if current <= 0:
        raise ValueError("DAC sources no current at %.3f V" % at)
    if conductance <= 0:
        raise ValueError("DAC current does not fall with vring at %.3f V" % at)
    return current, conductance


def count_over(groups):
    """Modes reached over several currents, each group the (label, result) runs of one.

    Within a current, runs are told apart as the ring bench does. A phase order met at
    several currents is one mode, counted as many times as the most that one current
    splits it by frequency, because the frequency follows the current. Every run that
    does not oscillate is a mode of its own.
    """
    if not isinstance(groups, (list, tuple)) or not groups:
        raise ValueError("groups must be a non-empty list of runs")
    stopped, widest = 0, {}
    for number, runs in enumerate(groups):
        if not isinstance(runs, (list, tuple)) or not runs:
            raise ValueError("group %d holds no runs" % number)
        by_order = {}
        for label, result in runs:
            if result is None:
                stopped += 1
                continue
            if not isinstance(result, dict) or "f" not in result or "order" not in result:
                raise ValueError("run %r of group %d has no frequency and order" % (label, number))
            start_states.count([(label, result)])
            key = measure._canonical(tuple(int(k) for k in result["order"]))
            by_order.setdefault(key, []).append((label, result))
        for key, subset in by_order.items():
            widest[key] = max(widest.get(key, 0), start_states.count(subset))
    return sum(widest.values()) + stopped


def dac_sweep(corner, label, band, fine):
    """DAC current against a forced vring at one code, with the bias and the replica's load."""
    name = "dac_%s" % label
    high = corner.vdd - SWEEP_TOP
    lines = ["* core bench %s" % name, corner.includes().rstrip(),
             ".include %s" % (SPICE / "bias.sp"),
             ".include %s" % (SPICE / "dac.sp"),
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 vbp vbn bias",
             "xdac vdd 0 vbp %s %s vdac iprop_ref dac" % (
                 " ".join("band_t%d" % k for k in range(ring.BANDS - 1)),
                 " ".join("fine%d" % k for k in range(10))),
             "xmirror iprop_ref iprop_ref 0 0 sg13_lv_nmos w=20u l=2u ng=20 "
             "ad=3.8p as=4.1p pd=27.6u ps=30.2u",
             "vforce vdac 0 %.4f" % SWEEP_LOW]
    lines += ring.code_sources(band, fine)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "dc vforce %.4f %.4f %.4f" % (SWEEP_LOW, high, SWEEP_STEP),
              "wrdata %s.dat v(vdac) i(vforce)" % name, ".endc", ".end", ""]
    sim.run_deck("\n".join(lines), corner.folder, name)
    data = sim.read_wrdata(corner.folder / (name + ".dat"))
    if "v(vdac)" not in data or "i(vforce)" not in data:
        raise sim.SimError("%s: no v(vdac) or i(vforce) in the sweep file" % name)
    return data["v(vdac)"], data["i(vforce)"]


def deck(corner, name, source, analysis, release=None, extra=()):
    """The ring core on a Norton source, its phases loaded by three output buffers."""
    current, conductance, at = source
    lines = ["* core bench %s" % name, corner.includes().rstrip(),
             ".include %s" % (SPICE / "outbuf.sp"),
             "vdd vdd 0 {vdd}",
             "idac 0 drive %.6e" % (current + conductance * at),
             "rdac drive 0 %.6e" % (1 / conductance),
             "vsense drive vring 0",
             "cw_vring vring 0 %s" % VRING_WIRE,
             "xring vring 0 hold holdb %s ring_core" % " ".join(PHASES)]

    # every phase sees one slicer input, as ph0 and ph3 do in the loop
    for k in range(3):
        suffix = "" if k == 0 else str(k)
        lines += ["xout%d vdd 0 ph%d ph%d clk_out%s clk_vco%s outbuf" % (k, k, k + 3, suffix, suffix),
                  "cout%d clk_out%s 0 %s" % (k, suffix, CLOCK_LOAD),
                  "cvco%d clk_vco%s 0 %s" % (k, suffix, DIVIDER_LOAD)]
    lines += ["cw_%s %s 0 %s" % (phase, phase, PHASE_WIRE) for phase in PHASES]

    lines += ring.hold_sources(release)
    lines += list(extra)
    lines += [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += list(analysis)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def transient(corner, name, source, step, stop, release=None, extra=()):
    step = min(step, start.MAX_STEP)
    analysis = ["tran %.4g %.6g 0 %.4g" % (step, stop, step),
                "wrdata %s.dat %s" % (name, " ".join(PROBES))]
    sim.run_deck(deck(corner, name, source, analysis, release, extra), corner.folder, name)
    data = sim.read_wrdata(corner.folder / (name + ".dat"))
    missing = [p for p in ["time"] + PROBES if p not in data]
    if missing:
        raise sim.SimError("%s: no %s in the waveform file" % (name, ", ".join(missing)))
    return data


def runner(source):
    """A transient in the form that start_states.start_runs calls, on one fixed source."""
    def run(corner, name, band, fine, step, stop, release=None, extra=()):
        return transient(corner, name, source, step, stop, release, extra)
    return run


def release(corner, label, sweep, guess, at):
    """Release of hold on the Norton source, linearised again at the vring that the ring settles to.

    Returns the mode, the frequency (0 if the ring stops), the mean vring and the source.
    """
    state = {"at": at}

    def run(attempt, step, stop):
        state["source"] = norton(*sweep, state["at"]) + (state["at"],)
        name = "release_%s_%d" % (label, attempt)
        return transient(corner, name, state["source"], step, stop, release=ring.RELEASE)

    def moved(found, short):
        if short:
            state["at"] = float(np.clip(found["vring"], sweep[0][0] + SLOPE_SPAN,
                                        sweep[0][-1] - SLOPE_SPAN))
            return True
        if abs(found["vring"] - state["at"]) > VRING_TOLERANCE:
            state["at"] = found["vring"]
            return True
        return False

    mode, frequency, vring = start.release_runs(corner.vdd, run, "%s current" % label, guess, moved)
    return mode, frequency, vring, state["source"]


def main():
    corner = sim.Corner.from_env()
    corner.folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    groups, rows, figures = [], [], []

    for label, band, fine, ramp, guess, at in CODES:
        # dac current and slope from a dc sweep of bias and dac, read at the vring after release
        sweep = dac_sweep(corner, label, band, fine)
        mode, frequency, vring, source = release(corner, label, sweep, guess, at)

        runs = [("hold release", mode)]
        runs += start_states.start_runs(runner(source), corner, band, fine, frequency or guess,
                                        vring, ramp=ramp, prefix="start_%s_" % label)
        groups.append(runs)
        rows += [("%d %d" % (band, fine), name, result) for name, result in runs]
        figures += [("%s_ma" % label, source[0] * 1e3), ("%s_gout_ms" % label, source[1] * 1e3),
                    ("%s_at_v" % label, source[2]), ("%s_mhz" % label, frequency / 1e6),
                    ("%s_modes" % label, start_states.count(runs))]

    start_states.write(corner.folder / "core_modes.csv", rows)
    for name, value in figures:
        print("%s = %.6g" % (name, value))
    print("modes = %d" % count_over(groups))
    print("minutes = %.3g" % ((time.monotonic() - began) / 60))
    cost.report()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print("core bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
