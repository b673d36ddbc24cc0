import ast
import ctypes
import shutil
import subprocess
import sys

import pytest

import driver_bench
import driver_binding
import icarus
import logic_bench
from driver_binding import READ32, WAIT, WRITE32, BusCallbacks

ROOT = icarus.ROOT
SOURCE = ROOT / "driver" / "fostile.c"
FLAGS = driver_bench.FLAGS
POLL_US = 10
STEP_POLLS = 1000
SEARCH_POLLS = 1500
LOCK_POLLS = 50
REFERENCE_POLLS = 100
COMMAND_POLLS = 20
STEADY_POLLS = 2

LOCK, LOL, REF_LOST, CAL_FAIL, BUSY, PENDING, GOOD = (1 << bit for bit in range(7))
LOCKED = LOCK | GOOD


def build_library():
    done = subprocess.run(["make", "-C", str(ROOT), "driver"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert driver_bench.LIBRARY.is_file()
    return driver_binding.load()


def patched_library(tmp_path, name):
    """The driver built from a copy with one of the deliberate slips of tests/cases applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "driver", copy / "driver")
    patch = ROOT / "tests" / "cases" / "driver_slips" / (name + ".patch")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy,
                   check=True, capture_output=True)
    library = tmp_path / "libfostile.so"
    subprocess.run(["g++", *FLAGS, "-o", str(library), str(copy / "driver" / "fostile.c")],
                   check=True)
    return library


@pytest.fixture(scope="module")
def library():
    return build_library()


class FakeBus:
    """Registers answered by a function of the STATUS poll count, for the driver's bounds."""

    def __init__(self, library, status, live_ratio=12, fail_read=False, fail_wait=False):
        self.library = library
        self.status = status
        self.live_ratio = live_ratio
        self.fail_read = fail_read
        self.fail_wait = fail_wait
        self.polls = 0
        self.reads = []
        self.writes = []
        self.waits = []
        self.callbacks = BusCallbacks(READ32(self.read), WRITE32(self.write), WAIT(self.wait), None)
        self.handle = ctypes.create_string_buffer(library.fostile_handle_size())
        assert self.call("init", ctypes.byref(self.callbacks), 0) == "ok"

    def call(self, function, *args):
        code = getattr(self.library, "fostile_" + function)(self.handle, *args)
        return driver_binding.result_names(self.library).get(code, "code %d" % code)

    def read(self, _context, address, data):
        self.reads.append(address)
        if self.fail_read:
            return 1
        if address == 0x08:
            data[0] = self.status(self.polls)
            self.polls += 1
        elif address == 0x0c:
            data[0] = self.live_ratio << 24
        elif address == 0x00:
            data[0] = 12 | 3 << 4
        else:
            data[0] = 0
        return 0

    def write(self, _context, address, value):
        self.writes.append((address, value))
        return 0

    def wait(self, _context, microseconds):
        self.waits.append(microseconds)
        return 1 if self.fail_wait else 0


def test_search_bound(library):
    bus = FakeBus(library, lambda poll: BUSY)
    assert bus.call("bring_up", 12) == "timeout"
    assert bus.writes == [(0x00, 12 | 3 << 4)]
    assert bus.polls == 1 + SEARCH_POLLS + LOCK_POLLS + 1
    assert sum(bus.waits) == (SEARCH_POLLS + LOCK_POLLS) * POLL_US


def test_reference_bound(library):
    bus = FakeBus(library, lambda poll: REF_LOST)
    assert bus.call("check") == "reference lost"
    assert bus.polls == REFERENCE_POLLS + 1
    assert library.fostile_reference_losses(bus.handle) == 1


def test_reference_at_power_up_is_no_loss(library):
    bus = FakeBus(library, lambda poll: BUSY | REF_LOST if poll < 3 else (BUSY if poll < 6 else LOCKED))
    assert bus.call("bring_up", 12) == "ok"
    assert library.fostile_reference_losses(bus.handle) == 0


def test_recovered_reference(library):
    bus = FakeBus(library, lambda poll: REF_LOST if poll < 5 else LOCKED)
    assert bus.call("check") == "reference recovered"
    assert bus.polls == 5 + STEADY_POLLS + 1


def test_pending_bound(library):
    bus = FakeBus(library, lambda poll: PENDING | REF_LOST)
    assert bus.call("bring_up", 9) == "reference lost"
    assert bus.polls == COMMAND_POLLS + REFERENCE_POLLS + 1
    bus = FakeBus(library, lambda poll: PENDING)
    assert bus.call("bring_up", 9) == "timeout"


def test_step_returns_at_good(library):
    bus = FakeBus(library, lambda poll: LOCKED if poll == 0 else
                  (LOCKED | PENDING if poll < 4 else (LOCK if poll < 9 else LOCKED)))
    assert bus.call("set_ratio", 9) == "ok"
    assert bus.polls == 10
    assert bus.writes == [(0x00, 9 | 3 << 4)]
    assert bus.waits == []
    assert bus.reads == [0x08, 0x00] + [0x08] * 9


def test_step_bound(library):
    # never good: the reads back to back, then the ordinary wait for good at the new N
    bus = FakeBus(library, lambda poll: LOCK, live_ratio=9)
    assert bus.call("set_ratio", 9) == "timeout"
    assert bus.polls == 1 + STEP_POLLS + 1 + LOCK_POLLS + 1
    assert sum(bus.waits) == LOCK_POLLS * POLL_US


def test_step_leaves_fast_reads_on_trouble(library):
    # a slip after the step: the ordinary wait takes over at once and needs LIVE.n
    bus = FakeBus(library, lambda poll: LOCKED if poll == 0 else (LOCK | LOL if poll < 3 else LOCKED),
                  live_ratio=9)
    assert bus.call("set_ratio", 9) == "ok"
    assert bus.polls == 2 + 1 + STEADY_POLLS + 1
    bus = FakeBus(library, lambda poll: LOCKED if poll == 0 else (LOCK | LOL if poll < 3 else LOCKED),
                  live_ratio=12)
    assert bus.call("set_ratio", 9) == "timeout"
    bus = FakeBus(library, lambda poll: LOCKED if poll == 0 else REF_LOST)
    assert bus.call("set_ratio", 9) == "reference lost"
    assert bus.polls == 2 + 1 + REFERENCE_POLLS + 1


def test_lock_must_hold(library):
    bus = FakeBus(library, lambda poll: LOCKED if poll % 2 else LOCKED | LOL)
    assert bus.call("check") == "timeout"


def test_lock_needs_good(library):
    bus = FakeBus(library, lambda poll: LOCK)
    assert bus.call("check") == "timeout"
    bus = FakeBus(library, lambda poll: GOOD)
    assert bus.call("check") == "timeout"


def test_step_refused_while_busy_or_failed(library):
    bus = FakeBus(library, lambda poll: BUSY)
    assert bus.call("set_ratio", 6) == "busy"
    bus = FakeBus(library, lambda poll: CAL_FAIL)
    assert bus.call("set_ratio", 6) == "calibration failed"
    assert bus.writes == []


def test_calibration_failure(library):
    bus = FakeBus(library, lambda poll: BUSY if poll < 4 else CAL_FAIL)
    assert bus.call("bring_up", 12) == "calibration failed"


def test_search_needs_busy(library):
    bus = FakeBus(library, lambda poll: LOCKED if poll < 3 else (BUSY if poll < 6 else LOCKED))
    assert bus.call("search") == "ok"
    assert bus.writes == [(0x04, 2)]
    assert bus.polls == 6 + STEADY_POLLS + 1


def test_failed_transfer_and_wait(library):
    bus = FakeBus(library, lambda poll: BUSY, fail_read=True)
    assert bus.call("bring_up", 12) == "bus error"
    assert len(bus.reads) == 1 and not bus.writes
    bus = FakeBus(library, lambda poll: BUSY, fail_wait=True)
    assert bus.call("bring_up", 12) == "wait error"


def test_plain_c():
    done = subprocess.run(["gcc", "-std=c99", "-pedantic", "-Wall", "-Wextra", "-Werror",
                           "-fsyntax-only", str(SOURCE)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


@pytest.fixture(scope="module")
def results(library):
    return {entry["case"]: entry for entry in driver_bench.run_cases()}


@pytest.mark.parametrize("name", driver_bench.CASES)
def test_case(results, name):
    assert results[name]["passed"], results[name]["note"]


def test_bad_argument_case_catches_bus_access(tmp_path, library):
    path = patched_library(tmp_path, "ratio_check_dropped")
    results = driver_bench.run_cases(path, ["bad_arguments"])
    assert [entry["passed"] for entry in results] == [False]


def test_bus_error_case_catches_ignored_error(tmp_path, library):
    path = patched_library(tmp_path, "read_error_ignored")
    results = driver_bench.run_cases(path, ["bus_error"])
    assert [entry["passed"] for entry in results] == [False]


def test_missing_library_fails(tmp_path):
    with pytest.raises(icarus.TestbenchError):
        driver_bench.run_cases(tmp_path / "missing.so", ["bad_arguments"])


def test_missing_tools_fail(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(icarus.TestbenchError):
        driver_bench.run_cases(names=["bad_arguments"])
    monkeypatch.setattr(sys, "argv", ["driver_bench.py", "--case", "bad_arguments"])
    assert driver_bench.main() == 1
    assert "failures" not in capsys.readouterr().out


def test_unknown_case_fails():
    with pytest.raises(icarus.TestbenchError):
        driver_bench.run_cases(names=["no_such_case"])


def test_case_list_matches_case_module():
    tree = ast.parse((icarus.TB / "driver_cases.py").read_text())
    names = [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
             and any(getattr(d, "id", None) == "bench_case" for d in node.decorator_list)]
    assert names == driver_bench.CASES
    assert set(driver_bench.FULL_WINDOW) <= set(names)
    assert set(driver_bench.STEPS) <= set(names)
    assert not set(names) & set(logic_bench.CASES)


def step_entry(case, steps, passed=True):
    note = "; ".join(["bring-up 82174 cycles, 172 transfers, 9 ps"] +
                     ["dvfs %d to %d in %.3f us, %d cycles, 8 ps from 3 us" % (old, new, value, 50 * value)
                      for old, new, value in steps])
    return {"case": case, "passed": passed, "note": note}


def step_results(first, second):
    return [step_entry("bring_up_6_step_up_down", [(6, 12, first[0]), (12, 6, first[1])]),
            step_entry("bring_up_12_step_down_up", [(12, 6, second[0]), (6, 12, second[1])])]


def test_latency_known():
    results = step_results((2.13, 2.46), (1.8, 1.75))
    assert driver_bench.step_latencies(results) == {
        ("bring_up_6_step_up_down", 6, 12): 2.13, ("bring_up_6_step_up_down", 12, 6): 2.46,
        ("bring_up_12_step_down_up", 12, 6): 1.8, ("bring_up_12_step_down_up", 6, 12): 1.75}
    assert driver_bench.worst_latency(results) == (2.46, ("bring_up_6_step_up_down", 12, 6))


def test_latency_worst_in_both_orders():
    assert driver_bench.worst_latency(step_results((1.2, 1.0), (0.9, 4.4)))[0] == 4.4
    assert driver_bench.worst_latency(step_results((4.4, 1.0), (0.9, 1.2)))[0] == 4.4
    assert driver_bench.worst_latency(list(reversed(step_results((1.0, 2.5), (2.0, 0.5)))))[0] == 2.5


@pytest.mark.parametrize("garble", ["missing_case", "failed", "no_step", "one_step", "swapped",
                                    "no_number", "no_note"])
def test_latency_garbled_fails(garble):
    results = step_results((2.1, 2.4), (1.8, 1.8))
    entry = results[0]
    if garble == "missing_case":
        results = results[1:]
    elif garble == "failed":
        entry["passed"] = False
    elif garble == "no_step":
        entry["note"] = "bring-up 82174 cycles, 172 transfers, 9 ps"
    elif garble == "one_step":
        entry["note"] = entry["note"].rsplit(";", 1)[0]
    elif garble == "swapped":
        entry["note"] = entry["note"].replace("6 to 12", "x").replace("12 to 6", "6 to 12") \
                                     .replace("x", "12 to 6")
    elif garble == "no_number":
        entry["note"] = entry["note"].replace("2.400 us", "nan us")
    else:
        del entry["note"]
    with pytest.raises(icarus.TestbenchError):
        driver_bench.worst_latency(results)


def test_bench_prints_worst(monkeypatch, capsys):
    monkeypatch.setattr(driver_bench, "run_cases", lambda *args: step_results((2.1, 2.4), (2.9, 1.8)))
    monkeypatch.setattr(sys, "argv", ["driver_bench.py"])
    assert driver_bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if " = " in line and line.startswith("dvfs")] == \
        ["dvfs_latency_us = 2.900"]


def test_bench_fails_on_garbled_steps(monkeypatch, capsys):
    results = step_results((2.1, 2.4), (2.9, 1.8))
    results[1]["note"] = "dvfs 12 to 6 in 2.900 us"
    monkeypatch.setattr(driver_bench, "run_cases", lambda *args: results)
    monkeypatch.setattr(sys, "argv", ["driver_bench.py"])
    assert driver_bench.main() == 1
    assert "dvfs_latency_us" not in capsys.readouterr().out


def test_bench_build_flags_match_make():
    rule = [line for line in (ROOT / "Makefile").read_text().splitlines()
            if line.strip().startswith("g++") and "fostile.c" in line]
    assert len(rule) == 1 and " ".join(driver_bench.FLAGS) in rule[0]
