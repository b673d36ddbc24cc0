import concurrent.futures
import sys
import time

import numpy as np

from benches import cores, cost, measure, sim

LEVEL = sim.ROOT / "spice" / "divider.sp"

RATIOS = tuple(range(6, 13))
LOW, HIGH = 6, 12
F_NOMINAL = 600e6
F_MARGIN = 630e6
F_SLOW = 285e6
STEPS_PER_CYCLE = 50

# sources and loads
CLOCK_START = 1e-9
CLOCK_EDGE = 40e-12
INPUT_EDGE = 60e-12
INPUT_SOURCE = 1e3
CLOCK_WIRE = 8e-15
DIV_LOAD = 20e-15

# judging and sweep, in clock cycles
SETTLE = 24
GUARD = 2.0
PLAN_MARGIN = 0.3
HOLD = 2
POWER_PERIODS = 1
WHOLE = 0.5
FINE = (-1.25, -0.75, -0.25, 0.25)
NEUTRAL = 1.5
OFFSET_TOLERANCE = 0.2
SWEEP_DECKS = 2

# rising and falling bits of n a half cycle apart, so every fine offset is
# also a capture of the code between the two ratios
SKEW = 0.5

# odd ratio, so that cells 0 and 1 both swallow
CHIRP_RATIO = 11
CHIRP_START = 0.8e9
CHIRP_STOP = 2.4e9
CHIRP_SETTLE = 33
CHIRP_CYCLES = 64
WORKER_SHARE = 0.25

WAVES = ["v(clk_vco)", "v(div)", "v(n0)", "v(n1)", "v(n2)", "v(n3)", "i(vdut)"]


def bits(ratio):
    return [(ratio >> bit) & 1 for bit in range(4)]


def input_pwl(switches, initial, bit, vdd):
    """One bit of n from (time, ratio, skew) switches.

    Rising bits cross mid-swing skew / 2 before the switching time and falling
    bits skew / 2 after it, so a positive skew shows the code with both bits set.
    """
    level = bits(initial)[bit]
    points = [(0.0, level * vdd)]
    for at, ratio, skew in switches:
        new = bits(ratio)[bit]
        if new != level:
            centre = at - skew / 2 if new else at + skew / 2
            points += [(centre - INPUT_EDGE / 2, level * vdd), (centre + INPUT_EDGE / 2, new * vdd)]
            level = new
    if any(b[0] >= a[0] for a, b in zip(points[1:], points[:-1])):
        raise ValueError("switches of n%d overlap" % bit)
    return " ".join("%.6e %.4f" % point for point in points)


def pulse_clock(frequency):
    period = 1 / frequency
    return "vclk clk_src 0 pulse(0 {vdd} %.6e %.3e %.3e %.6e %.6e)" % (
        CLOCK_START, CLOCK_EDGE, CLOCK_EDGE, period / 2 - CLOCK_EDGE, period)


def chirp_clock():
    """Clock at CHIRP_START for CHIRP_SETTLE cycles, then a linear ramp to CHIRP_STOP."""
    points = ["0 0"]
    at = CLOCK_START
    for k in range(CHIRP_SETTLE + CHIRP_CYCLES):
        ramp = max(0, k - CHIRP_SETTLE) / CHIRP_CYCLES
        half = 0.5 / (CHIRP_START + (CHIRP_STOP - CHIRP_START) * ramp)
        points += ["%.6e 0" % at, "%.6e {vdd}" % (at + CLOCK_EDGE),
                   "%.6e {vdd}" % (at + half), "%.6e 0" % (at + half + CLOCK_EDGE)]
        at += 2 * half
    return "vclk clk_src 0 pwl(%s)" % " ".join(points), at


def deck(corner, clock_line, step, stop, switches, initial):
    # uic skips an operating point that the latches make slow to find; the divider
    # then starts with every node low, one of the states it has to recover from
    lines = ["* divider bench", corner.includes().rstrip(), ".include %s" % LEVEL, "",
             "vdut vdd 0 {vdd}", "vdrive drive 0 {vdd}", "vss vss 0 0", "",
             "* clock with real edges through an inverter pair",
             clock_line,
             "xc1n clk_mid clk_src vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u",
             "xc1p clk_mid clk_src drive drive sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u",
             "xc2n clk_vco clk_mid vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u",
             "xc2p clk_vco clk_mid drive drive sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u",
             "cclk clk_vco 0 %g" % CLOCK_WIRE, "", "* ratio from the logic's output drivers"]
    for bit in range(4):
        lines += ["vn%d n%d_src 0 pwl(%s)" % (bit, bit, input_pwl(switches, initial, bit, corner.vdd)),
                  "rn%d n%d_src n%d %g" % (bit, bit, bit, INPUT_SOURCE)]
    lines += ["", "xdut vdd vss clk_vco n0 n1 n2 n3 div divider", "cdiv div 0 %g" % DIV_LOAD, "",
              ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              "tran %.4e %.6e uic" % (step, stop), "wrdata waves.txt %s" % " ".join(WAVES),
              ".endc", ".end", ""]
    return "\n".join(lines)


def increasing(name, values, minimum):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError("%s: need at least %d edge times" % (name, minimum))
    if not np.all(np.isfinite(array)) or np.any(np.diff(array) <= 0):
        raise ValueError("%s: edge times must be finite and strictly increasing" % name)
    return array


def period_lengths(clock_edges, div_edges):
    """Clock edges from each divider edge up to the next one."""
    clock_edges = increasing("clock edges", clock_edges, 2)
    div_edges = increasing("divider edges", div_edges, 2)
    return np.diff(np.searchsorted(clock_edges, div_edges))


def judge(clock_edges, div_edges, switches, initial, start, guard=GUARD):
    """Periods from start on that are neither the ratio in force nor one just switched in.

    switches holds (first, last, ratio): the instants at which the first and the
    last changing bit of n crossed mid-swing. A ratio settled guard cycles before
    a boundary must begin there. One still changing within guard cycles of it may
    begin there or a period later, but each period is exactly the old or the new
    ratio. Returns the period lengths and a list of (begin, length, allowed).
    """
    lengths = period_lengths(clock_edges, div_edges)
    period = float(np.median(np.diff(clock_edges)))
    errors = []
    for begin, length in zip(div_edges[:-1], lengths):
        if begin < start:
            continue
        in_force = initial
        recent = set()
        for first, last, ratio in switches:
            if last <= begin - guard * period:
                in_force = ratio
            elif first <= begin:
                recent.add(ratio)
        allowed = {in_force} | recent
        if int(length) not in allowed:
            errors.append((float(begin), int(length), sorted(allowed)))
    return lengths, errors


def silent_periods(div_edges, start, stop, longest):
    """Periods of the longest ratio between start and stop with no divider edge."""
    inside = [edge for edge in div_edges if start <= edge <= stop]
    marks = [start] + inside + [stop]
    return sum(int(gap // longest) for gap in np.diff(marks) if gap > 1.05 * longest)


def switch_instants(waves, switches, initial, vdd, period):
    """(first, last, ratio) for each planned switch, from the mid-swing crossings of n."""
    measured = []
    previous = initial
    for at, ratio, skew in switches:
        changed = [bit for bit in range(4) if bits(ratio)[bit] != bits(previous)[bit]]
        if not changed:
            raise ValueError("switch at %.4g s does not change the ratio" % at)
        times = []
        for bit in changed:
            crossings = measure.crossings(waves["time"], waves["v(n%d)" % bit], vdd / 2, "both")
            near = crossings[np.abs(crossings - at) < abs(skew) + period]
            if near.size != 1:
                raise ValueError("n%d does not switch once near %.4g s" % (bit, at))
            times.append(float(near[0]))
        measured.append((min(times), max(times), ratio))
        previous = ratio
    return measured


class Grid:
    """Clock edges at first + k * period and the phase of the LOW boundaries, from a short run."""

    def __init__(self, clock_edges, div_edges, settle):
        clock_edges = increasing("clock edges", clock_edges, 3)
        lengths = period_lengths(clock_edges, div_edges)
        self.period = float(np.median(np.diff(clock_edges)))
        self.first = float(clock_edges[0])
        index = np.searchsorted(clock_edges, div_edges) - 1
        settled = [i for i in range(1, len(div_edges)) if index[i - 1] >= settle]
        if len(settled) < 2 or any(lengths[i - 1] != LOW for i in settled):
            raise ValueError("the divider did not settle at %d in the grid run" % LOW)
        phases = {int(index[i]) % LOW for i in settled}
        if len(phases) != 1:
            raise ValueError("boundaries of the grid run are not on one %d-cycle grid" % LOW)
        self.phase = phases.pop()
        self.delay = float(np.median([div_edges[i] - clock_edges[index[i]] for i in settled]))

    def at(self, k):
        return self.first + k * self.period

    def next_boundary(self, time, phase, ratio):
        """Clock edge of the first boundary on a ratio's grid whose divider edge follows time."""
        k = int(np.floor((time - self.delay - self.first) / self.period)) - ratio
        while self.at(k) + self.delay <= time or (k - phase) % ratio:
            k += 1
        return k

    def ambiguous(self, time, boundary):
        return time > self.at(boundary) + self.delay - (GUARD + PLAN_MARGIN) * self.period


def plan_sweep(grid, pairs, skews):
    """Switches for pairs of (offset up, offset down or None), offsets in cycles after a boundary.

    A step up that may be taken a period late leaves two possible phases of the
    HIGH grid, so the step down after it is neutral: it lands NEUTRAL or
    NEUTRAL + LOW cycles into a HIGH period, far from either boundary.
    Returns the switches, the targeted ones as (switch index, boundary, offset)
    and the stop time.
    """
    switches = []
    targets = []
    ready = grid.next_boundary(grid.at(SETTLE), grid.phase, LOW)
    for number, (up, down) in enumerate(pairs):
        skew = skews[number % len(skews)] * grid.period
        start = ready + LOW * int(up // LOW)
        at = grid.at(start) + (up % LOW) * grid.period
        targets.append((len(switches), start, up % LOW))
        switches.append((at, HIGH, skew))
        boundary = grid.next_boundary(at, grid.phase, LOW)
        late = grid.ambiguous(at, boundary)
        ready = boundary + (LOW if late else 0)
        if down is None or late:
            at = grid.at(ready) + NEUTRAL * grid.period
            ready += HIGH
        else:
            start = ready + HIGH * int(down // HIGH)
            at = grid.at(start) + (down % HIGH) * grid.period
            targets.append((len(switches), start, down % HIGH))
            boundary = grid.next_boundary(at, ready % HIGH, HIGH)
            ready = boundary + (HIGH if grid.ambiguous(at, boundary) else 0)
        switches.append((at, LOW, -skew))
    return switches, targets, grid.at(ready + 2 * LOW) + grid.period / 2


def sweep_pairs():
    """Every whole-cycle offset and the fine offsets about the boundary, both ways.

    Each step down follows a step up from the middle of its period, which is
    taken at the next boundary. The steps up near a boundary come last, each
    with a neutral step down.
    """
    downs = [k + WHOLE for k in range(HIGH)] + [HIGH + fine for fine in FINE]
    ups = [k + WHOLE for k in range(LOW)] + [LOW + fine for fine in FINE]
    early = [up for up in ups if WHOLE <= up <= LOW - GUARD - WHOLE]
    late = [up for up in ups if up not in early]
    return [(early[i % len(early)], down) for i, down in enumerate(downs)] + [(up, None) for up in late]


def missed_targets(clock_edges, div_edges, instants, targets):
    """Targeted switches whose measured midpoint is off their planned offset after a boundary."""
    clock_edges = increasing("clock edges", clock_edges, 2)
    period = float(np.median(np.diff(clock_edges)))
    index = set(int(k) for k in np.searchsorted(clock_edges, div_edges) - 1)
    missed = []
    for switch, start, offset in targets:
        first, last, _ = instants[switch]
        if start not in index:
            missed.append((switch, offset, None))
            continue
        measured = ((first + last) / 2 - clock_edges[start]) / period
        if abs(measured - offset) > OFFSET_TOLERANCE:
            missed.append((switch, offset, round(measured, 3)))
    return missed


def walk_switches(frequency, extra=0):
    """Each ratio from LOW up to HIGH for HOLD periods, switched at drifting alignments.

    HIGH is held extra periods longer.
    """
    period = 1 / frequency
    at = CLOCK_START + (SETTLE + HOLD * LOW) * period
    switches = []
    for number, ratio in enumerate(RATIOS[1:]):
        at += (0.37 * number % 1) * period
        switches.append((at, ratio, 0.0))
        at += HOLD * ratio * period
    return switches, at + (extra * HIGH + 1) * period


def max_toggle(clock_edges, div_edges, start, ratio=HIGH):
    """Clock frequency at the end of the last correct period, and whether a later one failed.

    A period of the wrong length, or no divider edge for 1.5 periods before the
    clock stops, is a failure. Without one the frequency is only a lower bound.
    """
    clock_edges = increasing("clock edges", clock_edges, 3)
    lengths = period_lengths(clock_edges, div_edges)
    last_good = None
    failed = False
    for begin, end, length in zip(div_edges[:-1], div_edges[1:], lengths):
        if begin < start:
            continue
        if length != ratio:
            failed = True
            break
        last_good = end
    if last_good is None:
        raise ValueError("no correct divider period after %.4g s" % start)
    k = int(np.searchsorted(clock_edges, last_good))
    if not failed and len(clock_edges) - k > 1.5 * ratio:
        failed = True
    return 1 / (clock_edges[k - 1] - clock_edges[k - 2]), failed


def delay_figures(clock_edges, div_edges, settle):
    """Mean and spread of the delay from the clock edge before each divider edge."""
    index = np.searchsorted(clock_edges, div_edges) - 1
    keep = index >= settle
    if np.count_nonzero(keep) < 2:
        raise ValueError("too few divider edges for the delay")
    delays = div_edges[keep] - clock_edges[index[keep]]
    return float(np.mean(delays)), float(np.ptp(delays))


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.vdd = corner.vdd

    def simulate(self, name, clock_line, frequency, stop, switches, initial):
        text = deck(self.corner, clock_line, 1 / frequency / STEPS_PER_CYCLE, stop, switches, initial)
        folder = self.corner.folder / name
        sim.run_deck(text, folder, name)
        return sim.read_wrdata(folder / "waves.txt")

    def edges(self, waves, name):
        return measure.crossings(waves["time"], waves[name], self.vdd / 2, "rise")

    def grid(self):
        stop = CLOCK_START + (SETTLE + 3 * LOW) / F_MARGIN
        waves = self.simulate("grid", pulse_clock(F_MARGIN), F_MARGIN, stop, [], LOW)
        return Grid(self.edges(waves, "v(clk_vco)"), self.edges(waves, "v(div)"), SETTLE)

    def judged(self, name, frequency, waves, switches, stop):
        period = 1 / frequency
        clock_edges = self.edges(waves, "v(clk_vco)")
        div_edges = self.edges(waves, "v(div)")
        instants = switch_instants(waves, switches, LOW, self.vdd, period)
        start = CLOCK_START + SETTLE * period
        lengths, errors = judge(clock_edges, div_edges, instants, LOW, start)
        silent = silent_periods(div_edges, start, stop - period, HIGH * period)
        errors += [(None, None, "no divider edge")] * silent
        return {"name": name, "clock": clock_edges, "div": div_edges, "lengths": lengths,
                "errors": errors, "instants": instants, "missed": []}

    def walk(self, frequency):
        switches, stop = walk_switches(frequency, POWER_PERIODS if frequency == F_NOMINAL else 0)
        name = "walk%d" % round(frequency / 1e6)
        waves = self.simulate(name, pulse_clock(frequency), frequency, stop, switches, LOW)
        result = self.judged(name, frequency, waves, switches, stop)
        if frequency == F_NOMINAL:
            result["power"] = self.power_at_high(waves, result)
        return result

    def power_at_high(self, waves, result):
        """Mean supply power over the whole HIGH periods at the end of a walk."""
        div_edges, lengths = result["div"], result["lengths"]
        last = result["instants"][-1][1]
        whole = [i for i in range(len(lengths)) if div_edges[i] > last and lengths[i] == HIGH]
        if not whole:
            raise ValueError("no whole period at %d for the power" % HIGH)
        return measure.supply_power(waves["time"], -waves["i(vdut)"], self.vdd,
                                    (div_edges[whole[0]], div_edges[whole[-1] + 1]))

    def sweep(self, grid, pairs, name):
        skews = (SKEW, -SKEW)
        switches, targets, stop = plan_sweep(grid, pairs, skews)
        waves = self.simulate(name, pulse_clock(F_MARGIN), F_MARGIN, stop, switches, LOW)
        result = self.judged(name, F_MARGIN, waves, switches, stop)
        result["missed"] = missed_targets(result["clock"], result["div"], result["instants"], targets)
        result["targets"] = len(targets)
        return result

    def chirp(self):
        clock_line, stop = chirp_clock()
        waves = self.simulate("chirp", clock_line, CHIRP_STOP, stop, [], CHIRP_RATIO)
        clock_edges = self.edges(waves, "v(clk_vco)")
        start = clock_edges[min(CHIRP_SETTLE, len(clock_edges) - 1)]
        return max_toggle(clock_edges, self.edges(waves, "v(div)"), start, CHIRP_RATIO)


def main():
    corner = sim.Corner.from_env()
    started = time.time()
    bench = Bench(corner)
    pairs = sweep_pairs()
    with concurrent.futures.ThreadPoolExecutor(max_workers=cores.share(WORKER_SHARE)) as pool:
        grid = pool.submit(bench.grid)
        walks = [pool.submit(bench.walk, F_NOMINAL)]
        grid = grid.result()
        sweeps = [pool.submit(bench.sweep, grid, pairs[k::SWEEP_DECKS], "sweep%d" % k)
                  for k in range(SWEEP_DECKS)]
        walks += [pool.submit(bench.walk, frequency) for frequency in (F_MARGIN, F_SLOW)]
        chirp = pool.submit(bench.chirp)
        sweeps = [job.result() for job in sweeps]
        walks = [job.result() for job in walks]
        toggle, failed = chirp.result()

    for result in walks + sweeps:
        for error in result["errors"]:
            print("%s: period %s" % (result["name"], error), file=sys.stderr)
        for miss in result["missed"]:
            print("%s: switch off its planned offset %s" % (result["name"], miss), file=sys.stderr)
    if not failed:
        print("no period failed up to %.0f MHz, so max_toggle_mhz is a lower bound" % (toggle / 1e6),
              file=sys.stderr)
    delay, spread = delay_figures(walks[0]["clock"], walks[0]["div"], SETTLE)

    print("ratio_errors = %d" % sum(len(walk["errors"]) for walk in walks))
    print("step_errors = %d" % sum(len(sweep["errors"]) + len(sweep["missed"]) for sweep in sweeps))
    print("step_switches = %d" % sum(sweep["targets"] for sweep in sweeps))
    print("div_delay_ps = %.1f" % (delay * 1e12))
    print("div_delay_spread_ps = %.2f" % (spread * 1e12))
    print("power_uw = %.1f" % (walks[0]["power"] * 1e6))
    print("max_toggle_mhz = %.0f" % (toggle / 1e6))
    print("minutes = %.2f" % ((time.time() - started) / 60))
    cost.report()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print("divider bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
