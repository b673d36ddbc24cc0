"""Ring bench: bias, DAC, ring core and output buffer on transistors at one corner and temperature."""

import csv
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim  # noqa: E402
import start_states  # noqa: E402
from start_states import sustained  # noqa: E402

BANDS = 16
FINE_TOP = 1023
SLOPE_FINE = 767
STEPS = 50
SETTLE = 3
COUNT = 17
RETRIES = 2
RELEASE = 1e-9
CODE_EDGE = 50e-12
SOURCE_OHMS = 100
CLOCK_LOAD = "200f"
DIVIDER_LOAD = "15f"
PROBE_TIME = 16e-9
PROBE_STEP = 20e-12
SHORT_MARGIN = 0.97
STEP_MARGIN = 1.04
FINE_GAIN = 1.2

DC_STEP = 0.01

PHASES = ["ph%d" % k for k in range(6)]
PROBES = ["v(vring)", "i(vsense)", "v(clk_vco)"] + ["v(%s)" % p for p in PHASES]


class Shortfall(Exception):
    """A run gave too few cycles or too few steps a cycle for its estimate."""


def code_sources(band, fine):
    """Logic drivers for a thermometer band code and a binary fine word, LSB first."""
    levels = [("band_t%d" % k, k < band) for k in range(BANDS - 1)]
    levels += [("fine%d" % k, bool((fine >> k) & 1)) for k in range(10)]
    lines = []
    for name, high in levels:
        lines.append("v%s %s_drive 0 %s" % (name, name, "{vdd}" if high else "0"))
        lines.append("r%s %s_drive %s %d" % (name, name, name, SOURCE_OHMS))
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


def deck(corner, name, band, fine, analysis, release=None, extra=(), ring=True):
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
    lines += code_sources(band, fine)
    lines += list(extra)
    lines += [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += list(analysis)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def transient(corner, name, band, fine, step, stop, release=None, extra=()):
    analysis = ["tran %.4g %.6g 0 %.4g" % (step, stop, step),
                "wrdata %s.dat %s" % (name, " ".join(PROBES))]
    text = deck(corner, name, band, fine, analysis, release, extra)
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


def checked(result, name):
    if result is None or result["f"] is None:
        raise Shortfall("%s: clk_vco does not toggle" % name)
    if result["cycles"] < COUNT:
        raise Shortfall("%s: %d cycles counted" % (name, result["cycles"]))
    if result["steps"] < STEPS:
        raise Shortfall("%s: %.1f steps a cycle" % (name, result["steps"]))
    return result


def code_run(corner, band, fine, expected, name):
    """Hold release at one code, a few cycles to settle, then the counted cycles."""
    step = 1 / (STEPS * STEP_MARGIN * expected)
    low = SHORT_MARGIN * expected
    start = RELEASE + SETTLE / low
    stop = start + (COUNT + 0.5) / low
    data = transient(corner, name, band, fine, step, stop, release=RELEASE)
    return data, segment(data, corner.vdd, start, stop)


def tune(corner, band, fine, expected, prefix="code"):
    """Runs one code; on a shortfall it runs again with the frequency it saw."""
    for attempt in range(RETRIES + 1):
        name = "%s_%02d_%04d_%d" % (prefix, band, fine, attempt)
        data, result = code_run(corner, band, fine, expected, name)
        try:
            return data, checked(result, "band %d fine %d" % (band, fine))
        except Shortfall:
            if attempt == RETRIES:
                return data, None
            expected = result["f"] if result and result["f"] else expected / 2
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
        data, found = tune(corner, 0, middle, expected)
        if found is not None:
            alive, result, start = middle, found, sustained(data)
        else:
            dead = middle
    return alive, result, start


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
    corner = sim.Corner.from_env()
    corner.folder.mkdir(parents=True, exist_ok=True)
    rows, notes = [], {}
    first_results = None

    # tuning curves
    curves, history = [], []
    start = probe(corner)
    expected = [start, FINE_GAIN * start]
    hold_start = None
    for band in range(BANDS):
        fines = [0, FINE_TOP] + ([SLOPE_FINE] if band == BANDS - 1 else [])
        results = []
        for fine, guess in zip(fines, expected + expected[1:]):
            data, result = tune(corner, band, fine, guess)
            if band == 0 and fine == 0 and result is not None:
                hold_start = sustained(data)
            results.append(result)
            rows.append({"band": band, "fine": fine,
                         "f_mhz": "%.3f" % (result["f"] / 1e6) if result else "",
                         "vring_v": "%.4f" % result["vring"] if result else "",
                         "i_ma": "%.4f" % (result["i"] * 1e3) if result else "",
                         "note": "" if result else "no sustained oscillation"})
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

    for name in ("fmin_mhz", "fmax_mhz", "band_overlap_pct", "dac_gout_ratio", "dac_headroom_v", "modes"):
        if name in figures:
            print("%s = %.6g" % (name, figures[name]))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print("ring bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
