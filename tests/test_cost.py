import subprocess
import sys
import time

from benches import cost

BURN = """
import time
while time.process_time() < {seconds}:
    pass
"""


def burn_child(seconds):
    subprocess.run([sys.executable, "-c", BURN.format(seconds=seconds)], check=True)


def test_a_child_counts_once_it_has_ended():
    before = cost.processor_seconds()
    burn_child(1.0)
    taken = cost.processor_seconds() - before
    assert 1.0 <= taken < 1.6


def test_own_time_counts():
    before = cost.processor_seconds()
    end = time.process_time() + 0.6
    while time.process_time() < end:
        pass
    taken = cost.processor_seconds() - before
    assert 0.6 <= taken < 0.9


def test_minutes_are_seconds_over_sixty(capsys):
    seconds = cost.processor_seconds()
    cost.report()
    printed = capsys.readouterr().out.strip()
    name, value = printed.split(" = ")
    assert name == "cpu_minutes"
    # printed to a hundredth of a minute
    assert seconds / 60 - 0.005 <= float(value) <= seconds / 60 + 0.01
