"""Gate bench: clk_en switched on and off at phases across the clock period, judged at clk_out
under the tile's 200 fF."""

import string
import sys
import time

import numpy as np

from benches import cost, measure, sim

DECK = sim.ROOT / "benches" / "decks" / "gate.sp"

FREQUENCIES = (250e6, 300e6, 600e6, 800e6)
HOLD_OFF = 1e-9
CLOCK_START = 2e-9
CLOCK_EDGE = 100e-12
LOGIC_EDGE = 100e-12
EVENTS = 16
SPACING = 8
LEAD = 4
TAIL = 8
STEPS = 200
LOW = 0.1
HIGH = 0.9
PERIOD_TOL = 1e-3


def clock_pwl(period, stop, vdd):
    """Square wave from CLOCK_START with linear edges of CLOCK_EDGE, rising first."""
    points = ["0 0"]
    at = CLOCK_START
    while at + period <= stop:
        for edge, level, other in ((at, vdd, 0), (at + period / 2, 0, vdd)):
            points.append("%.6e %.4g" % (edge, other))
            points.append("%.6e %.4g" % (edge + CLOCK_EDGE, level))
        at += period
    return " ".join(points)


def switch_times(period):
    """clk_en edges, alternately on and off, each 1/EVENTS of a period later in phase than the
    last, so that the on and off edges cover the period between them."""
    step = (SPACING + 1.0 / EVENTS) * period
    return [CLOCK_START + LEAD * period + k * step for k in range(EVENTS)]


def enable_pwl(switches, vdd):
    points = ["0 0"]
    for k, at in enumerate(switches):
        low, high = (0, vdd) if k % 2 == 0 else (vdd, 0)
        points.append("%.6e %.4g" % (at - LOGIC_EDGE / 2, low))
        points.append("%.6e %.4g" % (at + LOGIC_EDGE / 2, high))
    return " ".join(points)


def excursions(flags):
    """Index ranges [begin, end) of the runs of True in flags that touch neither end."""
    flags = np.asarray(flags, dtype=bool)
    change = np.flatnonzero(np.diff(flags.astype(int))) + 1
    bounds = np.concatenate([[0], change, [flags.size]])
    return [(a, b) for a, b in zip(bounds[:-1], bounds[1:])
            if flags[a] and a > 0 and b < flags.size]


def runts(t, v, vdd):
    """Pulses that leave a rail's 10 % band and return to it without reaching 90 % of the
    swing: high pulses that stay below 90 % and low pulses that stay above 10 %."""
    t = measure._edges("time", t, 2)
    v = measure._series("voltage", v, 2)
    if v.size != t.size:
        raise ValueError("time and voltage differ in length")
    vdd = measure._number("vdd", vdd, positive=True)
    count = sum(1 for a, b in excursions(v > LOW * vdd) if v[a:b].max() < HIGH * vdd)
    count += sum(1 for a, b in excursions(v < HIGH * vdd) if v[a:b].min() > LOW * vdd)
    return count


def pulses(t, v, vdd, period):
    """Narrowest high pulse, narrowest low pulse and shortest period at 50 % of vdd, in percent
    of the input period."""
    period = measure._number("period", period, positive=True)
    half = 0.5 * measure._number("vdd", vdd, positive=True)
    rises = measure.crossings(t, v, half, "rise")
    falls = measure.crossings(t, v, half, "fall")
    if rises.size < 2 or falls.size < 2:
        raise ValueError("%d rising and %d falling edges, too few to judge"
                         % (rises.size, falls.size))
    highs = [falls[falls > r][0] - r for r in rises if np.any(falls > r)]
    lows = [rises[rises > f][0] - f for f in falls if np.any(rises > f)]
    return {"high_pct": 100 * min(highs) / period, "low_pct": 100 * min(lows) / period,
            "period_pct": 100 * float(np.min(np.diff(rises))) / period}


def latencies(in_rises, out_rises, switches):
    """Clock edges dropped after each on switch before the first passed edge, and clock edges
    passed after each off switch. A window in which the output never starts counts every
    input edge in it as dropped."""
    in_rises = np.asarray(in_rises, dtype=float)
    out_rises = np.asarray(out_rises, dtype=float)
    switches = list(switches)
    if len(switches) < 2 or len(switches) % 2:
        raise ValueError("switches must come in on and off pairs")
    bounds = switches[1:] + [np.inf]
    starts, stops = [], []
    for k, (at, until) in enumerate(zip(switches, bounds)):
        passed = out_rises[(out_rises > at) & (out_rises < until)]
        if k % 2:
            stops.append(int(passed.size))
        elif passed.size == 0:
            starts.append(int(np.count_nonzero((in_rises > at) & (in_rises < until))))
        else:
            starts.append(int(np.count_nonzero((in_rises > at) & (in_rises < passed[0]))) - 1)
    return max(starts), max(stops)


def high_while_off(t, v, vdd, switches):
    """Off windows whose output is not below 10 % of vdd at their end."""
    t = np.asarray(t, dtype=float)
    ends = list(switches[2::2]) + [t[-1]]
    count = 0
    for end in ends:
        k = int(np.searchsorted(t, end)) - 1
        if k < 0:
            raise ValueError("off window ends before the run starts")
        count += int(v[k] >= LOW * vdd)
    return count


COLUMNS = ("time", "v(clk_ring)", "v(clk_en)", "v(clk_out)", "i(vdd_gate)")


def judge(wave, vdd, period, switches):
    missing = [name for name in COLUMNS if name not in wave]
    if missing:
        raise ValueError("waveform lacks %s" % ", ".join(missing))
    t = wave["time"]
    half = vdd / 2
    in_rises = measure.crossings(t, wave["v(clk_ring)"], half, "rise")
    if in_rises.size < 3 or abs(np.mean(np.diff(in_rises)) / period - 1) > PERIOD_TOL:
        raise ValueError("gate input does not run at the set period")
    seen = np.sort(np.concatenate([measure.crossings(t, wave["v(clk_en)"], half, edge)
                                   for edge in ("rise", "fall")]))
    if seen.size != len(switches) or np.max(np.abs(seen - switches)) > period / 4:
        raise ValueError("clk_en has %d edges, %d were set" % (seen.size, len(switches)))
    out = wave["v(clk_out)"]
    out_rises = measure.crossings(t, out, half, "rise")
    figures = pulses(t, out, vdd, period)
    figures["runts"] = runts(t, out, vdd)
    figures["start_edges"], figures["stop_edges"] = latencies(in_rises, out_rises, seen)
    figures["high_while_off"] = high_while_off(t, out, vdd, seen)
    delays = [r - in_rises[in_rises < r][-1] for r in out_rises if np.any(in_rises < r)]
    figures["delay"] = float(np.median(delays))
    figures["power"] = -vdd * float(np.trapezoid(wave["i(vdd_gate)"], t) / (t[-1] - t[0]))
    return figures


def run(corner, frequency):
    period = 1 / frequency
    switches = switch_times(period)
    stop = switches[-1] + TAIL * period
    vdd = corner.vdd
    deck = string.Template(DECK.read_text()).substitute(
        header=corner.header, netlist=corner.netlist,
        clk_wave=clock_pwl(period, stop, vdd), en_wave=enable_pwl(switches, vdd),
        hold_wave="0 %g %.6e %g %.6e 0" % (vdd, HOLD_OFF, vdd, HOLD_OFF + LOGIC_EDGE),
        step="%.4g" % (period / STEPS), stop="%.6e" % stop)
    name = "gate_%dmhz" % round(frequency / 1e6)
    folder = corner.folder / name
    sim.run_deck(deck, folder, name)
    return judge(sim.read_wrdata(folder / "gate.txt"), vdd, period, switches)


def main():
    corner = sim.Corner.from_env()
    started = time.time()
    results = {}
    for frequency in FREQUENCIES:
        results[frequency] = run(corner, frequency)
    for frequency, figures in results.items():
        mhz = round(frequency / 1e6)
        print("high_pct_%d = %.2f" % (mhz, figures["high_pct"]))
        print("low_pct_%d = %.2f" % (mhz, figures["low_pct"]))
        print("period_pct_%d = %.3f" % (mhz, figures["period_pct"]))
        print("runts_%d = %d" % (mhz, figures["runts"]))
        print("start_edges_%d = %d" % (mhz, figures["start_edges"]))
        print("stop_edges_%d = %d" % (mhz, figures["stop_edges"]))
        print("delay_ps_%d = %.1f" % (mhz, figures["delay"] * 1e12))
        print("power_uw_%d = %.1f" % (mhz, figures["power"] * 1e6))
    every = list(results.values())
    print("runts = %d" % sum(f["runts"] for f in every))
    print("min_period_pct = %.3f" % min(f["period_pct"] for f in every))
    print("min_pulse_pct = %.2f" % min(min(f["high_pct"], f["low_pct"]) for f in every))
    print("latency_edges = %d" % max(max(f["start_edges"], f["stop_edges"]) for f in every))
    print("high_while_off = %d" % sum(f["high_while_off"] for f in every))
    print("gate_minutes = %.2f" % ((time.time() - started) / 60))
    cost.report()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print("gate bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
