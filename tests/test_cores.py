import os

import pytest

from benches import cores


def test_a_share_of_eight_and_of_four_cores():
    assert cores.share(0.5, 8) == 4
    assert cores.share(0.5, 4) == 2
    assert cores.share(0.375, 8) == 3
    assert cores.share(0.75, 8) == 6


def test_never_below_one_worker():
    assert cores.share(0.25, 2) == 1
    assert cores.share(0.1, 1) == 1


def test_available_is_the_affinity():
    assert cores.available() == len(os.sched_getaffinity(0))
    assert cores.share(1.0) == cores.available()


@pytest.mark.parametrize("count", [0, -2, 2.5, "8", True])
def test_bad_core_counts_fail(count):
    with pytest.raises(ValueError):
        cores.share(0.5, count)


@pytest.mark.parametrize("fraction", [0, -0.5, 1.5])
def test_bad_shares_fail(fraction):
    with pytest.raises(ValueError):
        cores.share(fraction, 8)


def test_workers_from_the_command_line():
    assert cores.workers("3", 0.5) == 3
    assert cores.workers("auto", 1.0) == cores.available()


@pytest.mark.parametrize("text", ["0", "-1", "three", "", None, "2.5"])
def test_bad_worker_counts_fail(text):
    with pytest.raises(ValueError):
        cores.workers(text, 0.5)
