import argparse
import json

import pytest

from benches import prop_sweep
from tests.cases import synthetic_params


def test_settings_are_parsed_and_checked():
    assert prop_sweep.settings("4,2,3,2") == [2, 3, 4]
    for text in ("8", "-1", "two", "", "2,,3"):
        with pytest.raises(argparse.ArgumentTypeError):
            prop_sweep.settings(text)


def test_sweep_job_runs_both_ratios_at_its_setting():
    bench = prop_sweep.model_bench()
    job = prop_sweep.sweep_job(bench, 5)
    assert job["prop_sel"] == 5
    assert job["ratios"] == [6, 12]
    assert sorted(map(tuple, job["steps"])) == [(6, 12), (12, 6)]
    assert "record_ratio" not in job
    assert job["short_s"] == pytest.approx(3e-6)
    ramps = prop_sweep.ramp_jobs(bench, 5)
    assert sorted(ramps) == ["ramp_down", "ramp_up"]
    assert all(ramp["prop_sel"] == 5 for ramp in ramps.values())
    assert "prop_sel" not in bench.RAMP_JOBS["ramp_up"]


def test_summary_keeps_each_ratio_and_step():
    result = {"ratios": {"6": {"bandwidth_hz": 1.5e6, "peaking_db": 0.9},
                         "12": {"bandwidth_hz": 2.5e6, "peaking_db": 1.9}},
              "steps": [{"largest_error_s": 0.4e-9, "short_period_pct": 3.0},
                        {"largest_error_s": 0.1e-9, "short_period_pct": 1.0}],
              "wall_s": 90.0}
    row = prop_sweep.summary(result)
    assert row["bandwidth_mhz"] == {6: 1.5, 12: 2.5}
    assert row["peaking_db"] == {6: 0.9, 12: 1.9}
    assert row["nstep_phase_error_ns"] == pytest.approx([0.4, 0.1])
    assert row["nstep_short_period_pct"] == [3.0, 1.0]
    assert row["ramp_lol_flags"] == [] and row["minutes"] == pytest.approx(1.5)
    ramp = {"steps": [{"largest_error_s": 0.7e-9, "short_period_pct": 12.0}], "lol_rises": 1,
            "wall_s": 30.0}
    both = prop_sweep.summary(result, [ramp])
    assert both["nstep_phase_error_ns"] == pytest.approx([0.4, 0.1, 0.7])
    assert both["nstep_short_period_pct"] == [3.0, 1.0, 12.0]
    assert both["ramp_lol_flags"] == [1] and both["minutes"] == pytest.approx(2.0)
    with pytest.raises(KeyError):
        prop_sweep.summary({"ratios": {"6": result["ratios"]["6"]}, "steps": [], "wall_s": 1.0})


def test_missing_or_garbled_parameter_file_fails(tmp_path, capsys):
    assert prop_sweep.main([str(tmp_path / "none.json"), "--folder", str(tmp_path / "a")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"corner\": ")
    assert prop_sweep.main([str(garbled), "--folder", str(tmp_path / "b")]) == 1
    params = synthetic_params.params()
    del params["prop"]
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps(params))
    assert prop_sweep.main([str(partial), "--folder", str(tmp_path / "c")]) == 1
    assert "prop sweep" in capsys.readouterr().err


def test_table_names_a_failed_setting():
    results = {"tt": {"alpha": [0.1 * k for k in range(8)], "settings": {
        "3": {"bandwidth_mhz": {6: 1.5, 12: 1.6}, "peaking_db": {6: 0.8, 12: 1.1},
              "nstep_phase_error_ns": [0.02, 0.01, 0.5], "nstep_short_period_pct": [2.0, 9.0, 1.0],
              "ramp_lol_flags": [0, 2], "minutes": 1.2},
        "4": {"bandwidth_mhz": {6: 1.5, 12: 1.6}, "peaking_db": {6: 0.8, 12: 1.1},
              "nstep_phase_error_ns": [0.5, 0.01], "nstep_short_period_pct": [1.0, 9.0],
              "ramp_lol_flags": [], "minutes": 1.2},
        "0": {"failed": "no lock after bring-up"}}}}
    lines = prop_sweep.table(results).splitlines()
    assert lines[1].startswith("tt 0 0.0000 failed: no lock")
    assert lines[2] == "tt 3 0.3000 1.500 1.600 0.800 1.100 3 0.500 9.000 2 1.2"
    assert lines[3] == "tt 4 0.4000 1.500 1.600 0.800 1.100 2 0.500 9.000 - 1.2"


def test_every_ratio_and_a_seed_reach_the_job_and_the_table():
    bench = prop_sweep.model_bench()
    job = prop_sweep.sweep_job(bench, 3, prop_sweep.EVERY_RATIO, 2)
    assert job["ratios"] == [6, 7, 8, 9, 10, 11, 12] and job["seed"] == 2
    assert prop_sweep.sweep_job(bench, 3)["seed"] == bench.CORNER_JOB["seed"]
    assert prop_sweep.seed("7") == 7
    for text in ("0", "-2", "one", "1.5"):
        with pytest.raises(argparse.ArgumentTypeError):
            prop_sweep.seed(text)
    ratios = {str(n): {"bandwidth_hz": n * 1e5, "peaking_db": n / 10} for n in range(6, 13)}
    row = prop_sweep.summary({"ratios": ratios, "steps": [], "wall_s": 60.0}, (),
                             prop_sweep.EVERY_RATIO)
    assert row["peaking_db"][9] == pytest.approx(0.9) and row["bandwidth_mhz"][7] == pytest.approx(0.7)
    row["nstep_phase_error_ns"], row["nstep_short_period_pct"] = [0.1], [2.0]
    lines = prop_sweep.table({"ff": {"alpha": [0.1 * k for k in range(8)], "settings": {"3": row}}},
                             prop_sweep.EVERY_RATIO).splitlines()
    assert lines[0].split()[3:5] == ["bw6_mhz", "bw7_mhz"] and "pk12_db" in lines[0].split()
    assert lines[1].split()[3] == "0.600" and lines[1].split()[16] == "1.200"
