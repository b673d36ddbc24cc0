"""Random jitter by source at N = 12 and 600 MHz, from transistor runs and the loop model at one corner."""

import math
import pathlib
import time

import numpy as np

from model import characterise, noise
from model.reference import F_REF

sim = characterise.sim
ring = characterise.ring

RATIO = 12
F_OUT = RATIO * F_REF
PROP_SEL = 3

NODES = ("a0", "b0", "a1", "b1", "a2", "b2")
KICK_NODE = "a0"
KICK_CHARGE = 4e-15
KICK_WIDTH = 20e-12
KICK_RUNS = 2
KICKS_PER_RUN = 12
KICK_SPACING = 6
GOLDEN = (math.sqrt(5) - 1) / 2
SETTLE_CYCLES = 8
TAIL_CYCLES = 6
SKIP_CYCLES = 2
JITTER_STEPS = 200
SNAPSHOT_CYCLE = 3
NOISE_SWEEP = "dec 5 1e3 1e9 1"
MATCH_ROUNDS = 30

NOISE_GROUPS = [("bias", "xbias."), ("bias", "xdac.xrf"), ("bias", "xdac.xcf"),
                ("prop", "xprop."), ("dac", "xdac."), ("prop", "rup"), ("prop", "rdn"),
                ("prop", "rprop_sel"), ("dac", "rband_t"), ("dac", "rfine")]
RING_SHARES = [("main", "xring.xmn_"), ("main", "xring.xmp_"), ("auxiliary", "xring.xan_"),
               ("auxiliary", "xring.xap_"), ("cross-coupled", "xring.xcn_"),
               ("cross-coupled", "xring.xcp_"), ("other", "")]


class JitterError(RuntimeError):
    pass


def _own_curve(curves, temp):
    for curve in curves:
        if curve["temp"] == float(temp):
            return curve
    raise JitterError("no curve at the corner's own %g C" % temp)


def operating_point(params, frequency=F_OUT):
    """Ring current, vring, K_I, g_ring and the DAC code at one output frequency, from the curves."""
    curve = _own_curve(params["ring"]["curves"], params["temp"])
    dac = _own_curve(params["dac"]["curves"], params["temp"])
    current = np.asarray(curve["i"], dtype=float)
    volts = np.asarray(curve["v"], dtype=float)
    freqs = np.asarray(curve["f"], dtype=float)
    if not freqs[0] <= frequency <= freqs[-1]:
        raise JitterError("%g MHz lies outside the ring curve, %g to %g MHz"
                          % (frequency / 1e6, freqs[0] / 1e6, freqs[-1] / 1e6))
    i = float(np.interp(math.log(frequency), np.log(freqs), current))
    v = float(np.interp(i, current, volts))
    k_i = float(np.interp(i, current, np.gradient(freqs, current)))
    g_ring = float(np.interp(i, current, np.gradient(current, volts)))
    need = i - dac["i_base"] + dac["gout"] * (v - dac["v_at"])
    band = int(min(max(need // dac["i_band"], 0), characterise.BANDS - 1))
    fine = int(round((need - band * dac["i_band"]) / dac["i_lsb"]))
    if not 0 <= fine <= characterise.FINE_TOP:
        raise JitterError("no DAC code gives %g mA" % (i * 1e3))
    return {"i": i, "v": v, "k_i": k_i, "g_ring": g_ring, "kappa": i * k_i / frequency,
            "band": band, "fine": fine, "i_lsb": dac["i_lsb"], "f": frequency}


# ring impulse sensitivity

def kick_times(run, period, start):
    """Kick centres of one run: every KICK_SPACING cycles, at phases spread by the golden ratio."""
    times = []
    for j in range(KICKS_PER_RUN):
        spread = ((run * KICKS_PER_RUN + j) * GOLDEN) % 1.0
        times.append(start + (j * KICK_SPACING + spread) * period)
    return times


def kick_source(times):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for t in times:
        points.append("%.6g 0 %.6g %.6g %.6g 0" % (t - KICK_WIDTH / 2, t, peak, t + KICK_WIDTH / 2))
    return "ikick 0 xring.%s pwl(%s)" % (KICK_NODE, " ".join(points))


def ring_lines(corner, point):
    lines = characterise.blocks("vtop")
    lines += ["vsense vtop vring 0",
              "xring vring 0 hold holdb ph0 ph1 ph2 ph3 ph4 ph5 ring_core",
              "xout vdd 0 ph0 ph3 clk_out clk_vco outbuf",
              "cout clk_out 0 %s" % characterise.CLOCK_LOAD,
              "cvco clk_vco 0 %s" % characterise.DIVIDER_LOAD,
              "cw_ph0 ph0 0 4f",
              "cw_ph3 ph3 0 4f",
              "cw_clkvco clk_vco 0 8f"]
    lines += ring.hold_sources(characterise.RELEASE)
    lines += characterise.static_sources(characterise.code_levels(point["band"], point["fine"]),
                                         corner.vdd)
    lines += characterise.static_sources(characterise.prop_levels(PROP_SEL), corner.vdd)
    return lines


def kick_deck(corner, point, run, name):
    period = 1 / point["f"]
    start = characterise.RELEASE + SETTLE_CYCLES * period
    times = kick_times(run, period, start)
    stop = times[-1] + TAIL_CYCLES * period
    step = period / JITTER_STEPS
    lines = characterise.deck_head(corner, "jitter ring kicks %s" % name, corner.temp)
    lines += ring_lines(corner, point)
    lines += [kick_source(times), ".options method=trap", ".control", "set wr_singlescale",
              "set wr_vecnames", "tran %.4g %.6g 0 %.4g" % (step, stop, step),
              "wrdata %s.dat v(vring) i(vsense) %s" % (name, " ".join("v(xring.%s)" % n for n in NODES)),
              ".endc", ".end", ""]
    return "\n".join(lines), times


def rising(t, v, level):
    """Times at which v rises through level, by linear interpolation."""
    below = (v[:-1] < level) & (v[1:] >= level)
    k = np.nonzero(below)[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def kick_run(corner, point, run, folder):
    name = "kicks%d" % run
    text, times = kick_deck(corner, point, run, name)
    log = sim.run_deck(text, folder, name)
    characterise.checked_temperature(log, corner.temp)
    data = sim.read_wrdata(pathlib.Path(folder) / (name + ".dat"))
    probes = ["v(xring.%s)" % n for n in NODES]
    missing = [p for p in ["time", "v(vring)"] + probes if p not in data]
    if missing:
        raise JitterError("%s: no %s in the waveform file" % (name, ", ".join(missing)))
    t = data["time"]
    settled = t > characterise.RELEASE + 3 / point["f"]
    level = 0.5 * float(np.mean(data["v(vring)"][settled]))
    edges = [rising(t[settled], data[p][settled], level) for p in probes]
    shifts, phases, period = noise.kick_shifts(edges, times, 1 / point["f"], SKIP_CYCLES,
                                               KICK_WIDTH)
    return {"isf": list(shifts / KICK_CHARGE), "phase": list(phases), "period": period,
            "kicks": times, "edges": edges[0], "data": {k: data[k] for k in ["time"] + probes
                                                            + ["v(vring)"]}}


def snapshots(kicked, phases):
    """Node voltages and mean vring at each phase, from a cycle before the first kick."""
    data = kicked["data"]
    edges = np.asarray(kicked["edges"])
    before = edges[edges < kicked["kicks"][0] - KICK_WIDTH]
    if before.size < SNAPSHOT_CYCLE + 2:
        raise JitterError("too few cycles before the first kick for the bias points")
    start, stop = before[-SNAPSHOT_CYCLE - 1], before[-SNAPSHOT_CYCLE]
    inside = (data["time"] >= start) & (data["time"] <= stop)
    vring = float(np.mean(data["v(vring)"][inside]))
    points = []
    for phase in phases:
        when = start + phase * (stop - start)
        points.append({n: float(np.interp(when, data["time"], data["v(xring.%s)" % n]))
                       for n in NODES})
    return vring, points


# device noise

def ring_noise_deck(corner, vring, points, name):
    lines = characterise.deck_head(corner, "jitter ring noise %s" % name, corner.temp)
    lines += ["vrg vring 0 dc %.6g ac 1" % vring,
              "xring vring 0 hold holdb ph0 ph1 ph2 ph3 ph4 ph5 ring_core",
              "vhold hold 0 0", "vholdb holdb 0 {vdd}"]
    for n in NODES:
        lines.append("v%s xring.%s 0 dc %.6g" % (n, n, points[0][n]))
    lines += ["hnode nnode 0 v%s 1" % KICK_NODE, "hsupply nsupply 0 vrg 1",
              ".control", "set filetype=ascii"]
    plot = 0
    for k, point in enumerate(points):
        lines += ["alter v%s dc = %.6g" % (n, point[n]) for n in NODES]
        for output in ("node", "supply"):
            plot += 1
            lines += ["noise v(n%s) vrg %s" % (output, NOISE_SWEEP),
                      "setplot noise%d" % (2 * plot - 1),
                      "write %s_%s%02d.raw" % (name, output, k)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ring_noise(corner, vring, points, folder):
    name = "ringnoise"
    log = sim.run_deck(ring_noise_deck(corner, vring, points, name), folder, name)
    characterise.checked_temperature(log, corner.temp)
    node, supply, shares = [], [], {}
    frequency = None
    for k in range(len(points)):
        for output, store in (("node", node), ("supply", supply)):
            f, vectors = noise.read_noise_raw(pathlib.Path(folder) / ("%s_%s%02d.raw" % (name, output, k)))
            if frequency is not None and not np.allclose(f, frequency):
                raise JitterError("noise sweeps differ in frequency")
            frequency = f
            store.append(vectors["onoise_spectrum"] ** 2)
            if output == "node":
                groups = noise.group_spectra(noise.device_spectra(vectors), RING_SHARES)
                for group, psd in groups.items():
                    shares[group] = shares.get(group, 0.0) + psd
    return frequency, np.array(node), np.array(supply), shares


def block_noise_deck(corner, point, name):
    lines = characterise.deck_head(corner, "jitter dac bias prop noise %s" % name, corner.temp)
    lines += characterise.blocks("vtop")
    lines += ["vforce vtop 0 dc %.6g ac 1" % point["v"], "hsense nout 0 vforce 1"]
    lines += characterise.static_sources(characterise.code_levels(point["band"], point["fine"]),
                                         corner.vdd)
    lines += characterise.static_sources(characterise.prop_levels(PROP_SEL), corner.vdd)
    lines += [".control", "set filetype=ascii",
              "noise v(nout) vforce %s" % NOISE_SWEEP, "setplot noise1",
              "write %s_idle.raw" % name]
    for signal, high in characterise.prop_levels(PROP_SEL, up=True, dn=True):
        lines.append("alter v%s dc = %g" % (signal, corner.vdd if high else 0.0))
    lines += ["noise v(nout) vforce %s" % NOISE_SWEEP, "setplot noise3",
              "write %s_pulse.raw" % name, ".endc", ".end", ""]
    return "\n".join(lines)


def block_noise(corner, point, folder):
    """Current PSD into vring of bias, DAC and proportional path, idle and with UP and DN on."""
    name = "blocknoise"
    log = sim.run_deck(block_noise_deck(corner, point, name), folder, name)
    characterise.checked_temperature(log, corner.temp)
    result = {}
    for state in ("idle", "pulse"):
        frequency, vectors = noise.read_noise_raw(pathlib.Path(folder) / ("%s_%s.raw" % (name, state)))
        result[state] = noise.group_spectra(noise.device_spectra(vectors), NOISE_GROUPS)
        result["frequency"] = frequency
    return result


# transistor runs

def _timed(function, *arguments):
    began = time.perf_counter()
    return function(*arguments), time.perf_counter() - began


def transistor_runs(corner, params, folder, pool):
    """Start every transistor run of the estimate on pool; return a function that waits for them.

    The function returns the runs' results and the seconds that the ngspice runs took.
    """
    folder = pathlib.Path(folder)
    point = operating_point(params)
    kicks = [pool.submit(_timed, kick_run, corner, point, run, folder / "kicks")
             for run in range(KICK_RUNS)]
    blocks = pool.submit(_timed, block_noise, corner, point, folder / "blocks")

    def finish():
        done = [future.result() for future in kicks]
        runs = [result for result, _ in done]
        phases = np.concatenate([r["phase"] for r in runs])
        isf = np.concatenate([r["isf"] for r in runs])
        vring, points = snapshots(runs[0], phases)
        (frequency, node, supply, shares), seconds = _timed(ring_noise, corner, vring, points,
                                                             folder / "ringnoise")
        block_result, block_seconds = blocks.result()
        return {"point": point, "phase": phases, "isf": isf, "vring": vring,
                "periods": [r["period"] for r in runs], "frequency": frequency, "node": node,
                "supply": supply, "shares": shares, "blocks": block_result,
                "ngspice_s": seconds + block_seconds + sum(s for _, s in done)}
    return finish


# estimate

def ring_spectra(runs, grid):
    """Open-loop S_phi of the ring by its ISF and by its input-referred supply current noise."""
    frequency = runs["frequency"]
    weights = noise.cycle_weights(runs["phase"])
    white, flicker = [], []
    for psd in runs["node"]:
        floor, rest = noise.split_flicker(frequency, psd)
        white.append(floor)
        flicker.append(noise.at(frequency, np.maximum(rest, 0) + 1e-300, grid))
    by_isf = noise.ring_phase_noise(grid, runs["isf"], weights, white, np.array(flicker), len(NODES))

    white, flicker = [], []
    for psd in runs["supply"]:
        floor, rest = noise.split_flicker(frequency, psd)
        white.append(floor)
        flicker.append(np.sqrt(noise.at(frequency, np.maximum(rest, 0) + 1e-300, grid)))
    supply_psd = np.sum(weights * np.array(white)) + (weights @ np.array(flicker)) ** 2
    by_supply = noise.current_phase_noise(grid, supply_psd, runs["point"]["k_i"])
    return by_isf, by_supply


def block_spectra(runs, grid, duty):
    """Open-loop S_phi of bias, DAC and proportional path; the pulse's extra noise counts for its duty."""
    blocks = runs["blocks"]
    frequency = blocks["frequency"]
    gain = runs["point"]["k_i"]
    idle, pulse = blocks["idle"], blocks["pulse"]
    extra = sum(np.maximum(pulse[g] - idle[g], 0) for g in pulse)
    currents = {"bias": idle["bias"], "dac": idle["dac"], "prop": idle["prop"] + duty * extra}
    return {name: noise.current_phase_noise(grid, noise.at(frequency, psd + 1e-300, grid), gain)
            for name, psd in currents.items()}


def model_spectra(record, point, grid):
    """Open-loop S_phi of the delta-sigma and bang-bang quantisation from a record of the model in lock."""
    fine = np.asarray(record["fine"], dtype=float)
    accumulator = np.asarray(record["accumulator"], dtype=float)
    if record.get("ratio") != RATIO:
        raise JitterError("the lock record is at N = %s, not %d" % (record.get("ratio"), RATIO))
    if len(set(record["band"])) != 1 or any(record["acquire"]):
        raise JitterError("the lock record holds a band change or the acquisition gear")
    if fine.size != accumulator.size:
        raise JitterError("the lock record's words differ in length")
    period = 1 / F_REF
    scale = 2.0 ** -fraction_bits(accumulator, fine)
    error = fine - accumulator * scale
    dsm = noise.sequence_psd(error, period, grid) * point["i_lsb"] ** 2

    inputs = np.asarray(record["errors"], dtype=float) - np.asarray(record["noise"], dtype=float)
    early = np.asarray(record["early"])
    kept = np.isfinite(inputs)
    gain, rest = noise.bang_bang_quantisation(early[kept], inputs[kept])
    step = record["k_track"] * scale
    bang = noise.random_walk_psd(step ** 2 * rest, period, grid) * point["i_lsb"] ** 2
    spectra = {"dsm": noise.current_phase_noise(grid, dsm, point["k_i"]),
               "bb": noise.current_phase_noise(grid, bang, point["k_i"])}
    return spectra, {"bb_gain": gain, "bb_rest": rest, "input_rms": float(np.std(inputs[kept])),
                     "detector_rms": float(np.std(np.asarray(record["noise"], dtype=float)))}


def fraction_bits(accumulator, fine):
    """Fraction bits of the integral word, from the accumulator against the fine word it carries."""
    for bits in range(8, 17):
        if np.all(np.abs(fine - accumulator / 2.0 ** bits) <= 1.0):
            return bits
    raise JitterError("the fine word does not follow the accumulator at any fraction")


def estimate(runs, record, sweep, duty, grid=None):
    """Figures (s) and closed-loop S_phi of every source, shaped by the loop fitted to the model's transfer."""
    grid = noise.band_grid() if grid is None else grid
    tones = [row[0] for row in sweep]
    loop, fit_db = noise.fit_loop(tones, [row[1] for row in sweep], [row[2] for row in sweep],
                                  1 / F_REF)
    shaping = noise.error_transfer(grid, loop)

    by_isf, by_supply = ring_spectra(runs, grid)
    spectra = {"ring": by_isf}
    spectra.update(block_spectra(runs, grid, duty))
    quantisation, detail = model_spectra(record, runs["point"], grid)
    spectra.update(quantisation)
    closed = {name: psd * shaping for name, psd in spectra.items()}
    figures = {name: noise.rms_jitter(grid, psd, F_OUT) for name, psd in closed.items()}
    figures["total"] = noise.total(figures.values())
    ring_supply = noise.rms_jitter(grid, by_supply * shaping, F_OUT)

    # The model's detector noise sets the bang-bang gain. A detector that saw the estimate's
    # own jitter instead would have the gain, and so the integral gain, scaled by their ratio.
    seen = detail["input_rms"]
    matched, scaled = figures["total"], dict(loop)
    for _ in range(MATCH_ROUNDS):
        scaled["i"] = loop["i"] * seen / matched
        shaped = noise.error_transfer(grid, scaled)
        again = noise.total(noise.rms_jitter(grid, psd * shaped, F_OUT) for psd in spectra.values())
        if abs(again - matched) < 1e-3 * matched:
            matched = again
            break
        matched = again
    else:
        matched = math.nan
    detail.update({"matched": matched, "integral_matched": scaled["i"]})

    shares = runs["shares"]
    node_total = sum(shares.values())
    middle = int(np.argmin(np.abs(runs["frequency"] - 1e6)))
    detail.update({"loop": loop, "bandwidth": noise.bandwidth(loop), "fit_db": fit_db,
                   "ring_supply": ring_supply,
                   "share_1mhz": {k: float(v[middle] / node_total[middle]) for k, v in shares.items()},
                   "isf_rms": float(math.sqrt(np.sum(noise.cycle_weights(runs["phase"])
                                                     * np.asarray(runs["isf"]) ** 2))),
                   "isf_dc": float(np.sum(noise.cycle_weights(runs["phase"]) * runs["isf"]))})
    detail.update({k: runs["point"][k] for k in ("i", "v", "k_i", "g_ring", "kappa", "band", "fine")})
    return figures, closed, detail
