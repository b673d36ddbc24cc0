"""fostile_logic locked at N = 12 around the logic bench's loop model, with a VCD of the locked stretch."""

import json
import os
import pathlib
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import model.harness  # noqa: E402
from apb_master import read  # noqa: E402
from logic_cases import LOCK_LIMIT, SEARCH_LIMIT, bench_params  # noqa: E402
from model.harness import LoopHarness, TemperatureProfile  # noqa: E402

SETTLE_CYCLES = 2000
WINDOW_CYCLES = 4096


class KeptClock(Clock):
    """A clock that the test can find again and stop."""

    started = []

    def start(self, *args, **kwargs):
        KeptClock.started.append(self)
        return super().start(*args, **kwargs)


# the harness starts pclk itself and keeps no handle on it
model.harness.Clock = KeptClock


@cocotb.test()
async def locked_window(dut):
    summary = {"locked": False}
    harness = LoopHarness(dut, bench_params(), temperature=TemperatureProfile(27.0), record=False)
    await harness.start()
    searched = await harness.until(lambda: read(dut.busy) == 0, SEARCH_LIMIT, every=256)
    locked = searched and await harness.until(lambda: read(dut.lock) == 1, LOCK_LIMIT, every=16)
    summary.update(search_done=bool(searched), cal_fail=read(dut.cal_fail))
    if locked:
        await harness.cycles(SETTLE_CYCLES)

        # pclk stops low for the locked stretch
        for clock in KeptClock.started:
            clock.stop()
        dut.pclk.value = 0
        await harness.cycles(16)

        falls = []
        watch = cocotb.start_soon(count_falls(dut.lock, falls))
        rises = harness.lol_rises
        dut.record.value = 1
        await harness.cycles(1)
        start = int(get_sim_time("ps"))
        await harness.cycles(WINDOW_CYCLES)
        end = int(get_sim_time("ps"))
        watch.cancel()
        summary.update(locked=read(dut.lock) == 1 and not falls and harness.lol_rises == rises,
                       lock_falls=len(falls), lol_rises=harness.lol_rises - rises,
                       n=read(dut.n), state=read(dut.dut.state), pclk_running=False,
                       window_start_ps=start, window_end_ps=end, window_cycles=WINDOW_CYCLES)
    harness.stop()
    pathlib.Path(os.environ["FOSTILE_ACTIVITY"]).write_text(json.dumps(summary, indent=1))


async def count_falls(signal, falls):
    while True:
        await FallingEdge(signal)
        falls.append(get_sim_time("ps"))
