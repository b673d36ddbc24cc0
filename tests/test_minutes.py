import pytest

from benches import minutes


def run_folder(spec, bench, point, text):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_each_bench_reads_its_own_figure(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "loop", "tt_1v20_27c", "closed_minutes = 4.50\nloop_minutes = 6.25\n")
    run_folder(spec, "ring", "ss_1v14_125c_temp_-40", "fmax_mhz = 700\nminutes = 2.50\n")
    run_folder(spec, "detector", "tt_1v20_27c_seed_3", "detector_minutes = 0.75\nminutes = 9\n")
    assert minutes.collect(spec) == [("detector", "tt_1v20_27c_seed_3", 0.75),
                                     ("loop", "tt_1v20_27c", 6.25),
                                     ("ring", "ss_1v14_125c_temp_-40", 2.5)]


def test_the_last_value_counts(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("minutes = 1.0\nminutes = 3.0\n")
    assert minutes.bench_minutes(log, "start") == 3.0


@pytest.mark.parametrize("text", ["", "minutes = \n", "minutes = soon\n", "minutes = -2\n",
                                  "minutes = nan\n", "loop_minutes = 5\n"])
def test_missing_or_garbled_minutes_fail(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(minutes.MinutesError):
        minutes.bench_minutes(log, "ring")


def test_no_runs_fail(tmp_path):
    with pytest.raises(minutes.MinutesError):
        minutes.collect(tmp_path / "absent")
    (tmp_path / "spec").mkdir()
    with pytest.raises(minutes.MinutesError):
        minutes.collect(tmp_path / "spec")


def test_table_between_markers(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "start", "tt_1v20_27c_seed_1", "minutes = 1.52\n")
    readme = tmp_path / "README.md"
    readme.write_text("a\n<!-- minutes begin -->\nstale table\n<!-- minutes end -->\nb\n")
    assert minutes.main(["--run", "a test run", "--spec", str(spec), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "| start | tt 1v20 27c seed 1 | 1.5 |" in text and "stale table" not in text
    assert text.startswith("a\n") and text.endswith("b\n")


def test_readme_without_markers_fails(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "start", "tt_1v20_27c_seed_1", "minutes = 1.52\n")
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    assert minutes.main(["--run", "x", "--spec", str(spec), "--readme", str(readme)]) == 1
    assert readme.read_text() == "no markers\n"


def test_gate_bench_reads_its_own_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("gate_period_pct = 99.99\ngate_minutes = 1.62\n")
    assert minutes.bench_minutes(log, "gate") == 1.62
    log.write_text("gate_period_pct = 99.99\nminutes = 1.62\n")
    with pytest.raises(minutes.MinutesError):
        minutes.bench_minutes(log, "gate")
