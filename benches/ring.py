"""Ring bench: bias, DAC, ring core and output buffer on transistors at one corner and temperature."""

import csv
import re
import sys
import time

import numpy as np

from benches import cost, measure, sim, start_states
from benches.start_states import sustained

BANDS = 16
FINE_TOP = 1023
SLOPE_FINE = 767
STEPS = 50
RELEASE_SETTLE = 6
SETTLE = 2
COUNT = 6
HOLD_COUNT = 12
SLOPE_COUNT = 4
RETRIES = 2
RELEASE = 1e-9
CODE_EDGE = 50e-12
SOURCE_OHMS = 100
CLOCK_LOAD = "200f"
DIVIDER_LOAD = "15f"
PROBE_TIME = 30e-9
PROBE_STEP = 30e-12
SHORT_MARGIN = 0.96
STEP_MARGIN = 1.05
FINE_GAIN = (1.3, 1.5)

DC_STEP = 0.01

PRE_LAYOUT = re.compile(r"\bpre_layout\s*=\s*([^\s;]+)", re.IGNORECASE)
PRE_LAYOUT_GUESS = (0.7, 1.0)

PHASES = ["ph%d" % k for k in range(6)]
PROBES = ["v(vring)", "i(vsense)", "v(clk_vco)"] + ["v(%s)" % p for p in PHASES]


class Shortfall(Exception):
    """A run gave too few cycles or too few steps a cycle for its estimate."""


def code_sources(band, fine, changes=()):
    """Logic drivers for a thermometer band code and a binary fine word, LSB first.

    The fine word moves to each word of changes, (time, fine) pairs in rising
    time, over one code edge.
    """
    words = [fine] + [word for _, word in changes]
    times = [time for time, _ in changes]
    if any(later <= earlier + CODE_EDGE for earlier, later in zip(times, times[1:])):
        raise ValueError("fine word changes must be in rising time, a code edge apart")
    lines = []
    for k in range(BANDS - 1):
        lines.append("vband_t%d band_t%d_drive 0 %s" % (k, k, "{vdd}" if k < band else "0"))
    for k in range(10):
        bits = [(word >> k) & 1 for word in words]
        if len(set(bits)) == 1:
            lines.append("vfine%d fine%d_drive 0 %s" % (k, k, "{vdd}" if bits[0] else "0"))
            continue
        level = ["0", "{vdd}"]
        points = ["0 %s" % level[bits[0]]]
        for time, old, new in zip(times, bits, bits[1:]):
            points.append("%.6g %s %.6g %s" % (time, level[old], time + CODE_EDGE, level[new]))
        lines.append("vfine%d fine%d_drive 0 pwl(%s)" % (k, k, " ".join(points)))
    names = ["band_t%d" % k for k in range(BANDS - 1)] + ["fine%d" % k for k in range(10)]
    lines += ["r%s %s_drive %s %d" % (name, name, name, SOURCE_OHMS) for name in names]
    return lines


def hold_sources(release):
    """Hold high until release, or low throughout without one."""
    if release is None:
        lines = ["vhold hold_drive 0 0", "vholdb holdb_drive 0 {vdd}"]
    else:
        edge = (release, release + CODE_EDGE)
        lines = ["vhold hold_drive 0 pwl(0 {vdd} %.6g {vdd} %.6g 0)" % edge,
                 "vholdb holdb_drive 0 pwl(0 0 %.6g 0 %.6g {vdd})" % edge]
    return lines + ["rhold hold_drive hold %d" % SOURCE_OHMS,
                    "rholdb holdb_drive holdb %d" % SOURCE_OHMS]


def deck(corner, name, band, fine, analysis, release=None, extra=(), ring=True, changes=()):
    """One deck of the four cells; without the ring the DAC output is left to extra lines."""
    bands = " ".join("band_t%d" % k for k in range(BANDS - 1))
    fines = " ".join("fine%d" % k for k in range(10))
    lines = ["* ring bench %s" % name, corner.includes().rstrip(),
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 vbp vbn bias",
             "xdac vdd 0 vbp %s %s vdac iprop_ref dac" % (bands, fines),
             "* the proportional path's input mirror as the replica's load",
             "xmirror iprop_ref iprop_ref 0 0 sg13_lv_nmos w=20u l=2u ng=20 "
             "ad=3.8p as=4.1p pd=27.6u ps=30.2u"]
    if ring:
        lines += ["vsense vdac vring 0",
                  "xring vring 0 hold holdb %s ring_core" % " ".join(PHASES),
                  "xout vdd 0 ph0 ph3 clk_out clk_vco outbuf",
                  "cout clk_out 0 %s" % CLOCK_LOAD,
                  "cvco clk_vco 0 %s" % DIVIDER_LOAD]
        lines += hold_sources(release)
    lines += code_sources(band, fine, changes)
    lines += list(extra)
    lines += [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += list(analysis)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def transient(corner, name, band, fine, step, stop, release=None, extra=(), changes=()):
    analysis = ["tran %.4g %.6g 0 %.4g" % (step, stop, step),
                "wrdata %s.dat %s" % (name, " ".join(PROBES))]
    text = deck(corner, name, band, fine, analysis, release, extra, changes=changes)
    sim.run_deck(text, corner.folder, name)
    data = sim.read_wrdata(corner.folder / (name + ".dat"))
    missing = [p for p in ["time"] + PROBES if p not in data]
    if missing:
        raise sim.SimError("%s: no %s in the waveform file" % (name, ", ".join(missing)))
    return data


def cycle_mean(t, v, start, stop):
    """Time-weighted mean of v over [start, stop], interpolating at both ends."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("cycle_mean needs matching samples on a rising time axis")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("cycle_mean got NaN or infinite samples")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError("window %g to %g lies outside %g to %g" % (start, stop, t[0], t[-1]))
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.trapezoid(values, times) / (stop - start))


def segment(data, vdd, start, stop):
    """Frequency, ring voltage and current over whole cycles of clk_vco in [start, stop]."""
    t = data["time"]
    edges = measure.crossings(t, data["v(clk_vco)"], vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        return None
    first, last = edges[0], edges[-1]
    points = np.count_nonzero((t >= first) & (t <= last))
    return {"f": measure.frequency(edges) if edges.size >= 3 else None,
            "cycles": edges.size - 1,
            "steps": points / (edges.size - 1),
            "vring": cycle_mean(t, data["v(vring)"], first, last),
            "i": cycle_mean(t, data["i(vsense)"], first, last)}


def checked(result, name, count=COUNT):
    if result is None or result["f"] is None:
        raise Shortfall("%s: clk_vco does not toggle" % name)
    if result["cycles"] < count:
        raise Shortfall("%s: %d cycles counted" % (name, result["cycles"]))
    if result["steps"] < STEPS:
        raise Shortfall("%s: %.1f steps a cycle" % (name, result["steps"]))
    return result


def bracket(frequency):
    """Lowest and highest frequency of a guess, which is a number or a (low, high) pair."""
    low, high = frequency if isinstance(frequency, tuple) else (frequency, frequency)
    if not 0 < low <= high:
        raise ValueError("frequency guess %s is not a positive range" % (frequency,))
    return low, high


def plan(fines, expected, counts):
    """Step and counting windows of a run through the fine words of one band."""
    windows, time, settle, fastest = [], RELEASE, RELEASE_SETTLE, 0
    for fine, frequency, count in zip(fines, expected, counts):
        # the ring settles slowly after hold release and within a cycle after a fine step
        low, high = bracket(frequency)
        low *= SHORT_MARGIN
        start = time + settle / low
        stop = start + (count + 1) / low
        windows.append({"fine": fine, "start": start, "stop": stop, "count": count})
        time, settle, fastest = stop, SETTLE, max(fastest, high)
    step = 1 / (STEPS * STEP_MARGIN * fastest)
    return step, windows


def band_run(corner, band, fines, expected, counts, name):
    """One transient through the fine words of one band; a window's result is None if it has no edges."""
    step, windows = plan(fines, expected, counts)
    changes = [(before["stop"], after["fine"]) for before, after in zip(windows, windows[1:])]
    data = transient(corner, name, band, fines[0], step, windows[-1]["stop"], release=RELEASE,
                     changes=changes)
    results = [segment(data, corner.vdd, w["start"], w["stop"]) for w in windows]
    return data, windows, results


def first_window(data, windows):
    """The waveforms up to the end of the first window, where the first word is in force."""
    keep = data["time"] <= windows[0]["stop"]
    return {key: values[keep] for key, values in data.items()}


def tune(corner, band, fines, expected, counts=None, prefix="band"):
    """Runs one band through its fine words; on a shortfall it runs again with the frequencies it saw."""
    counts = counts or [COUNT] * len(fines)
    for attempt in range(RETRIES + 1):
        name = "%s_%02d_%s_%d" % (prefix, band, "_".join("%04d" % f for f in fines), attempt)
        data, windows, results = band_run(corner, band, fines, expected, counts, name)
        found, short = [], False
        for fine, result, count in zip(fines, results, counts):
            try:
                found.append(checked(result, "band %d fine %d" % (band, fine), count))
            except Shortfall:
                found.append(None)
                short = True
        if not short or attempt == RETRIES:
            return first_window(data, windows), found
        expected = [r["f"] if r and r["f"] else bracket(f)[0] / 2 for r, f in zip(results, expected)]
    raise AssertionError("unreachable")


def probe(corner):
    """Rough frequency of band 0 at fine 0 from a short run, to size the band runs."""
    data = transient(corner, "probe", 0, 0, PROBE_STEP, PROBE_TIME, release=RELEASE)
    edges = measure.crossings(data["time"], data["v(clk_vco)"], corner.vdd / 2, "rise")
    if edges.size < 3:
        return 1 / PROBE_TIME
    return measure.frequency(edges[-3:])


def lowest_code(corner, expected):
    """Bisects band 0 for the lowest fine code that oscillates; fine 1023 must."""
    dead, alive, result, start = 0, FINE_TOP, None, None
    for _ in range(FINE_TOP.bit_length()):
        if alive - dead <= 1:
            break
        middle = (dead + alive) // 2
        data, (found,) = tune(corner, 0, [middle], [expected], [HOLD_COUNT], prefix="lowest")
        if found is not None:
            alive, result, start = middle, found, sustained(data)
        else:
            dead = middle
    return alive, result, start


def pre_layout_netlist(text):
    """The netlist with every transistor on the kit's pre-layout setting, and how many it changed."""
    changed = 0

    def swap(match):
        nonlocal changed
        try:
            value = float(match.group(1))
        except ValueError:
            raise ValueError("unreadable device setting %r in the netlist" % match.group(0)) from None
        if value not in (0, 1):
            raise ValueError("device setting %r is neither 0 nor 1" % match.group(0))
        changed += value == 0
        return "pre_layout=1"

    return PRE_LAYOUT.sub(swap, text), changed


def pre_layout_corner(corner):
    """The corner with a copy of its netlist on pre_layout=1, written into the run folder."""
    if not corner.netlist.is_file():
        raise sim.SimError("missing netlist %s" % corner.netlist)
    text, changed = pre_layout_netlist(corner.netlist.read_text())
    copy = corner.folder / "cells_pre_layout.spice"
    copy.write_text(text)
    return sim.Corner(corner.name, corner.process, corner.vdd, corner.temp, corner.header, copy,
                      corner.folder, corner.seed), changed


def top_pre_layout(corner, fmax):
    """The top code with the extracted devices on the kit's pre-layout setting.

    signoff simulates extracted devices with pre_layout=0, which drops part of the gate
    overlap that capacitance-only extraction does not put back, so the top is also run
    with the schematic setting, which errs the other way.
    """
    pre_corner, changed = pre_layout_corner(corner)
    guess = tuple(share * fmax for share in PRE_LAYOUT_GUESS)
    _, (found,) = tune(pre_corner, BANDS - 1, [FINE_TOP], [guess], prefix="pre_layout")
    return found, changed


def dac_conductance(corner, band, fine, vring):
    """Output conductance of the DAC alone at one code, vring forced by a source."""
    sweep = ["vforce vdac 0 %.4f" % vring]
    analysis = ["dc vforce %.4f %.4f %.4f" % (vring - DC_STEP, vring + DC_STEP, DC_STEP),
                "wrdata dacout.dat i(vforce)"]
    text = deck(corner, "dacout", band, fine, analysis, extra=sweep, ring=False)
    sim.run_deck(text, corner.folder, "dacout")
    data = sim.read_wrdata(corner.folder / "dacout.dat")
    current = data.get("i(vforce)")
    if current is None or current.size != 3:
        raise sim.SimError("dacout: expected three points of i(vforce)")
    return float(-(current[2] - current[0]) / (2 * DC_STEP))


def main():
    began = time.monotonic()
    corner = sim.Corner.from_env()
    corner.folder.mkdir(parents=True, exist_ok=True)
    rows, notes = [], {}
    first_results = None

    # tuning curves
    curves, history = [], []
    start = probe(corner)
    expected = [start, tuple(gain * start for gain in FINE_GAIN)]
    hold_start = None
    for band in range(BANDS):
        fines, guesses = [0, FINE_TOP], list(expected)
        # the hold-release start state is judged on band 0's first window
        counts = [HOLD_COUNT if band == 0 else COUNT, COUNT]
        if band == BANDS - 1:
            slope_guess = expected[0] + SLOPE_FINE / FINE_TOP * (expected[1] - expected[0])
            fines.insert(1, SLOPE_FINE)
            guesses.insert(1, slope_guess)
            counts.insert(1, SLOPE_COUNT)
        data, found = tune(corner, band, fines, guesses, counts)
        if band == 0 and found[0] is not None:
            hold_start = sustained(data)
        for fine, result in zip(fines, found):
            rows.append({"band": band, "fine": fine,
                         "f_mhz": "%.3f" % (result["f"] / 1e6) if result else "",
                         "vring_v": "%.4f" % result["vring"] if result else "",
                         "i_ma": "%.4f" % (result["i"] * 1e3) if result else "",
                         "note": "" if result else "no sustained oscillation"})
        by_fine = dict(zip(fines, found))
        results = [by_fine[0], by_fine[FINE_TOP]] + ([by_fine[SLOPE_FINE]] if band == BANDS - 1 else [])
        if band == 0:
            first_results = results
        if None in results:
            curves.append(None)
            continue
        curves.append(tuple(results))
        history.append((results[0]["f"], results[1]["f"]))
        if len(history) > 1:
            expected = [2 * history[-1][k] - history[-2][k] for k in range(2)]
        else:
            span = history[-1][1] - history[-1][0]
            expected = [f + 0.75 * span for f in history[-1]]

    # lowest code of band 0 that oscillates
    figures = {}
    fmin_code, base = None, None
    if first_results[0] is not None:
        fmin_code, base = 0, first_results[0]
    elif first_results[1] is not None:
        fmin_code, base, hold_start = lowest_code(corner, start)
        rows.insert(1, {"band": 0, "fine": fmin_code, "f_mhz": "%.3f" % (base["f"] / 1e6),
                        "vring_v": "%.4f" % base["vring"], "i_ma": "%.4f" % (base["i"] * 1e3),
                        "note": "lowest oscillating code of band 0, taken as fmin"})
    if base is not None:
        figures["fmin_mhz"] = base["f"] / 1e6
    if curves[-1] is not None:
        figures["fmax_mhz"] = curves[-1][1]["f"] / 1e6
    if all(c is not None for c in curves):
        pairs = [(c[0]["f"] / 1e6, c[1]["f"] / 1e6) for c in curves]
        try:
            figures["band_overlap_pct"] = measure.band_overlap_pct(pairs)
        except ValueError as error:
            notes["band_overlap"] = str(error)

    # dac against ring at the top code
    if curves[-1] is not None:
        top, slope = curves[-1][1], curves[-1][2]
        g_ring = (top["i"] - slope["i"]) / (top["vring"] - slope["vring"])
        g_dac = dac_conductance(corner, BANDS - 1, FINE_TOP, top["vring"])
        figures["dac_gout_ratio"] = g_dac / g_ring
        figures["dac_headroom_v"] = corner.vdd - top["vring"]
        notes["g_ring_ms"] = "%.3f" % (g_ring * 1e3)
        notes["g_dac_ms"] = "%.4f" % (g_dac * 1e3)

    # top code with pre-layout devices
    top_guess = curves[-1][1]["f"] if curves[-1] is not None else bracket(expected[1])[1]
    pre_top, changed = top_pre_layout(corner, top_guess)
    # kept out of ring_tuning.csv, whose band 15 fine 1023 row is the tuning curve's own
    notes["pre_layout_devices_changed"] = str(changed)
    if pre_top is not None:
        figures["fmax_pre_layout_mhz"] = pre_top["f"] / 1e6
        notes["pre_layout_top"] = "%.3f MHz, vring %.4f V, %.4f mA" % (
            pre_top["f"] / 1e6, pre_top["vring"], pre_top["i"] * 1e3)
    else:
        notes["pre_layout_top"] = "no sustained oscillation"

    # start states
    if base is not None:
        fine = fmin_code
        runs = [("hold release", hold_start)]
        runs += start_states.start_runs(transient, corner, 0, fine, base["f"], base["vring"])
    else:
        # no code of band 0 runs after hold, so its start states run at the band's top code
        fine = FINE_TOP
        runs = [("hold release", None)]
        runs += start_states.start_runs(transient, corner, 0, fine, start, corner.vdd / 2)
    figures["modes"] = start_states.count(runs)
    start_states.write(corner.folder / "ring_modes.csv", [("0 %d" % fine, label, r) for label, r in runs])

    with open(corner.folder / "ring_tuning.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, ["band", "fine", "f_mhz", "vring_v", "i_ma", "note"])
        writer.writeheader()
        writer.writerows(rows)
    with open(corner.folder / "ring_notes.txt", "w") as handle:
        for key, value in notes.items():
            handle.write("%s = %s\n" % (key, value))

    for name in ("fmin_mhz", "fmax_mhz", "fmax_pre_layout_mhz", "band_overlap_pct", "dac_gout_ratio",
                 "dac_headroom_v", "modes"):
        if name in figures:
            print("%s = %.6g" % (name, figures[name]))
    print("minutes = %.2f" % ((time.monotonic() - began) / 60))
    cost.report()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print("ring bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
