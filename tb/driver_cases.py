"""Cases of the driver bench: the C driver through ctypes, its bus the APB of fostile_logic."""

import ctypes
import math
import os
import traceback

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.task import bridge, resume
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import driver_binding
import regmap
from driver_binding import WRITE32, BusCallbacks
from logic_cases import F_REF, CaseFailure, bench_case, bench_params, check

LOCKED_ERROR = 300e-12
WORD_TOLERANCE_HZ = 2e6
STEP_ERROR = 1e-9
POLL_US = 10
REFERENCE_POLLS = 100


def load_library():
    try:
        return driver_binding.load(os.environ.get("FOSTILE_DRIVER", driver_binding.LIBRARY))
    except OSError as error:
        raise CaseFailure(str(error))


class Driver:
    """The library with Python callbacks that run APB transfers and waits in simulation time."""

    def __init__(self, bench, base=0):
        self.library = load_library()
        self.names = driver_binding.result_names(self.library)
        self.bench = bench
        self.transfers = []
        self.starts_ns = []
        self.returned_ns = None
        self.waited_us = 0
        self.errors = []
        self.handle = ctypes.create_string_buffer(self.library.fostile_handle_size())
        self.callbacks = BusCallbacks(driver_binding.READ32(self._read), WRITE32(self._write),
                                      driver_binding.WAIT(self._wait), None)
        self._transfer = resume(bench.apb.transfer)
        self._sleep = resume(self._idle)
        self.selects = 0
        cocotb.start_soon(self._count_selects())
        self.base = base

    async def _count_selects(self):
        while True:
            await RisingEdge(self.bench.dut.psel)
            self.selects += 1

    async def _idle(self, microseconds):
        await Timer(microseconds, unit="us")

    # callbacks run in the bridge thread and must never raise into C
    def _read(self, _context, address, data):
        try:
            start = get_sim_time("ns")
            value, error = self._transfer(address)
            self.transfers.append(("read", address, value, error))
            self.starts_ns.append(start)
            data[0] = value
            return int(error)
        except Exception:
            self.errors.append(traceback.format_exc())
            return -1

    def _write(self, _context, address, value):
        try:
            start = get_sim_time("ns")
            _, error = self._transfer(address, value)
            self.transfers.append(("write", address, value, error))
            self.starts_ns.append(start)
            return int(error)
        except Exception:
            self.errors.append(traceback.format_exc())
            return -1

    def _wait(self, _context, microseconds):
        try:
            self._sleep(microseconds)
            self.waited_us += microseconds
            return 0
        except Exception:
            self.errors.append(traceback.format_exc())
            return -1

    def name(self, code):
        return self.names.get(code, "code %d" % code)

    async def call(self, function, *args):
        """Run one driver function in a bridge thread; its result name and the cycles it took."""
        harness = self.bench.harness
        start = harness.cycle
        target = getattr(self.library, "fostile_" + function)

        @bridge
        def blocking():
            return target(*args)

        result = await blocking()
        self.returned_ns = get_sim_time("ns")
        check(not self.errors, "a callback failed:\n%s" % "\n".join(self.errors))
        return self.name(result), harness.cycle - start

    async def init(self, base=None):
        result, _ = await self.call("init", self.handle, ctypes.byref(self.callbacks),
                                    self.base if base is None else base)
        return result

    def losses(self):
        return self.library.fostile_reference_losses(self.handle)


def expect(result, wanted, what):
    check(result == wanted, "%s returned %s, expected %s" % (what, result, wanted))


async def loop_state(bench, ratio):
    """Register and loop state of a loop that the driver reported locked at ratio."""
    apb = bench.apb
    check(bench.port("lock") == 1 and bench.port("lol") == 0, "lock not held at N = %d" % ratio)
    check(bench.port("good") == 1 and bench.port("clk_en") == 1, "not good at N = %d" % ratio)
    check(bench.port("busy") == 0 and bench.port("cal_fail") == 0, "busy or failed at N = %d" % ratio)
    check(bench.port("n") == ratio, "ratio %d applied, not %d" % (bench.port("n"), ratio))
    status = await apb.read("STATUS")
    check(regmap.field("STATUS", "lock", status) == 1, "STATUS shows no lock")
    check(regmap.field("STATUS", "good", status) == 1, "STATUS shows no good")
    check(regmap.field("STATUS", "pending", status) == 0, "a write still pending")
    check(await apb.field("CTRL", "n") == ratio, "CTRL.n is not %d" % ratio)
    check(await apb.field("LIVE", "n") == ratio, "LIVE.n is not %d" % ratio)
    check(await apb.field("STATE", "state") == 5, "sequencer not running")
    harness = bench.harness
    start = harness.cycle
    await bench.cycles(200)
    errors = [abs(value) for value in harness.errors[start:] if not math.isnan(value)]
    check(errors and max(errors) < LOCKED_ERROR,
          "phase error %.0f ps at N = %d" % (max(errors or [math.inf]) * 1e12, ratio))
    code = harness.words[-1]
    offset = bench.frequency(code >> 10, code & 1023) - ratio * F_REF
    check(abs(offset) <= WORD_TOLERANCE_HZ, "word off by %.2f MHz at N = %d" % (offset / 1e6, ratio))
    return max(errors)


async def bring_up(bench, ratio):
    """Reset, then the driver's bring-up at ratio; the driver and its cycles."""
    await bench.power_up(bench_params())
    await bench.cycles(10)
    driver = Driver(bench)
    expect(await driver.init(), "ok", "init")
    before = len(driver.transfers)
    result, _ = await driver.call("set_ratio", driver.handle, ratio)
    expect(result, "busy", "set_ratio during start-up")
    check([kind for kind, *_ in driver.transfers[before:]] == ["read"],
          "set_ratio during start-up made other transfers than one STATUS read")
    result, cycles = await driver.call("bring_up", driver.handle, ratio)
    expect(result, "ok", "bring_up(%d)" % ratio)
    worst = await loop_state(bench, ratio)
    return driver, "bring-up %d cycles, %d transfers, %.0f ps" % (cycles, len(driver.transfers),
                                                                  worst * 1e12)


def latency_us(driver, before):
    """Simulated time from the start of the call's one CTRL write to its return."""
    writes = [index for index in range(before, len(driver.transfers))
              if driver.transfers[index][:2] == ("write", driver.base + regmap.address("CTRL"))]
    check(len(writes) == 1, "%d CTRL writes in one DVFS step" % len(writes))
    return (driver.returned_ns - driver.starts_ns[writes[0]]) / 1000


async def step(bench, driver, ratio):
    harness = bench.harness
    start = harness.cycle
    rises = harness.lol_rises
    falls = bench.lock_falls
    before = len(driver.transfers)
    old = bench.port("n")
    gate = {"fall": [], "rise": []}

    async def gate_edges():
        while True:
            await FallingEdge(bench.dut.clk_en)
            gate["fall"].append(harness.cycle)
            await RisingEdge(bench.dut.clk_en)
            gate["rise"].append(harness.cycle)

    watch = cocotb.start_soon(gate_edges())
    result, cycles = await driver.call("set_ratio", driver.handle, ratio)
    expect(result, "ok", "set_ratio(%d)" % ratio)
    latency = latency_us(driver, before)
    check(bench.port("good") == 1 and bench.port("clk_en") == 1,
          "good or clk_en low at the return of set_ratio(%d)" % ratio)
    watch.cancel()
    check(harness.lol_rises == rises, "loss of lock at the step to %d" % ratio)
    check(bench.lock_falls == falls, "lock fell at the step to %d" % ratio)
    changes = [cycle for cycle, value in harness.ratio_changes if value == ratio and cycle >= start]
    check(changes, "ratio %d never applied" % ratio)
    check(len(gate["fall"]) == 1 and len(gate["rise"]) == 1,
          "clk_en fell %d and rose %d times at the step to %d"
          % (len(gate["fall"]), len(gate["rise"]), ratio))
    check(gate["fall"][0] < changes[0] < gate["rise"][0],
          "clk_en low from cycle %d to %d, ratio %d applied at %d"
          % (gate["fall"][0], gate["rise"][0], ratio, changes[0]))
    await loop_state(bench, ratio)
    await bench.cycles(max(0, changes[0] + 350 - harness.cycle))
    late = [abs(value) for value in harness.errors[changes[0] + 150:] if not math.isnan(value)]
    check(late and max(late) <= STEP_ERROR, "phase error %.0f ps from 3 us after the step to %d"
          % (max(late or [math.inf]) * 1e12, ratio))
    return "dvfs %d to %d in %.3f us, %d cycles, %.0f ps from 3 us" % (
        old, ratio, latency, cycles, max(late) * 1e12)


@bench_case
async def bring_up_6_step_up_down(bench):
    driver, note = await bring_up(bench, 6)
    return "; ".join([note, await step(bench, driver, 12), await step(bench, driver, 6)])


@bench_case
async def bring_up_7(bench):
    return (await bring_up(bench, 7))[1]


@bench_case
async def bring_up_8(bench):
    return (await bring_up(bench, 8))[1]


@bench_case
async def bring_up_9_lost_reference(bench):
    driver, note = await bring_up(bench, 9)
    harness = bench.harness

    # reference back within the bound
    harness.lose_reference()
    waited = await bench.until(lambda: bench.port("ref_lost") == 1, 200, every=4)
    check(waited is not None, "lost reference not flagged")
    check(bench.port("good") == 0 and bench.port("clk_en") == 0,
          "good or clk_en high without a reference")

    async def restore(cycles):
        await bench.cycles(cycles)
        harness.restore_reference()

    cocotb.start_soon(restore(1000))
    result, cycles = await driver.call("check", driver.handle)
    expect(result, "reference recovered", "check with the reference back after 20 us")
    check(driver.losses() == 1, "%d losses counted" % driver.losses())
    check(bench.port("ref_lost") == 0, "flag still set after the driver saw the return")
    await loop_state(bench, 9)
    recovered = cycles

    # reference away past the bound
    harness.lose_reference()
    waited = await bench.until(lambda: bench.port("ref_lost") == 1, 200, every=4)
    check(waited is not None, "second loss not flagged")
    result, cycles = await driver.call("check", driver.handle)
    expect(result, "reference lost", "check with the reference away")
    bound = REFERENCE_POLLS * POLL_US * 1e-6 * F_REF
    check(bound <= cycles <= 1.1 * bound, "gave up after %d cycles, bound %d" % (cycles, bound))
    status = await bench.apb.read("STATUS")
    check(regmap.field("STATUS", "ref_lost", status) == 1, "STATUS does not show the loss")
    harness.restore_reference()
    result, _ = await driver.call("check", driver.handle)
    expect(result, "reference recovered", "check after the late return")
    await loop_state(bench, 9)
    check(bench.port("busy") == 0, "search after a lost reference")
    return note + "; recovered in %d cycles, gave up after %d" % (recovered, cycles)


@bench_case
async def bring_up_10(bench):
    return (await bring_up(bench, 10))[1]


@bench_case
async def bring_up_11_search(bench):
    driver, note = await bring_up(bench, 11)
    await bench.cycles(400)
    before = await bench.apb.read("WORD11")
    rises = []
    gated = []

    async def busy_rises():
        while True:
            await RisingEdge(bench.dut.busy)
            rises.append(bench.harness.cycle)
            gated.append(bench.port("clk_en") == 0)

    async def enables():
        while True:
            await RisingEdge(bench.dut.clk_en)
            gated.append(bench.port("busy") == 0)

    cocotb.start_soon(busy_rises())
    cocotb.start_soon(enables())
    result, cycles = await driver.call("search", driver.handle)
    expect(result, "ok", "search at N = 11")
    check(len(rises) == 1, "%d searches ran" % len(rises))
    check(len(gated) == 2 and all(gated), "clk_en high during the search: %r" % gated)
    check(("write", 0x04, 2, False) in driver.transfers, "no search command written")
    await loop_state(bench, 11)
    await bench.cycles(400)
    after = await bench.apb.read("WORD11")
    check(regmap.field("WORD11", "valid", after) == 1, "no stored word for N = 11 after the search")
    return note + "; search %d cycles, word %#x then %#x" % (cycles, before, after)


@bench_case
async def bring_up_12_step_down_up(bench):
    driver, note = await bring_up(bench, 12)
    return "; ".join([note, await step(bench, driver, 6), await step(bench, driver, 12)])


@bench_case
async def calibration_failure(bench):
    await bench.power_up(bench_params(ring_scale=0.7))
    await bench.cycles(10)
    driver = Driver(bench)
    expect(await driver.init(), "ok", "init")
    result, cycles = await driver.call("bring_up", driver.handle, 12)
    expect(result, "calibration failed", "bring_up with the ring 30 % slow")
    check(bench.port("cal_fail") == 1 and bench.port("busy") == 0, "controller shows no failure")
    check(bench.port("pfd_en") == 0 and bench.port("lock") == 0, "loop closed after a failure")
    check(bench.port("good") == 0 and bench.port("clk_en") == 0, "good or clk_en after a failure")
    await bench.cycles(400)
    check(await bench.apb.field("STATE", "state") == 7, "sequencer not in the failed state")
    before = len(driver.transfers)
    result, _ = await driver.call("set_ratio", driver.handle, 6)
    expect(result, "calibration failed", "set_ratio after a failure")
    check(not any(kind == "write" for kind, *_ in driver.transfers[before:]),
          "set_ratio wrote after a failure")

    # a search command from the failed state restarts the whole sequence
    rises = []

    async def busy_rises():
        while True:
            await RisingEdge(bench.dut.busy)
            rises.append(bench.harness.cycle)

    cocotb.start_soon(busy_rises())
    result, again = await driver.call("search", driver.handle)
    expect(result, "calibration failed", "search with the ring 30 % slow")
    check(rises, "the search command started no search")
    check(bench.port("cal_fail") == 1 and bench.port("pfd_en") == 0, "loop closed after the rerun")
    return "failure reported after %d cycles, and after %d on the rerun" % (cycles, again)


@bench_case
async def bad_arguments(bench):
    await bench.power_up(bench_params())
    await bench.cycles(10)
    apb = bench.apb
    driver = Driver(bench)
    library = driver.library
    before = {name: await apb.read(name) for name in sorted(regmap.WRITABLE)}
    selects = driver.selects

    empty = BusCallbacks()
    partial = BusCallbacks(driver.callbacks.read32, WRITE32(), driver.callbacks.wait, None)
    for handle, callbacks, what in ((None, ctypes.byref(driver.callbacks), "a null handle"),
                                    (driver.handle, None, "null callbacks"),
                                    (driver.handle, ctypes.byref(empty), "empty callbacks"),
                                    (driver.handle, ctypes.byref(partial), "no write callback")):
        result, _ = await driver.call("init", handle, callbacks, 0)
        expect(result, "bad argument", "init with %s" % what)
    result, _ = await driver.call("bring_up", driver.handle, 12)
    expect(result, "bad argument", "bring_up on a handle whose init failed")

    expect(await driver.init(), "ok", "init")
    calls = [("bring_up", ratio) for ratio in (0, 5, 13, 15, 0xffffffff)]
    calls += [("set_ratio", ratio) for ratio in (5, 13)]
    for function, ratio in calls:
        result, _ = await driver.call(function, driver.handle, ratio)
        expect(result, "bad argument", "%s(%d)" % (function, ratio))
    for function, args in (("bring_up", (None, 12)), ("set_ratio", (None, 9)), ("search", (None,)),
                           ("check", (None,))):
        result, _ = await driver.call(function, *args)
        expect(result, "bad argument", "%s with a null handle" % function)

    check(not driver.transfers, "bus transfers on bad arguments: %r" % driver.transfers[:4])
    check(driver.selects == selects, "psel rose %d times" % (driver.selects - selects))
    check(driver.waited_us == 0, "the driver waited on bad arguments")
    await bench.cycles(20)
    after = {name: await apb.read(name) for name in sorted(regmap.WRITABLE)}
    check(after == before, "registers changed: %r to %r" % (before, after))
    check(before["CTRL"] == regmap.RESET["CTRL"], "CTRL %#x is not its reset value" % before["CTRL"])
    check(await apb.field("STATUS", "pending") == 0, "a write pending")
    check(library.fostile_handle_size() > 0, "no handle size")
    return "%d calls refused" % (len(calls) + 9)


@bench_case
async def bus_error(bench):
    await bench.power_up(bench_params())
    await bench.cycles(10)
    driver = Driver(bench, base=0x80)
    expect(await driver.init(), "ok", "init at an unmapped base")
    result, _ = await driver.call("bring_up", driver.handle, 12)
    expect(result, "bus error", "bring_up at an unmapped base")
    check(driver.transfers == [("read", 0x80, 0, True)],
          "transfers after the error: %r" % driver.transfers)
    check(await bench.apb.read("CTRL") == regmap.RESET["CTRL"], "CTRL changed")
