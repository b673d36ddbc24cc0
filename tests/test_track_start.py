import pytest

from model import integral
from model.integral import IntegralPath
from tb import icarus

WORD, FRACTION = 522, 3904


@pytest.fixture(scope="module")
def fields():
    return icarus.run_testbench("track_start_test")


def test_a_run_started_in_lock_keeps_its_word_fraction_and_gear(fields):
    assert fields["idle_acquire_locked"] == 0
    assert fields["idle_word_locked"] == WORD
    assert fields["idle_fraction_locked"] == FRACTION
    assert fields["run_acquire_locked"] == 0
    start = (WORD << integral.FRACTION) | FRACTION
    steps = (start - fields["run_accumulator_locked"]) / fields["k_track"]
    # early high lowers the word by k_track a compared edge, two synchroniser edges late
    assert 6 <= steps <= 10


def test_the_default_reset_is_unchanged(fields):
    assert fields["idle_acquire_plain"] == 4
    assert fields["idle_word_plain"] == 512
    assert fields["idle_fraction_plain"] == 0
    assert fields["run_acquire_plain"] == 1
    drop = (512 << integral.FRACTION) - fields["run_accumulator_plain"]
    assert drop % (fields["k_track"] << integral.GEAR_SHIFT) == 0 and drop > 0


def test_the_python_path_started_in_lock_follows_the_rtl(fields):
    path = IntegralPath(12, WORD, acquire=False, fraction=FRACTION, start_tracking=True)
    path.clock(1, run=False)
    assert not path.acquire
    path.prime(0)
    steps = 0
    while path.accumulator > fields["run_accumulator_locked"] and steps < 20:
        path.clock(1)
        steps += 1
    assert path.accumulator == fields["run_accumulator_locked"] and not path.acquire
