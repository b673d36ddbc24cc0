"""Cases of the logic bench: fostile_logic closed around the loop model's cocotb harness."""

import functools
import json
import math
import os
import pathlib
import traceback

import numpy as np

import cocotb
from cocotb.triggers import FallingEdge, Timer

import regmap
from apb_master import Apb, read
from model.harness import LoopHarness, TemperatureProfile
from model.plant import Controls

HERE = pathlib.Path(__file__).resolve().parent

F_REF = 50e6
PERIOD = 1 / F_REF
SEARCH_LIMIT = 400_000
LOCK_LIMIT = 5_000
WORD_TOLERANCE_HZ = 1.2e6
LOAD_TOLERANCE_HZ = 2e6
STEP_TOLERANCE = 24
MARGIN = 32
RAMP_RATE = 25e3
STEP_SHARE = 0.01
RATIOS = range(6, 13)

DRIFT_CODES = -1500.0


class CaseFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


def bench_params(**changes):
    from model.params import validate
    from tests.cases import logic_params
    params = logic_params.params(**changes)
    params["ring"]["curves"] = drifting_ring(params, logic_params)
    validate(params)
    return params


def drift_weights(current_12, path=HERE.parent / "rtl" / "drift_pkg.sv"):
    """The controller's drift weight of each N at a stored N = 12 current, read from its package."""
    from model.drift_weights import weights_at
    return weights_at(current_12, path)


def drifting_ring(params, made_up):
    """Ring curves whose word for each N moves with temperature as the measured rings' do.

    The curve at 27 degC is kept. At another temperature each point draws the current
    that the DAC gives at the word of 27 degC moved by DRIFT_CODES times the controller's
    weight of the N at that frequency and the share of -40 to 125 degC.
    """
    rings = {curve["temp"]: curve for curve in params["ring"]["curves"]}
    dacs = {curve["temp"]: curve for curve in params["dac"]["curves"]}
    room = rings[27.0]

    def voltage(current):
        return made_up.V_THRESHOLD + math.sqrt(current / made_up.BETA)

    # words in LSB, with the part of the DAC current that its output conductance takes
    def word(current, dac):
        return (current + dac["gout"] * (voltage(current) - dac["v_at"])) / dac["i_lsb"]

    def current_of(target, dac):
        current = target * dac["i_lsb"]
        for _ in range(8):
            current = target * dac["i_lsb"] - dac["gout"] * (voltage(current) - dac["v_at"])
        return current

    room_words = [word(i, dacs[27.0]) for i in room["i"]]
    log_f = [math.log(f) for f in room["f"]]
    words = [float(np.interp(math.log(n * F_REF), log_f, room_words)) for n in RATIOS]

    # The controller reads the ring's speed from the N = 12 word of band search, which moves
    # with the search temperature, so the weights are taken at mid-range and a search at
    # either end misreads them alike.
    weights = drift_weights(words[-1] + DRIFT_CODES * ((-40.0 + 125.0) / 2 - 27.0) / 165.0)
    weights = [weights[n] / weights[12] for n in RATIOS]
    curves = []
    for temp in sorted(rings):
        share = (temp - 27.0) / 165.0
        currents = [current_of(w + share * DRIFT_CODES * float(np.interp(w, words, weights)),
                               dacs[temp]) for w in room_words]
        curves.append({"temp": temp, "i": currents, "f": list(room["f"]),
                       "v": [voltage(i) for i in currents]})
    return curves


class StuckRing(LoopHarness):
    """A ring that stays still after its first release, until hold is applied again."""

    stuck = True
    released = False

    def _controls(self):
        controls, ratio, pfd_en = super()._controls()
        if self.stuck:
            if not controls.hold:
                self.released = True
                controls = Controls(controls.band, controls.fine, controls.prop_sel, True)
            elif self.released:
                self.stuck = False
        return controls, ratio, pfd_en


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.apb = Apb(dut)
        self.harness = None
        self.profile = None
        self.lock_falls = 0

    async def power_up(self, params, temp=27.0, reference=True, stuck=False):
        self.profile = TemperatureProfile(temp)
        kind = StuckRing if stuck else LoopHarness
        self.harness = kind(self.dut, params, temperature=self.profile)
        if not reference:
            self.harness.lose_reference()
        await self.harness.start()
        cocotb.start_soon(self._count_lock_falls())

    async def _count_lock_falls(self):
        while True:
            await FallingEdge(self.dut.lock)
            self.lock_falls += 1

    def port(self, name):
        return read(getattr(self.dut, name))

    @property
    def temperature(self):
        return self.profile(self.harness.time)

    def frequency(self, band, fine):
        return self.harness.plant.oscillator.rate(band, fine, 0, 0)

    async def cycles(self, count):
        await self.harness.cycles(count)

    async def until(self, condition, limit, every=64):
        """Cycles waited until condition() held, or None past limit."""
        start = self.harness.cycle
        if await self.harness.until(condition, limit, every):
            return self.harness.cycle - start
        return None

    async def locked(self, limit=LOCK_LIMIT):
        waited = await self.until(lambda: self.port("lock") == 1, limit, every=16)
        check(waited is not None, "no lock within %d cycles" % limit)

    async def calibrated(self, limit=SEARCH_LIMIT):
        waited = await self.until(lambda: self.port("busy") == 0, limit, every=256)
        check(waited is not None, "search not finished within %d cycles" % limit)
        return waited

    async def running(self, temp=27.0):
        """Cold start to lock at N = 12."""
        await self.power_up(bench_params(), temp=temp)
        cycles = await self.calibrated()
        check(self.port("cal_fail") == 0, "calibration failed")
        await self.locked()
        return cycles

    async def stored(self):
        words = {}
        for ratio in range(regmap.N_MIN, regmap.N_MAX + 1):
            name = "WORD%d" % ratio
            value = await self.apb.read(name)
            words[ratio] = tuple(regmap.field(name, key, value) for key in ("valid", "band", "fine"))
        return words

    async def steps(self):
        steps = {}
        for boundary in range(regmap.BANDS - 1):
            name = "STEP%d" % boundary
            value = await self.apb.read(name)
            if regmap.field(name, "valid", value):
                steps[boundary] = regmap.field(name, "step", value)
        return steps

    def true_step(self, boundary):
        """Fine codes in band boundary that match code 96 of the band above, from the model."""
        target = self.frequency(boundary + 1, 96)
        low, high = 0, 1023
        while high - low > 1:
            middle = (low + high) // 2
            if self.frequency(boundary, middle) < target:
                low = middle
            else:
                high = middle
        return high - 96

    async def n_step(self, ratio, settle=3000):
        """Step N: frequency error of the loaded word, largest error from 3 us on, new lol."""
        harness = self.harness
        start = harness.cycle
        rises = harness.lol_rises
        error = await self.apb.write("CTRL", n=ratio, prop_sel=3)
        check(not error, "pslverr on N = %d" % ratio)
        await harness.cycles(settle)
        changes = [cycle for cycle, value in harness.ratio_changes
                   if value == ratio and cycle >= start]
        check(changes, "ratio %d never applied" % ratio)
        first = changes[0]
        code = harness.words[first]
        loaded = self.frequency(code >> 10, code & 1023) - ratio * F_REF
        late = [abs(value) for value in harness.errors[first + 150:] if not math.isnan(value)]
        return loaded, max(late) if late else math.inf, harness.lol_rises - rises


def bench_case(function):
    """Run one case and append its verdict to the results; the test itself never fails."""

    @functools.wraps(function)
    async def wrapper(dut):
        chosen = os.environ.get("FOSTILE_CASES")
        if chosen and function.__name__ not in chosen.split(","):
            return
        bench = Bench(dut)
        try:
            note = await function(bench)
            entry = {"case": function.__name__, "passed": True, "note": note or ""}
        except CaseFailure as failure:
            entry = {"case": function.__name__, "passed": False, "note": str(failure)}
        except Exception:
            entry = {"case": function.__name__, "passed": False, "note": traceback.format_exc()}
        if bench.harness is not None:
            bench.harness.stop()
        dut._log.info("%s", entry)
        path = pathlib.Path(os.environ["FOSTILE_RESULTS"])
        results = json.loads(path.read_text()) if path.exists() else []
        path.write_text(json.dumps(results + [entry], indent=1))

    return cocotb.test()(wrapper)


@bench_case
async def register_block(bench):
    await bench.power_up(bench_params())
    apb = bench.apb
    value = await apb.read("CTRL")
    check(value == regmap.RESET["CTRL"], "CTRL reset value %#x" % value)
    for bad in (5, 13, 0, 15):
        error = await apb.write("CTRL", n=bad, prop_sel=4)
        check(error, "no pslverr for N = %d" % bad)
    for bad in (0, 2):
        error = await apb.write("CTRL", n=7, prop_sel=bad)
        check(error, "no pslverr for prop_sel = %d" % bad)
    value = await apb.read("CTRL")
    check(value == regmap.RESET["CTRL"], "CTRL changed by a refused write: %#x" % value)
    _, error = await apb.transfer(0x14)
    check(error, "no pslverr on an unmapped address")
    _, error = await apb.transfer(0x7c, 1)
    check(error, "no pslverr on an unmapped write")
    _, error = await apb.transfer(regmap.address("STATUS"), 1)
    check(error, "no pslverr writing STATUS")
    error = await apb.write("CTRL", n=7, prop_sel=5)
    check(not error, "pslverr on a legal write")
    check(await apb.field("CTRL", "n") == 7, "CTRL.n not written")
    await bench.cycles(10)
    check(bench.port("prop_sel") == 5, "prop_sel not applied")


@bench_case
async def cold_start(bench):
    cycles = await bench.running()
    words = await bench.stored()
    for ratio, (valid, band, fine) in words.items():
        check(valid, "no stored word for N = %d" % ratio)
        error = bench.frequency(band, fine) - ratio * F_REF
        check(abs(error) <= WORD_TOLERANCE_HZ,
              "N = %d word (%d, %d) off by %.2f MHz" % (ratio, band, fine, error / 1e6))
    steps = await bench.steps()
    for ratio, (valid, band, fine) in words.items():
        if band < 15:
            check(band in steps, "no step above band %d of N = %d" % (band, ratio))
            check(fine <= 512 + steps[band] // 2 + MARGIN,
                  "N = %d word %d above the recentring threshold" % (ratio, fine))
        if band > 0:
            check(band - 1 in steps, "no step below band %d of N = %d" % (band, ratio))
            check(fine >= 512 - steps[band - 1] // 2 - MARGIN,
                  "N = %d word %d below the recentring threshold" % (ratio, fine))
    for boundary, step in steps.items():
        truth = bench.true_step(boundary)
        check(abs(step - truth) <= STEP_TOLERANCE,
              "step %d measured %d, model %d" % (boundary, step, truth))
    start = bench.harness.cycle
    await bench.cycles(200)
    worst = max(abs(value) for value in bench.harness.errors[start:])
    check(worst < 300e-12, "phase error %.0f ps in lock" % (worst * 1e12))
    check(bench.port("lol") == 0, "loss of lock flagged")
    check(bench.port("n") == 12, "not at N = 12")
    return "search %d cycles, steps %d to %d measured" % (cycles, min(steps), max(steps))


@bench_case
async def n_steps(bench):
    await bench.running()
    notes = []
    for ratio in (6, 12):
        offset, worst, rises = await bench.n_step(ratio)
        notes.append("to %d: word %+.2f MHz, error from 3 us %.0f ps" % (ratio, offset / 1e6,
                                                                        worst * 1e12))
        check(abs(offset) <= LOAD_TOLERANCE_HZ,
              "loaded word off by %.2f MHz at the step to %d" % (offset / 1e6, ratio))
        check(worst <= 1e-9, "phase error %.0f ps after 3 us at N = %d" % (worst * 1e12, ratio))
        check(not rises, "loss of lock at the step to %d" % ratio)
        check(bench.port("lock") == 1, "no lock after the step to %d" % ratio)
    return "; ".join(notes)


@bench_case
async def lock_loss_rerun(bench):
    await bench.running()
    before = await bench.stored()
    live = (bench.port("band"), bench.port("word"))
    bench.profile.start += 60.0
    waited = await bench.until(lambda: bench.port("lol") == 1, 40_000)
    check(waited is not None, "no loss of lock after a 60 K jump")
    rerun = await bench.until(lambda: bench.port("busy") == 1, 2_000, every=8)
    check(rerun is not None, "no search rerun after loss of lock")
    await bench.calibrated(60_000)
    await bench.locked()
    check(bench.port("lol") == 0, "loss of lock still flagged after relock")
    check((bench.port("band"), bench.port("word")) != live, "live word unchanged")
    after = await bench.stored()
    check(after == before, "a rerun changed the stored words")
    offset, worst, rises = await bench.n_step(6)
    check(abs(offset) <= LOAD_TOLERANCE_HZ,
          "loaded word off by %.2f MHz after the rerun" % (offset / 1e6))
    check(worst <= 1e-9, "phase error %.0f ps after 3 us" % (worst * 1e12))
    return "loss flagged after %d cycles, step word %+.2f MHz" % (waited, offset / 1e6)


@bench_case
async def rerun_walk(bench):
    await bench.running()
    offset, _, _ = await bench.n_step(6)
    check(abs(offset) <= LOAD_TOLERANCE_HZ, "loaded word off by %.2f MHz" % (offset / 1e6))
    await bench.locked()
    harness = bench.harness
    bench.profile.start -= 60.0
    waited = await bench.until(lambda: bench.port("lol") == 1, 40_000)
    check(waited is not None, "no loss of lock after a 60 K fall")
    rerun = await bench.until(lambda: bench.port("busy") == 1, 2_000, every=1)
    check(rerun is not None, "no search rerun after loss of lock")
    first = harness.cycle
    searched = await bench.until(lambda: bench.port("busy") == 0, 60_000, every=8)
    target = 6 * F_REF
    codes = set(harness.words[first:harness.cycle - 8])
    live = harness.words[first - 1]
    start = bench.frequency(live >> 10, live & 1023)
    highest = max(bench.frequency(code >> 10, code & 1023) for code in codes)
    own = max(start - target, WORD_TOLERANCE_HZ)
    note = "start %+.2f %%, highest %.2f %% of the target, %s cycles" % (
        100 * (start / target - 1), 100 * highest / target, searched)
    check(highest - target <= own, "frequency %.2f MHz above the target in the rerun, %s"
          % ((highest - target) / 1e6, note))
    check(searched is not None, "rerun not finished within 60000 cycles")
    await bench.locked()
    return note


async def steps_across(bench, search_temp, step_temp):
    """Band search at one temperature end, a ramp to the other, N steps there within 1 %."""
    await bench.power_up(bench_params(), temp=search_temp)
    await bench.calibrated()
    check(bench.port("cal_fail") == 0, "calibration failed")
    await bench.locked()
    harness = bench.harness
    rises = harness.lol_rises
    duration = bench.profile.ramp(harness.time, step_temp, RAMP_RATE)
    await bench.cycles(int(duration / PERIOD) + 200)
    check(harness.lol_rises == rises, "loss of lock during the ramp")
    notes = []
    for ratio in (6, 12):
        offset, worst, rises = await bench.n_step(ratio)
        share = offset / (ratio * F_REF)
        notes.append("to %d: word %+.2f %%, error from 3 us %.0f ps" % (ratio, 100 * share,
                                                                       worst * 1e12))
        check(abs(share) <= STEP_SHARE, "word loaded %.2f %% off at the step to %d, %s"
              % (100 * share, ratio, "; ".join(notes)))
        check(worst <= 1e-9, "phase error %.0f ps after 3 us at N = %d" % (worst * 1e12, ratio))
        check(not rises, "loss of lock at the step to %d" % ratio)
    return "; ".join(notes)


@bench_case
async def steps_after_warming(bench):
    return await steps_across(bench, -40.0, 125.0)


@bench_case
async def steps_after_cooling(bench):
    return await steps_across(bench, 125.0, -40.0)


@bench_case
async def temperature_ramp(bench):
    await bench.running()
    harness = bench.harness
    start = harness.cycle
    start_band = bench.port("band")
    start_word = bench.port("word")
    rises = harness.lol_rises
    falls = bench.lock_falls
    for end in (-40.0, 125.0):
        duration = bench.profile.ramp(harness.time, end, RAMP_RATE)
        await bench.cycles(int(duration / PERIOD) + 200)
    bands = [code >> 10 for code in harness.words[start:]]
    moves = sum(1 for first, second in zip(bands, bands[1:]) if first != second)
    worst = max(abs(value) for value in harness.errors[start:] if not math.isnan(value))
    check(moves > 0, "no recentring from band %d" % start_band)
    check(harness.lol_rises == rises, "loss of lock during the ramp")
    check(bench.lock_falls == falls, "lock dropped during the ramp")
    check(worst <= 1e-9, "phase error %.0f ps during the ramp" % (worst * 1e12))
    check(bench.port("busy") == 0, "search during the ramp")
    offset, late, _ = await bench.n_step(6)
    check(abs(offset) <= LOAD_TOLERANCE_HZ,
          "word loaded 98 K from band search off by %.2f MHz" % (offset / 1e6))
    check(late <= 1e-9, "phase error %.0f ps after 3 us" % (late * 1e12))
    return "%d band steps from band %d word %d to band %d, worst %.0f ps, step word %+.2f MHz" % (
        moves, start_band, start_word, bands[-1], worst * 1e12, offset / 1e6)


@bench_case
async def lost_reference(bench):
    await bench.running()
    harness = bench.harness
    word = bench.port("word")
    harness.lose_reference()
    waited = await bench.until(lambda: bench.port("ref_lost") == 1, 200, every=4)
    check(waited is not None, "lost reference not flagged")
    check(bench.port("pfd_en") == 0, "PFD enabled without a reference")
    check(bench.port("lock") == 0, "lock flagged without a reference")
    status = await bench.apb.read("STATUS")
    check(regmap.field("STATUS", "ref_lost", status), "STATUS does not show the lost reference")
    await bench.cycles(300)
    check(bench.port("word") == word, "integral moved without a reference")
    harness.restore_reference()
    await bench.cycles(5)
    check(bench.port("ref_lost") == 1, "flag cleared within 5 reference edges")
    waited = await bench.until(lambda: bench.port("ref_lost") == 0, 300, every=4)
    check(waited is not None, "flag not cleared after the reference returned")
    await bench.locked()
    check(bench.port("busy") == 0, "search after a lost reference")
    return "flag cleared %d cycles after the return" % (waited + 5)


@bench_case
async def power_up_without_reference(bench):
    await bench.power_up(bench_params(), reference=False)
    await bench.cycles(500)
    check(bench.port("ref_lost") == 1, "reference not flagged lost at power-up")
    check(bench.port("hold") == 1 and bench.port("pfd_en") == 0, "ring released without reference")
    status = await bench.apb.read("STATUS")
    check(regmap.field("STATUS", "ref_lost", status), "STATUS does not show the lost reference")
    bench.harness.restore_reference()
    await bench.calibrated()
    check(bench.port("cal_fail") == 0, "calibration failed")
    await bench.locked()


@bench_case
async def calibration_out_of_range(bench):
    await bench.power_up(bench_params(ring_scale=0.7))
    await bench.calibrated()
    check(bench.port("cal_fail") == 1, "no calibration failure with the ring 30 % slow")
    check(bench.port("pfd_en") == 0 and bench.port("lock") == 0, "loop closed after a failure")
    status = await bench.apb.read("STATUS")
    check(regmap.field("STATUS", "cal_fail", status), "STATUS does not show the failure")
    words = await bench.stored()
    check(not words[12][0], "a word stored for N = 12")
    check(words[6][0], "no word stored for N = 6")


@bench_case
async def calibration_wide_step(bench):
    await bench.power_up(bench_params(band_step=960))
    await bench.calibrated()
    check(bench.port("cal_fail") == 1, "no calibration failure with a band step of 960 codes")
    check(bench.port("pfd_en") == 0, "loop closed after a failure")


@bench_case
async def reset_mid_run(bench):
    await bench.running()
    dut = bench.dut
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    check(bench.port("hold") == 1 and bench.port("pfd_en") == 0, "ring not held in reset")
    check(bench.port("lock") == 0 and bench.port("ref_lost") == 1, "flags not reset")
    check(bench.port("busy") == 1, "busy not set in reset")
    await bench.cycles(3)
    dut.rst_n.value = 1
    await bench.calibrated()
    await bench.locked()


@bench_case
async def watchdog(bench):
    await bench.power_up(bench_params(), stuck=True)
    released = await bench.until(lambda: bench.port("hold") == 0, 2000, every=8)
    check(released is not None, "hold never released")
    again = await bench.until(lambda: bench.port("hold") == 1, 200, every=2)
    check(again is not None, "watchdog did not reapply hold")
    check(not bench.harness.stuck, "ring still stuck")
    await bench.calibrated()
    await bench.locked()
    count = await bench.apb.field("STATE", "watchdog")
    check(count == 1, "watchdog count %d" % count)
    return "hold reapplied %d cycles after release" % again

