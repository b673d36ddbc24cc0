"""Cases of the logic bench: fostile_logic closed around the loop model."""

import copy
import json
import math
import os
import pathlib
import sys
import traceback

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tests" / "cases"))
import loop_harness  # noqa: E402
import regmap  # noqa: E402
from loop_harness import Apb, HarnessError, Loop, read  # noqa: E402

F_REF = 50e6
PERIOD = 1 / F_REF
SEARCH_LIMIT = 400_000
LOCK_LIMIT = 5_000
WORD_TOLERANCE_HZ = 1.2e6
LOAD_TOLERANCE_HZ = 2e6
STEP_TOLERANCE = 24
MARGIN = 32
RAMP_RATE = 25e3


class CaseFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


def bench_params(**changes):
    import logic_params
    from model.params import validate
    params = logic_params.params(**changes)
    validate(params)
    return params


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.loop = None
        self.task = None
        self.apb = Apb(dut)
        self.params = None

    async def power_up(self, params, temp=27.0, reference=True, stuck=False):
        """Reset the controller and start a fresh plant at temp."""
        dut = self.dut
        await self.shutdown()
        dut.rst_n.value = 0
        dut.presetn.value = 0
        self.params = params
        self.loop = Loop(dut, params, temp=temp)
        self.loop.reference.lost = not reference
        self.loop.stuck = stuck
        self.task = cocotb.start_soon(self.loop.run())
        await self.loop.cycles(4)
        dut.presetn.value = 1
        dut.rst_n.value = 1
        await self.loop.cycles(2)

    async def shutdown(self):
        if self.loop is not None:
            self.loop.stop()
            await Timer(int(2 * PERIOD * 1e12), unit="ps")
            self.task.cancel()
            self.loop = None

    async def until(self, condition, limit, every=64):
        """Cycles until condition() holds, failing past limit."""
        waited = 0
        while not condition():
            if waited >= limit:
                return None
            await self.loop.cycles(every)
            waited += every
        return waited

    def port(self, name):
        return read(getattr(self.dut, name))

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
        await self.calibrated()
        check(self.port("cal_fail") == 0, "calibration failed")
        await self.locked()

    async def stored(self):
        words = {}
        for ratio in range(regmap.N_MIN, regmap.N_MAX + 1):
            value = await self.apb.read("WORD%d" % ratio)
            words[ratio] = (regmap.field("WORD%d" % ratio, "valid", value),
                            regmap.field("WORD%d" % ratio, "band", value),
                            regmap.field("WORD%d" % ratio, "fine", value))
        return words

    async def steps(self):
        steps = {}
        for boundary in range(regmap.BANDS - 1):
            value = await self.apb.read("STEP%d" % boundary)
            if regmap.field("STEP%d" % boundary, "valid", value):
                steps[boundary] = regmap.field("STEP%d" % boundary, "step", value)
        return steps

    async def mirrored(self):
        """Wait for one refresh of the register block's mirror."""
        await self.loop.cycles(400)

    def true_step(self, boundary, temp):
        """Fine codes in band boundary that match code 96 of the band above, from the model."""
        target = self.loop.frequency(boundary + 1, 96, temp)
        low, high = 0, 1023
        while high - low > 1:
            middle = (low + high) // 2
            if self.loop.frequency(boundary, middle, temp) < target:
                low = middle
            else:
                high = middle
        return high - 96

    async def n_step(self, ratio, settle=3000):
        """Step N, returning the frequency error of the loaded word and the largest later error."""
        loop = self.loop
        loop.record(settle + 400)
        error = await self.apb.write("CTRL", n=ratio, prop_sel=3)
        check(not error, "pslverr on a legal N")
        await loop.cycles(settle)
        history = list(loop.history)
        entries = [entry for entry in history if entry[8] == ratio]
        check(entries, "ratio %d never applied" % ratio)
        first = entries[0]
        loaded = loop.frequency(first[2], first[7], loop.temperature)
        start = first[0]
        late = [abs(entry[1]) for entry in entries if entry[0] >= start + 150
                and not math.isnan(entry[1])]
        worst = max(late) if late else math.inf
        lol = max(entry[5] for entry in history)
        return loaded - ratio * F_REF, worst, lol


# cases

async def cold_start(bench):
    loop = bench.loop
    await bench.power_up(bench_params())
    cycles = await bench.calibrated()
    check(bench.port("cal_fail") == 0, "calibration failed")
    await bench.locked()
    await bench.mirrored()
    words = await bench.stored()
    temp = bench.loop.temperature
    for ratio, (valid, band, fine) in words.items():
        check(valid, "no stored word for N = %d" % ratio)
        error = bench.loop.frequency(band, fine, temp) - ratio * F_REF
        check(abs(error) <= WORD_TOLERANCE_HZ,
              "N = %d word (%d, %d) off by %.2f MHz" % (ratio, band, fine, error / 1e6))
    steps = await bench.steps()
    check(steps, "no band step stored")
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
        truth = bench.true_step(boundary, temp)
        check(abs(step - truth) <= STEP_TOLERANCE,
              "step %d measured %d, model %d" % (boundary, step, truth))
    loop = bench.loop
    loop.record(200)
    await loop.cycles(200)
    worst = max(abs(entry[1]) for entry in loop.history)
    check(worst < 300e-12, "phase error %.0f ps in lock" % (worst * 1e12))
    check(bench.port("lol") == 0, "loss of lock flagged")
    check(bench.port("n") == 12, "not at N = 12")
    return "search %d cycles" % cycles


async def n_steps(bench):
    await bench.running()
    notes = []
    for ratio in (6, 12):
        offset, worst, lol = await bench.n_step(ratio)
        notes.append("to %d: word %+.2f MHz, late error %.0f ps" % (ratio, offset / 1e6,
                                                                    worst * 1e12))
        check(abs(offset) <= LOAD_TOLERANCE_HZ,
              "loaded word off by %.2f MHz at the step to %d" % (offset / 1e6, ratio))
        check(worst <= 1e-9, "phase error %.0f ps after 3 us at N = %d" % (worst * 1e12, ratio))
        check(not lol, "loss of lock at the step to %d" % ratio)
        check(bench.port("lock") == 1, "no lock after the step to %d" % ratio)
    return "; ".join(notes)


async def lock_loss_rerun(bench):
    await bench.running()
    await bench.mirrored()
    before = await bench.stored()
    loop = bench.loop
    live = (bench.port("band"), bench.port("word"))
    loop.temperature += 60.0
    waited = await bench.until(lambda: bench.port("lol") == 1, 40_000, every=64)
    check(waited is not None, "no loss of lock after a 60 K jump")
    rerun = await bench.until(lambda: bench.port("busy") == 1, 2_000, every=8)
    check(rerun is not None, "no search rerun after loss of lock")
    await bench.calibrated(60_000)
    await bench.locked()
    check(bench.port("lol") == 0, "loss of lock still flagged after relock")
    check((bench.port("band"), bench.port("word")) != live, "live word unchanged")
    await bench.mirrored()
    after = await bench.stored()
    check(after == before, "a rerun changed the stored words")
    offset, worst, lol = await bench.n_step(6)
    check(abs(offset) <= LOAD_TOLERANCE_HZ,
          "loaded word off by %.2f MHz after the rerun" % (offset / 1e6))
    check(worst <= 1e-9, "phase error %.0f ps after 3 us" % (worst * 1e12))
    return "loss flagged after %d cycles, word %+.2f MHz" % (waited, offset / 1e6)


async def temperature_ramp(bench):
    await bench.running()
    loop = bench.loop
    start_band = bench.port("band")
    start_word = bench.port("word")
    loop.record(600_000)
    for end in (-40.0, 125.0):
        span = abs(end - loop.temperature)
        loop.ramp(RAMP_RATE, end)
        await loop.cycles(int(span / RAMP_RATE / PERIOD) + 200)
    history = list(loop.history)
    bands = [entry[2] for entry in history]
    moves = sum(1 for first, second in zip(bands, bands[1:]) if first != second)
    worst = max(abs(entry[1]) for entry in history if not math.isnan(entry[1]))
    check(moves > 0, "no recentring from band %d" % start_band)
    check(max(entry[5] for entry in history) == 0, "loss of lock during the ramp")
    check(min(entry[4] for entry in history) == 1, "lock dropped during the ramp")
    check(worst <= 1e-9, "phase error %.0f ps during the ramp" % (worst * 1e12))
    check(bench.port("busy") == 0, "search during the ramp")
    offset, late, lol = await bench.n_step(6)
    check(abs(offset) <= LOAD_TOLERANCE_HZ,
          "word loaded 98 K from band search off by %.2f MHz" % (offset / 1e6))
    check(late <= 1e-9, "phase error %.0f ps after 3 us" % (late * 1e12))
    return "%d band steps from band %d word %d to band %d, worst %.0f ps, step word %+.2f MHz" % (
        moves, start_band, start_word, bands[-1], worst * 1e12, offset / 1e6)


async def lost_reference(bench):
    await bench.running()
    loop = bench.loop
    word = bench.port("word")
    loop.reference.lost = True
    waited = await bench.until(lambda: bench.port("ref_lost") == 1, 200, every=4)
    check(waited is not None, "lost reference not flagged")
    check(bench.port("pfd_en") == 0, "PFD enabled without a reference")
    check(bench.port("lock") == 0, "lock flagged without a reference")
    status = await bench.apb.read("STATUS")
    check(regmap.field("STATUS", "ref_lost", status), "STATUS does not show the lost reference")
    await loop.cycles(300)
    check(bench.port("word") == word, "integral moved without a reference")
    loop.reference.lost = False
    await loop.cycles(5)
    check(bench.port("ref_lost") == 1, "flag cleared within 5 reference edges")
    waited = await bench.until(lambda: bench.port("ref_lost") == 0, 300, every=4)
    check(waited is not None, "flag not cleared after the reference returned")
    await bench.locked()
    check(bench.port("busy") == 0, "search after a lost reference")
    return "flag cleared %d cycles after the return" % (waited + 5)


async def power_up_without_reference(bench):
    await bench.power_up(bench_params(), reference=False)
    await bench.loop.cycles(500)
    check(bench.port("ref_lost") == 1, "reference not flagged lost at power-up")
    check(bench.port("hold") == 1 and bench.port("pfd_en") == 0, "ring released without reference")
    status = await bench.apb.read("STATUS")
    check(regmap.field("STATUS", "ref_lost", status), "STATUS does not show the lost reference")
    bench.loop.reference.lost = False
    await bench.calibrated()
    check(bench.port("cal_fail") == 0, "calibration failed")
    await bench.locked()


async def calibration_out_of_range(bench):
    await bench.power_up(bench_params(ring_scale=0.7))
    await bench.calibrated()
    check(bench.port("cal_fail") == 1, "no calibration failure with the ring 30 % slow")
    check(bench.port("pfd_en") == 0 and bench.port("lock") == 0, "loop closed after a failure")
    await bench.mirrored()
    status = await bench.apb.read("STATUS")
    check(regmap.field("STATUS", "cal_fail", status), "STATUS does not show the failure")
    words = await bench.stored()
    check(not words[12][0], "a word stored for N = 12")
    check(words[6][0], "no word stored for N = 6")


async def calibration_wide_step(bench):
    await bench.power_up(bench_params(band_step=960))
    await bench.calibrated()
    check(bench.port("cal_fail") == 1, "no calibration failure with a band step of 960 codes")
    check(bench.port("pfd_en") == 0, "loop closed after a failure")


async def reset_mid_run(bench):
    await bench.running()
    dut = bench.dut
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    check(bench.port("hold") == 1 and bench.port("pfd_en") == 0, "ring not held in reset")
    check(bench.port("lock") == 0 and bench.port("ref_lost") == 1, "flags not reset")
    check(bench.port("busy") == 1, "busy not set in reset")
    await bench.loop.cycles(3)
    dut.rst_n.value = 1
    await bench.calibrated()
    await bench.locked()


async def watchdog(bench):
    await bench.power_up(bench_params(), stuck=True)
    dut = bench.dut
    released = await bench.until(lambda: bench.port("hold") == 0, 2000, every=8)
    check(released is not None, "hold never released")
    again = await bench.until(lambda: bench.port("hold") == 1, 200, every=2)
    check(again is not None, "watchdog did not reapply hold")
    check(not bench.loop.stuck, "ring still stuck")
    await bench.calibrated()
    await bench.locked()
    await bench.mirrored()
    count = await bench.apb.field("STATE", "watchdog")
    check(count == 1, "watchdog count %d" % count)


async def register_block(bench):
    await bench.power_up(bench_params())
    apb = bench.apb
    value = await apb.read("CTRL")
    check(value == regmap.RESET["CTRL"], "CTRL reset value %#x" % value)
    for bad in (5, 13, 0, 15):
        error = await apb.write("CTRL", n=bad, prop_sel=1)
        check(error, "no pslverr for N = %d" % bad)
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
    await bench.loop.cycles(10)
    check(bench.port("prop_sel") == 5, "prop_sel not applied")


CASES = [
    ("register_block", register_block),
    ("cold_start", cold_start),
    ("n_steps", n_steps),
    ("lock_loss_rerun", lock_loss_rerun),
    ("temperature_ramp", temperature_ramp),
    ("lost_reference", lost_reference),
    ("power_up_without_reference", power_up_without_reference),
    ("calibration_out_of_range", calibration_out_of_range),
    ("calibration_wide_step", calibration_wide_step),
    ("reset_mid_run", reset_mid_run),
    ("watchdog", watchdog),
]


@cocotb.test()
async def logic_bench(dut):
    results = []
    chosen = os.environ.get("FOSTILE_CASES")
    names = chosen.split(",") if chosen else [name for name, _ in CASES]
    bench = Bench(dut)
    cocotb.start_soon(Clock(dut.pclk, loop_harness.PCLK_PERIOD_PS, unit="ps").start())
    for name, case in CASES:
        if name not in names:
            continue
        try:
            note = await case(bench)
            results.append({"case": name, "passed": True, "note": note or ""})
        except (CaseFailure, HarnessError) as failure:
            results.append({"case": name, "passed": False, "note": str(failure)})
        except Exception:
            results.append({"case": name, "passed": False, "note": traceback.format_exc()})
        dut._log.info("%s: %s", name, results[-1])
        pathlib.Path(os.environ["FOSTILE_RESULTS"]).write_text(json.dumps(results, indent=1))
    await bench.shutdown()
