import pytest

from benches import results

CONFIG = {"name": "pll", "kind": "models",
          "rows": [{"name": "range_low", "figure": "ring.fmin_mhz", "max": 300, "unit": "MHz"},
                   {"name": "range_high", "figure": "ring.fmax_mhz", "min": 600, "unit": "MHz"},
                   {"name": "bandwidth", "figure": "model.bandwidth_mhz", "min": 1.2, "max": 3},
                   {"name": "slack", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns"}],
          "benches": {"ring": ["dac", "ring_core"]},
          "cells": {"dac": False, "ring_core": True}}


def write(folder, lines):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_worst_is_the_least_margin_in_both_orders(tmp_path):
    lines = ["range_low,tt temp=-40,250,MHz,schematic", "range_low,ff temp=125,290,MHz,schematic",
             "range_high,tt temp=27,700,MHz,schematic", "range_high,ss temp=-40,640,MHz,schematic",
             "bandwidth,tt,2.9,MHz,model", "bandwidth,ss,1.4,MHz,model"]
    for order in (lines, lines[::-1]):
        entries = results.table([CONFIG], [write(tmp_path, order)], set())
        found = {entry["name"]: entry for entry in entries}
        assert found["range_low"]["figure"] == "290 MHz" and found["range_low"]["margin"] == "10"
        assert found["range_low"]["where"] == "ff temp=125"
        assert found["range_high"]["figure"] == "640 MHz" and found["range_high"]["margin"] == "40"
        assert found["bandwidth"]["figure"] == "2.9 MHz" and found["bandwidth"]["margin"] == "0.1"
        assert all(found[name]["status"] == "met" for name in ("range_low", "range_high"))
        assert found["slack"]["status"] == "not measured"


def test_missed_and_pending_rows(tmp_path):
    path = write(tmp_path, ["range_low,ff,310,MHz,schematic", "bandwidth,ss,0.6,MHz,model"])
    entries = results.table([CONFIG], [path], {"pll:spec:bandwidth", "pll:spec:slack"})
    found = {entry["name"]: entry for entry in entries}
    assert found["range_low"]["status"] == "missed" and found["range_low"]["margin"] == "-10"
    assert found["bandwidth"]["status"] == "missed, pending"
    assert found["bandwidth"]["margin"] == "-0.6"
    assert found["slack"]["status"] == "pending"


def test_source_follows_the_bench_cells():
    rows = {row["name"]: row for row in CONFIG["rows"]}
    assert results.source(CONFIG, rows["range_low"]) == "ring_core extracted, other blocks schematic"
    assert results.source(CONFIG, rows["bandwidth"]) == "model"
    assert results.source(CONFIG, rows["slack"]) == "routed layout"
    analog = dict(CONFIG, kind="analog")
    assert results.source(analog, rows["range_low"]) == "extracted layout"
    with pytest.raises(results.ResultsError):
        results.source(CONFIG, {"name": "x", "figure": "nokit.fmax"})


def test_loop_rows_name_their_run():
    config = dict(CONFIG, benches={"loop": ["dac", "ring_core"]})
    cells = "ring_core extracted, other blocks schematic"
    assert results.source(config, {"name": "lock", "figure": "loop.locked"}) == (
        "lock reached in the settling run (model), held on transistors; " + cells)
    assert results.source(config, {"name": "power", "figure": "loop.power_mw"}) == (
        "transistors in lock; " + cells)
    assert results.source(config, {"name": "agreement", "figure": "loop.step_error_pct"}) \
        .startswith("model replay")
    with pytest.raises(results.ResultsError):
        results.source(config, {"name": "x", "figure": "loop.nokit_figure"})


def test_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "none.csv")
    with pytest.raises(results.ResultsError):
        results.read_values(write(tmp_path, ["range_low,ff,fast,MHz,schematic"]))
    with pytest.raises(results.ResultsError):
        results.read_values(write(tmp_path, ["range_low,ff,nan,MHz,schematic"]))
    bare = tmp_path / "bare.csv"
    bare.write_text("row,value\nrange_low,250\n")
    with pytest.raises(results.ResultsError):
        results.read_values(bare)
    with pytest.raises(results.ResultsError):
        results.table([CONFIG], [write(tmp_path, ["nokit_row,ff,1,,schematic"])], set())


def test_markers_replace_only_the_table(tmp_path):
    text = "intro\n<!-- results begin -->\nold\n<!-- results end -->\nafter\n"
    out = results.replace_between(text, results.BEGIN, results.END, "new", "README")
    assert out == "intro\n<!-- results begin -->\nnew\n<!-- results end -->\nafter\n"
    with pytest.raises(results.ResultsError):
        results.replace_between("no markers", results.BEGIN, results.END, "new", "README")


def test_locked_rows_all_have_a_source():
    for name in results.CONFIGS:
        config = results.load_config(results.ROOT / name)
        assert config["rows"]
        for row in config["rows"]:
            if row["figure"].split(".")[0] in config["benches"] or \
                    row["figure"].split(".")[0] in ("model", "logic", "flow"):
                assert results.source(config, row)


def test_driver_rows_come_from_the_rtl():
    config = results.load_config(results.ROOT / "signoff/fostile.toml")
    row = next(row for row in config["rows"] if row["figure"] == "driver.dvfs_latency_us")
    assert results.source(config, row) == "driver on RTL"
    gate = next(row for row in config["rows"] if row["figure"] == "gate.runts")
    assert results.source(config, gate) == "schematic"


def test_main_writes_both_tables(tmp_path):
    for name, line in (("ring_core", "single_mode_extracted,tt temp=27,1,modes,layout"),
                       ("fostile", "range_high,ss temp=-40,706.7,MHz,schematic")):
        folder = tmp_path / "build" / name / "spec"
        folder.mkdir(parents=True)
        write(folder, [line])
    sheet, readme = tmp_path / "datasheet.rst", tmp_path / "README.md"
    sheet.write_text(".. results begin\n.. results end\n")
    readme.write_text("# x\n<!-- results begin -->\n<!-- results end -->\n")
    pending = tmp_path / "pending"
    pending.write_text("fostile:spec:jitter   not run\n")
    argv = ["--run", "run X", "--build", str(tmp_path / "build"), "--datasheet", str(sheet),
            "--readme", str(readme), "--pending", str(pending)]
    assert results.main(argv) == 0
    assert "| range_high | ≥ 600 MHz | 706.7 MHz | 106.7 |" in readme.read_text()
    assert "| jitter | ≤ 12 ps |  |  |  | model | pending |" in readme.read_text()
    assert "   * - single_mode_extracted" in sheet.read_text()
    assert "figures of run X." in sheet.read_text()
    assert results.main(argv[:2] + ["--build", str(tmp_path / "none")] + argv[4:]) == 1
