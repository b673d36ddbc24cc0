import shutil
import subprocess
import sys

import pytest

import gain_test
import icarus
import logic_bench
import monitor_test
import reset_test


def patched_rtl(tmp_path, file_name, old, new):
    folder = tmp_path / "rtl"
    shutil.copytree(icarus.RTL, folder)
    path = folder / file_name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder


def test_reset_clean():
    assert reset_test.unknown_outputs() == 0


def test_reset_catches_missing_reset(tmp_path):
    folder = patched_rtl(tmp_path, "delta_sigma.sv", "      residue <= '0;\n", "")
    assert reset_test.unknown_outputs(folder) > 0


def test_reset_catches_input_reset_value(tmp_path):
    folder = patched_rtl(tmp_path, "fostile_ctrl.sv", "prop_sel <= PROP_SEL_RESET;",
                         "prop_sel <= prop_sel_cfg;")
    assert reset_test.unknown_outputs(folder) == 3


def test_gain_clean():
    checks, failures = gain_test.gain_results()
    assert failures == 0 and checks >= 80


def test_gain_catches_swapped_sign(tmp_path):
    folder = patched_rtl(tmp_path, "integral_path.sv", "assign stepped = early ?",
                         "assign stepped = !early ?")
    assert gain_test.gain_results(folder)[1] > 0


def test_gain_catches_doubled_gain_at_six(tmp_path):
    folder = patched_rtl(tmp_path, "integral_pkg.sv", "4'd6:    return 7'd24;",
                         "4'd6:    return 7'd48;")
    assert gain_test.gain_results(folder)[1] > 0


def test_gain_catches_the_former_acquisition_step(tmp_path):
    folder = patched_rtl(tmp_path, "integral_pkg.sv", "GEAR_SHIFT = 9;", "GEAR_SHIFT = 6;")
    assert gain_test.gain_results(folder)[1] > 0


def test_gain_catches_rising_edge_ratio(tmp_path):
    folder = patched_rtl(tmp_path, "fostile_ctrl.sv", "always_ff @(negedge clk_ref",
                         "always_ff @(posedge clk_ref")
    assert gain_test.gain_results(folder)[1] > 0


def test_missing_simulator_fails(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    monkeypatch.setattr(sys, "argv", ["reset_test.py"])
    assert reset_test.main() == 1
    assert "reset_unknown_outputs" not in capsys.readouterr().out


def test_broken_rtl_fails(tmp_path):
    folder = patched_rtl(tmp_path, "integral_path.sv", "endmodule", "")
    with pytest.raises(icarus.TestbenchError):
        reset_test.unknown_outputs(folder)


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(icarus.TestbenchError):
        reset_test.unknown_outputs(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "RESULT unknown_bits 0 checks 9\nRESULT unknown_bits 0 checks 9",
    "RESULT unknown_bits x checks 9",
    "RESULT unknown_bits",
])
def test_garbled_result_fails(text):
    with pytest.raises(icarus.TestbenchError):
        icarus.parse_result(text)


def test_script_prints_figure():
    out = subprocess.run([sys.executable, str(icarus.TB / "reset_test.py")],
                         capture_output=True, text=True, check=True).stdout
    assert out.strip() == "reset_unknown_outputs = 0"


def test_reset_catches_missing_reset_in_whole_controller(tmp_path):
    folder = patched_rtl(tmp_path, "recentring.sv", "      band_t <= thermometer(START_BAND);\n", "")
    assert reset_test.unknown_outputs(folder) > 0


def test_register_case_passes():
    results = logic_bench.run_cases(names=["register_block"])
    assert [entry["passed"] for entry in results] == [True]


def test_register_case_catches_accepted_ratio(tmp_path):
    folder = patched_rtl(tmp_path, "apb_regs.sv", "pwdata[3:0] > 4'd12", "pwdata[3:0] > 4'd13")
    results = logic_bench.run_cases(folder, names=["register_block"])
    assert [entry["passed"] for entry in results] == [False]
    assert "N = 13" in results[0]["note"]


def test_register_case_catches_accepted_setting(tmp_path):
    folder = patched_rtl(tmp_path, "apb_regs.sv", "pwdata[6:4] < PROP_SEL_MIN", "pwdata[6:4] < 3'd1")
    results = logic_bench.run_cases(folder, names=["register_block"])
    assert [entry["passed"] for entry in results] == [False]
    assert "prop_sel = 2" in results[0]["note"]


def test_bench_without_logic_top_fails(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(icarus.RTL, folder)
    (folder / "fostile_logic.sv").unlink()
    with pytest.raises(icarus.TestbenchError):
        logic_bench.run_cases(folder, names=["register_block"])


def test_bench_without_simulator_fails(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    monkeypatch.setattr(sys, "argv", ["logic_bench.py", "--case", "register_block"])
    assert logic_bench.main() == 1
    assert "failures" not in capsys.readouterr().out


@pytest.mark.parametrize("workers", ["0", "three", "-2"])
def test_bench_with_bad_workers_fails(monkeypatch, capsys, workers):
    monkeypatch.setattr(sys, "argv", ["logic_bench.py", "--case", "register_block",
                                      "--workers", workers])
    assert logic_bench.main() == 1
    assert "failures" not in capsys.readouterr().out


@pytest.mark.parametrize("parsed", [
    {},
    [],
    [{"case": "register_block"}],
    [{"case": "cold_start", "passed": True, "note": ""}],
    [{"case": "register_block", "passed": "yes", "note": ""}],
])
def test_garbled_case_results_fail(parsed):
    with pytest.raises(icarus.TestbenchError):
        logic_bench.check_results(parsed, ["register_block"])


def test_case_results_in_order():
    parsed = [{"case": "register_block", "passed": False, "note": "x"},
              {"case": "cold_start", "passed": True, "note": ""}]
    assert logic_bench.check_results(parsed, ["register_block", "cold_start"]) == parsed
    with pytest.raises(icarus.TestbenchError):
        logic_bench.check_results(parsed[::-1], ["register_block", "cold_start"])


def test_case_list_matches_case_module():
    import ast
    tree = ast.parse((icarus.TB / "logic_cases.py").read_text())
    names = [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
             and any(getattr(d, "id", None) == "bench_case" for d in node.decorator_list)]
    assert names == logic_bench.CASES


def test_monitor_clean():
    checks, failures = monitor_test.monitor_results()
    assert failures == 0 and checks >= 10


@pytest.mark.parametrize("file_name, old, new", [
    ("div_counter.sv", "assign delta = decoded - seen;", "assign delta = seen - decoded;"),
    ("div_counter.sv", "count     <= count + WIDTH'(delta);",
     "count     <= count + WIDTH'(delta) + WIDTH'(delta);"),
    ("ref_monitor.sv", "parameter int CLEAR_TICKS = 8", "parameter int CLEAR_TICKS = 2"),
    ("ref_monitor.sv", "parameter int LOST_EDGES  = 32", "parameter int LOST_EDGES  = 8"),
    ("ref_monitor.sv", "      lost      <= 1'b1;\n    end else begin",
     "      lost      <= 1'b0;\n    end else begin"),
])
def test_monitor_catches(tmp_path, file_name, old, new):
    folder = patched_rtl(tmp_path, file_name, old, new)
    assert monitor_test.monitor_results(folder)[1] > 0


def test_unknown_case_name_fails():
    with pytest.raises(icarus.TestbenchError):
        logic_bench.check_results([], ["no_such_case"])


def test_ramp_case_catches_unscaled_word(tmp_path):
    folder = patched_rtl(tmp_path, "word_table.sv",
                         "assign product   = {dividend[24:0], 1'b0} +",
                         "assign product   = '0; // ")
    results = logic_bench.run_cases(folder, names=["temperature_ramp"])
    assert [entry["passed"] for entry in results] == [False]
    assert "98 K from band search" in results[0]["note"]


def test_step_case_catches_swapped_weights(tmp_path):
    folder = patched_rtl(tmp_path, "word_table.sv",
                         "weight_from = drift_total(n_applied, sum_from);\n"
                         "  assign weight_to   = drift_total(scale_to, sum_to);",
                         "weight_from = drift_total(scale_to, sum_to);\n"
                         "  assign weight_to   = drift_total(n_applied, sum_from);")
    results = logic_bench.run_cases(folder, names=["steps_after_warming"])
    assert [entry["passed"] for entry in results] == [False]
    assert "off at the step to 6" in results[0]["note"]


def test_rerun_case_catches_full_bisection(tmp_path):
    folder = patched_rtl(tmp_path, "band_search.sv",
                         "if (all_run) phase <= FIND_BAND;",
                         "if (1'b1) phase <= FIND_BAND;")
    results = logic_bench.run_cases(folder, names=["rerun_walk"])
    assert [entry["passed"] for entry in results] == [False]
    assert "above the target in the rerun" in results[0]["note"]


def test_drift_weights_read_from_the_rtl(tmp_path):
    import logic_cases
    weights = logic_cases.drift_weights(7500)
    assert weights == {6: 771, 7: 844, 8: 908, 9: 960, 10: 996, 11: 1014, 12: 1024}
    slow = logic_cases.drift_weights(7500 + 65536 // 64)
    assert slow[6] == 771 - 32 and slow[11] == 1014 - 8 and slow[12] == 1024
    text = (icarus.RTL / "drift_pkg.sv").read_text()
    garbled = tmp_path / "drift_pkg.sv"
    garbled.write_text(text.replace("4'd9:    weight", "4'd9:    wait"))
    with pytest.raises(ValueError):
        logic_cases.drift_weights(7500, garbled)
    with pytest.raises(OSError):
        logic_cases.drift_weights(7500, tmp_path / "missing.sv")


def test_merged_results_in_case_order():
    first = [{"case": "register_block", "passed": True, "note": ""}]
    second = [{"case": "cold_start", "passed": False, "note": "x"}]
    names = ["register_block", "cold_start"]
    assert logic_bench.merge_results([first, second], names) == first + second
    with pytest.raises(icarus.TestbenchError):
        logic_bench.merge_results([second, first], names)


@pytest.mark.parametrize("parts", [
    [[{"case": "register_block", "passed": True, "note": ""}]],
    [[{"case": "register_block", "passed": True, "note": ""}], None],
    [[{"case": "register_block", "passed": True, "note": ""}], []],
    [[{"case": "register_block", "passed": True, "note": ""}],
     [{"case": "register_block", "passed": True, "note": ""}]],
])
def test_missing_or_garbled_part_fails(parts):
    with pytest.raises(icarus.TestbenchError):
        logic_bench.merge_results(parts, ["register_block", "cold_start"])


def test_cases_apart_keep_a_failure(tmp_path):
    folder = patched_rtl(tmp_path, "apb_regs.sv", "pwdata[3:0] > 4'd12", "pwdata[3:0] > 4'd13")
    results = logic_bench.run_apart(folder, ["lost_reference", "register_block"], tmp_path / "work", 2)
    assert [entry["case"] for entry in results] == ["register_block", "lost_reference"]
    assert [entry["passed"] for entry in results][0] is False


def test_no_workers_fails():
    with pytest.raises(icarus.TestbenchError):
        logic_bench.run_apart(names=["register_block"], workers=0)
