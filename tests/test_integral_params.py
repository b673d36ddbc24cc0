import shutil

import pytest

from model import integral
from tb import icarus

TOPS = ("ctrl", "logic")
SCALARS = ("FRACTION", "GEAR_SHIFT", "REVERSALS", "RUN_LIMIT")
WIDTHS = ("INTEGER", "DITHER_INTEGER", "DITHER_FRACTION")
NAMES = SCALARS + WIDTHS + ("K_TRACK",)

PACKAGE = """package integral_pkg;
  localparam int FRACTION = 11;
  // a comment with localparam int GEAR_SHIFT = 3;
  localparam int GEAR_SHIFT = 7;
  localparam int REVERSALS  = 5;
  localparam int RUN_LIMIT  = 24;
  function automatic logic [6:0] k_track(logic [3:0] ratio);
    case (ratio)
      4'd6:    return 7'd30;
      4'd9:    return 7'd45;
      default: return 7'd61;
    endcase
  endfunction
endpackage
"""


def elaborated(rtl_folder=icarus.RTL):
    """Integral parameters of each top as Icarus elaborates it, keyed like the package."""
    fields = icarus.run_testbench("integral_params_test", rtl_folder)
    tops = {}
    for top in TOPS:
        values = {name: fields["%s_%s" % (top, name.lower())] for name in SCALARS + WIDTHS}
        values["K_TRACK"] = {ratio: fields["%s_k%d" % (top, ratio)] for ratio in integral.RATIOS}
        tops[top] = values
    return tops


def python_copy(**changes):
    """The Python copy's parameters keyed like elaborated(), with the dither on the path's word."""
    values = {name: getattr(integral, name) for name in SCALARS + ("INTEGER", "K_TRACK")}
    values.update(DITHER_INTEGER=integral.INTEGER, DITHER_FRACTION=integral.FRACTION)
    values.update(changes)
    return values


def differences(tops, python):
    """Names whose value differs between the two tops or between a top and the Python copy."""
    found = [name for name in NAMES if tops["ctrl"][name] != tops["logic"][name]]
    found += ["python " + name for name in NAMES
              if name not in found and tops["ctrl"][name] != python[name]]
    return found


def test_both_tops_and_the_python_copy_agree():
    assert differences(elaborated(), python_copy()) == []
    assert integral.GEAR_SHIFT == 9
    assert integral.K_TRACK[12] << integral.GEAR_SHIFT == 6 << integral.FRACTION
    assert all(integral.K_TRACK[n] == 4 * n for n in range(6, 13))


def patched_rtl(tmp_path, name, old, new):
    folder = tmp_path / "rtl"
    shutil.copytree(icarus.RTL, folder)
    path = folder / name
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return folder


def test_a_top_that_overrides_the_gear_is_caught(tmp_path):
    instance = "      .START_TRACKING(START_TRACKING)\n  ) integral_path"
    folder = patched_rtl(tmp_path, "fostile_ctrl.sv", instance,
                         "      .GEAR_SHIFT(6),\n" + instance)
    tops = elaborated(folder)
    assert tops["ctrl"]["GEAR_SHIFT"] == 6 and tops["logic"]["GEAR_SHIFT"] == 9
    assert differences(tops, python_copy()) == ["GEAR_SHIFT"]


def test_a_top_with_its_own_table_is_caught(tmp_path):
    folder = patched_rtl(tmp_path, "fostile_logic.sv",
                         "assign k_track = integral_pkg::k_track(n_applied);",
                         "assign k_track = (n_applied == 4'd9) ? 7'd35 "
                         ": integral_pkg::k_track(n_applied);")
    tops = elaborated(folder)
    assert tops["logic"]["K_TRACK"][9] == 35 and tops["ctrl"]["K_TRACK"][9] == 36
    assert differences(tops, python_copy()) == ["K_TRACK"]


def test_a_top_whose_dither_takes_another_fraction_is_caught(tmp_path):
    folder = patched_rtl(tmp_path, "fostile_ctrl.sv", "      .FRACTION  (FRACTION),\n",
                         "      .FRACTION  (FRACTION - 1),\n")
    assert differences(elaborated(folder), python_copy()) == ["DITHER_FRACTION"]


def test_a_changed_package_is_caught_against_the_python_copy(tmp_path):
    folder = patched_rtl(tmp_path, "integral_pkg.sv", "GEAR_SHIFT = 9;", "GEAR_SHIFT = 8;")
    assert integral.read_package(folder / "integral_pkg.sv")["GEAR_SHIFT"] == 8
    assert differences(elaborated(folder), python_copy()) == ["python GEAR_SHIFT"]


def test_a_python_copy_that_differs_is_caught():
    tops = {top: python_copy() for top in TOPS}
    python = python_copy(REVERSALS=integral.REVERSALS + 1)
    assert differences(tops, python) == ["python REVERSALS"]


def test_package_reads_known_values(tmp_path):
    path = tmp_path / "integral_pkg.sv"
    path.write_text(PACKAGE)
    values = integral.read_package(path)
    assert [values[name] for name in SCALARS] == [11, 7, 5, 24]
    assert values["K_TRACK"] == {6: 30, 7: 61, 8: 61, 9: 45, 10: 61, 11: 61, 12: 61}


@pytest.mark.parametrize("old, new", [
    ("  localparam int REVERSALS  = 5;\n", ""),
    ("RUN_LIMIT  = 24", "RUN_LIMIT  = 2x4"),
    ("RUN_LIMIT  = 24", "RUN_LIMIT  = 'h18"),
    ("  localparam int REVERSALS  = 5;\n",
     "  localparam int REVERSALS = 5;\n  localparam int REVERSALS = 6;\n"),
    ("      default: return 7'd61;\n", ""),
    ("4'd9:    return 7'd45;", "4'd9:    return 45;"),
    ("4'd9:    return 7'd45;", "4'd6:    return 7'd45;"),
    ("k_track(", "gain("),
])
def test_package_refuses_a_garbled_file(tmp_path, old, new):
    path = tmp_path / "integral_pkg.sv"
    assert PACKAGE.count(old) == 1
    path.write_text(PACKAGE.replace(old, new))
    with pytest.raises(ValueError):
        integral.read_package(path)


def test_package_refuses_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        integral.read_package(tmp_path / "integral_pkg.sv")
