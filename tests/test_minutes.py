import re

import pytest

from benches import minutes


def run_folder(spec, bench, point, text):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_each_bench_reads_its_own_figures(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "loop", "tt_1v20_27c",
               "closed_minutes = 4.50\nloop_minutes = 6.25\n"
               "cpu_minutes = 1\nloop_cpu_minutes = 20.5\n")
    run_folder(spec, "ring", "ss_1v14_125c_temp_-40",
               "fmax_mhz = 700\nminutes = 2.50\ncpu_minutes = 0.40\n")
    run_folder(spec, "detector", "tt_1v20_27c_seed_3",
               "detector_minutes = 0.75\nminutes = 9\ncpu_minutes = 3.00\n")
    assert minutes.collect(spec) == [("detector", "tt_1v20_27c_seed_3", 0.75, 3.0),
                                     ("loop", "tt_1v20_27c", 6.25, 20.5),
                                     ("ring", "ss_1v14_125c_temp_-40", 2.5, 0.4)]


def test_the_last_value_counts(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("minutes = 1.0\ncpu_minutes = 0.5\nminutes = 3.0\ncpu_minutes = 7.0\n")
    assert minutes.bench_minutes(log, "start") == (3.0, 7.0)


@pytest.mark.parametrize("text", ["", "minutes = \n", "minutes = soon\n", "minutes = -2\n",
                                  "minutes = nan\n", "loop_minutes = 5\n", "minutes = 0\n"])
def test_missing_or_garbled_wall_minutes_fail(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text + "cpu_minutes = 1.0\n")
    with pytest.raises(minutes.MinutesError):
        minutes.bench_minutes(log, "ring")


@pytest.mark.parametrize("text", ["", "cpu_minutes = \n", "cpu_minutes = soon\n",
                                  "cpu_minutes = -2\n", "cpu_minutes = nan\n",
                                  "cpu_minutes = inf\n", "cpu minutes = 4\n",
                                  "loop_cpu_minutes = 4\n"])
def test_missing_or_garbled_cpu_minutes_fail(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text("minutes = 2.0\n" + text)
    with pytest.raises(minutes.MinutesError, match="cpu_minutes"):
        minutes.bench_minutes(log, "ring")


def test_loop_bench_reads_its_own_cpu_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("loop_minutes = 26.0\ncpu_minutes = 4.0\n")
    with pytest.raises(minutes.MinutesError, match="loop_cpu_minutes"):
        minutes.bench_minutes(log, "loop")


def test_no_runs_fail(tmp_path):
    with pytest.raises(minutes.MinutesError):
        minutes.collect(tmp_path / "absent")
    (tmp_path / "spec").mkdir()
    with pytest.raises(minutes.MinutesError):
        minutes.collect(tmp_path / "spec")


def test_one_run_without_cpu_fails_the_table(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "ring", "tt_1v20_27c_temp_27", "minutes = 2.0\ncpu_minutes = 1.9\n")
    run_folder(spec, "start", "tt_1v20_27c_seed_1", "minutes = 1.52\n")
    page = tmp_path / "signoff.rst"
    page.write_text("a\n\n.. minutes begin\n\nstale table\n\n.. minutes end\n\nb\n")
    assert minutes.main(["--run", "x", "--spec", str(spec), "--page", str(page)]) == 1
    assert "stale table" in page.read_text()


def test_table_columns(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "loop", "ff_1v26_m40c", "loop_minutes = 24.0\nloop_cpu_minutes = 60.0\n")
    run_folder(spec, "ring", "tt_1v20_27c_temp_125", "minutes = 68.0\ncpu_minutes = 3.4\n")
    lines = minutes.rst(minutes.collect(spec)).splitlines()
    assert lines[0] == lines[2] == lines[-1]
    assert lines[1].split() == ["Bench", "Run", "Wall", "minutes", "CPU-minutes", "Cores", "busy"]
    assert lines[3].split() == ["loop", "ff", "1v26", "m40c", "24.0", "60.0", "2.50"]
    assert lines[4].split() == ["ring", "tt", "1v20", "27c", "temp", "125", "68.0", "3.4", "0.05"]

    # each cell starts under the rule that heads its column
    starts = [match.start() for match in re.finditer("=+", lines[0])]
    assert [lines[4][start:].split()[0] for start in starts] == \
        ["ring", "tt", "68.0", "3.4", "0.05"]


def written_page(tmp_path, before, run):
    """The page after minutes.main wrote one start run's table into it."""
    spec = tmp_path / "spec"
    run_folder(spec, "start", "tt_1v20_27c_seed_1", "minutes = 1.52\ncpu_minutes = 0.61\n")
    page = tmp_path / "signoff.rst"
    page.write_text(before)
    assert minutes.main(["--run", run, "--spec", str(spec), "--page", str(page)]) == 0
    return page.read_text()


def test_table_between_markers(tmp_path):
    text = written_page(tmp_path, "a\n\n.. minutes begin\n\nstale table\n\n.. minutes end\n\nb\n",
                        "a test run")
    assert "stale table" not in text and "run folders of a test run." in text
    assert "start  tt 1v20 27c seed 1  1.5" in text
    assert text.startswith("a\n\n.. minutes begin\n\n") and text.endswith("\n.. minutes end\n\nb\n")


def test_markers_named_in_prose_are_not_markers(tmp_path):
    text = written_page(tmp_path, "the minutes end here\n\n.. minutes begin\n\nstale table\n\n"
                        ".. minutes end\n", "x")
    assert text.startswith("the minutes end here\n") and "stale table" not in text


@pytest.mark.parametrize("text", ["no markers\n", "<!-- minutes begin -->\n<!-- minutes end -->\n",
                                  ".. minutes end\n.. minutes begin\n"])
def test_page_without_markers_fails(tmp_path, text):
    spec = tmp_path / "spec"
    run_folder(spec, "start", "tt_1v20_27c_seed_1", "minutes = 1.52\ncpu_minutes = 0.61\n")
    page = tmp_path / "signoff.rst"
    page.write_text(text)
    assert minutes.main(["--run", "x", "--spec", str(spec), "--page", str(page)]) == 1
    assert page.read_text() == text


def test_gate_bench_reads_its_own_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("gate_period_pct = 99.99\ngate_minutes = 1.62\ncpu_minutes = 0.81\n")
    assert minutes.bench_minutes(log, "gate") == (1.62, 0.81)
    log.write_text("gate_period_pct = 99.99\nminutes = 1.62\ncpu_minutes = 0.81\n")
    with pytest.raises(minutes.MinutesError):
        minutes.bench_minutes(log, "gate")

