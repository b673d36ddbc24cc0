import pathlib
import re

import pytest

from tests.cases import logic_params

ROOT = pathlib.Path(__file__).resolve().parent.parent

DAC = ROOT / "spice" / "dac.sp"
PACKAGE = ROOT / "rtl" / "dac_pkg.sv"
FINE_BITS = 10
BANDS = 15

SOURCE_NAME = re.compile(r"^x(base|bu\d+|fu\d+)(?:_(\d+))?$")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3}

def devices(text):
    """Transistors of the dac subcircuit as (name, drain, gate, source, w, l, ng)."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue: %r" % raw)
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "dac"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x") or len(words) < 6:
            continue
        if not words[5].startswith("sg13_lv_"):
            continue
        values = {}
        for word in words[6:]:
            match = re.fullmatch(r"(\w+)=([0-9.]+)([unp]?)", word)
            if not match:
                raise ValueError("unreadable parameter %r of %s" % (word, words[0]))
            if match.group(3) == "p":
                continue
            values[match.group(1)] = float(match.group(2)) * SCALE[match.group(3)]
        if "w" not in values or "l" not in values:
            raise ValueError("%s has no w or l" % words[0])
        found.append((words[0].lower(), words[1], words[2], words[3], values["w"], values["l"],
                      int(values.get("ng", 1))))
    return found


def drawn_law(text):
    """Base and band unit in fine LSB from the drawn current cells; their cells must all match."""
    groups = {}
    for name, drain, gate, source, w, l, ng in devices(text):
        match = SOURCE_NAME.match(name)
        if match and gate == "vbpf":
            groups.setdefault(match.group(1), []).append((int(match.group(2) or 0), drain, source, w, l, ng))
    shapes = {(round(w / ng, 4), l) for group in groups.values() for _, _, _, w, l, ng in group}
    if len(shapes) != 1:
        raise ValueError("current cells differ in finger width or length: %s" % sorted(shapes))

    def cells(key):
        if key not in groups:
            raise ValueError("no current source %s in the netlist" % key)
        chain = sorted(groups[key])
        if len(chain) == 1:
            return float(chain[0][5])
        if any(ng != 1 for *_, ng in chain) or chain[0][2] != "vdd":
            raise ValueError("the stack of %s is not single cells from vdd" % key)
        if any(upper[1] != lower[2] for upper, lower in zip(chain, chain[1:])):
            raise ValueError("the stack of %s is broken" % key)
        return 1.0 / len(chain)

    lsb = cells("fu%d" % (FINE_BITS - 1)) / 2 ** (FINE_BITS - 1)
    weights = [cells("fu%d" % k) / lsb for k in range(FINE_BITS) if "fu%d" % k in groups]
    if len(weights) != FINE_BITS or any(abs(w - 2 ** k) > 1e-9 for k, w in enumerate(weights)):
        raise ValueError("fine bits are not binary: %s" % weights)
    bands = {cells("bu%d" % k) for k in range(BANDS)}
    if len(bands) != 1:
        raise ValueError("band units differ: %s" % sorted(bands))
    law = {"BASE": cells("base") / lsb, "BAND_UNIT": bands.pop() / lsb}
    for key, value in law.items():
        if abs(value - round(value)) > 1e-9:
            raise ValueError("%s is %.4f LSB, not a whole number" % (key, value))
    return {key: int(round(value)) for key, value in law.items()}


def package_law(text):
    found = {}
    for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*([^;]*);", text):
        if name in found:
            raise ValueError("%s given twice" % name)
        if not re.fullmatch(r"\s*\d+\s*", value):
            raise ValueError("%s = %r is not a decimal number" % (name, value))
        found[name] = int(value)
    missing = [name for name in ("BASE", "BAND_UNIT") if name not in found]
    if missing:
        raise ValueError("package lacks %s" % ", ".join(missing))
    return {name: found[name] for name in ("BASE", "BAND_UNIT")}


def differences(law, package, bench):
    return (["dac_pkg %s" % k for k in law if package[k] != law[k]]
            + ["logic_params %s" % k for k in law if bench[k] != law[k]])


def bench_law():
    return {"BASE": logic_params.BASE, "BAND_UNIT": logic_params.BAND}


def known_netlist(base=12, band=6, finger=2.0):
    """A dac subcircuit of whole and stacked cells: a cell is 8 LSB, bits 2 to 0 are stacks."""
    def cell(name, drain, source, count=1):
        return "%s %s vbpf %s vdd sg13_lv_pmos w=%gu l=1u ng=%d" % (name, drain, source, finger * count, count)

    lines = ["* dac", ".subckt dac vdd vss vbp vring iprop_ref",
             cell("xbase", "vring", "vdd", base) + " ; base",
             "xbaser iprop_ref vbpf vdd vdd sg13_lv_pmos w=0.5u l=1u"]
    for k in range(BANDS):
        name, rest = cell("xbu%d" % k, "bu%d" % k, "vdd", band).split(" sg13_lv_pmos ")
        lines += [name, "+ sg13_lv_pmos " + rest,
                  "xsb%d vring b%d_n bu%d vdd sg13_lv_pmos w=5u l=0.13u" % (k, k, k)]
    for bit in range(FINE_BITS - 1, 2, -1):
        lines.append(cell("xfu%d" % bit, "fu%d" % bit, "vdd", 2 ** (bit - 3)))
    for bit in range(2, -1, -1):
        count = 2 ** (3 - bit)
        for j in range(count):
            drain = "fu%d" % bit if j == count - 1 else "fu%d_s%d" % (bit, j + 1)
            source = "vdd" if j == 0 else "fu%d_s%d" % (bit, j)
            lines.append(cell("xfu%d_%d" % (bit, j), drain, source))
    lines += [".ends", ""]
    return "\n".join(lines)


def test_drawn_law_of_a_known_netlist():
    assert drawn_law(known_netlist()) == {"BASE": 96, "BAND_UNIT": 48}
    assert drawn_law(known_netlist(base=48, band=96)) == {"BASE": 384, "BAND_UNIT": 768}
    assert drawn_law(known_netlist(base=96, band=48)) == {"BASE": 768, "BAND_UNIT": 384}


def test_drawn_law_ignores_finger_width_when_all_cells_share_it():
    assert drawn_law(known_netlist(base=30, band=9, finger=1.8)) == {"BASE": 240, "BAND_UNIT": 72}


@pytest.mark.parametrize("old, new", [
    ("w=24u l=1u ng=12 ; base", "w=19.2u l=1u ng=12 ; base"),
    ("xfu9 fu9 vbpf vdd vdd sg13_lv_pmos w=128u l=1u ng=64", "xfu9 fu9 vbpf vdd vdd sg13_lv_pmos w=126u l=1u ng=63"),
    ("+ sg13_lv_pmos w=12u l=1u ng=6\nxsb3", "+ sg13_lv_pmos w=14u l=1u ng=7\nxsb3"),
    ("xfu1_3 fu1 vbpf fu1_s3", "xfu1_3 fu1 vbpf vdd"),
    ("xfu0_3 fu0_s4 vbpf fu0_s3 vdd sg13_lv_pmos w=2u l=1u ng=1\n", ""),
    ("xfu4 fu4 vbpf vdd vdd sg13_lv_pmos w=4u l=1u ng=2", "xfu4 fu4 vbpf vdd vdd sg13_lv_pmos w=4u l=2u ng=2"),
    ("xfu3 fu3 vbpf vdd vdd sg13_lv_pmos w=2u l=1u ng=1\n", ""),
    ("ng=12 ; base", "ng=x12 ; base"),
    ("xbase vring vbpf", "xbasis vring vbpf"),
    ("xbu0 bu0 vbpf vdd vdd\n", ""),
])
def test_drawn_law_refuses_cells_that_give_no_exact_law(old, new):
    text = known_netlist()
    assert text.count(old) == 1
    with pytest.raises(ValueError):
        drawn_law(text.replace(old, new))


def test_package_reads_known_values():
    text = "package dac_pkg;\n  // localparam int BASE = 7;\n  localparam int BASE      = 1536;\n" \
           "  localparam int BAND_UNIT = 768;\nendpackage\n"
    assert package_law(strip_comments(text)) == {"BASE": 1536, "BAND_UNIT": 768}


@pytest.mark.parametrize("text", [
    "localparam int BASE = 1536;",
    "localparam int BASE = 1536; localparam int BAND_UNIT = 'h300;",
    "localparam int BASE = 1536; localparam int BAND_UNIT = 768; localparam int BASE = 1537;",
    "",
])
def test_package_refuses_a_garbled_file(text):
    with pytest.raises(ValueError):
        package_law(text)


def strip_comments(text):
    return re.sub(r"//[^\n]*", "", text)


def test_differences_name_each_copy_that_parts():
    law = {"BASE": 1536, "BAND_UNIT": 768}
    assert differences(law, dict(law), dict(law)) == []
    assert differences(law, dict(law, BASE=2168), dict(law)) == ["dac_pkg BASE"]
    assert differences(law, dict(law), dict(law, BAND_UNIT=767)) == ["logic_params BAND_UNIT"]


def test_package_and_logic_bench_follow_the_netlist():
    law = drawn_law(DAC.read_text())
    package = package_law(strip_comments(PACKAGE.read_text()))
    assert differences(law, package, bench_law()) == []


def test_a_netlist_with_one_more_base_finger_parts_from_both(tmp_path):
    text = DAC.read_text()
    match = re.search(r"^xbase .* w=([0-9.]+)u l=1u ng=(\d+)", text, re.MULTILINE)
    assert match
    fingers = int(match.group(2))
    finger = float(match.group(1)) / fingers
    line = match.group(0)
    changed = line.replace("w=%su" % match.group(1), "w=%gu" % (finger * (fingers + 1))).replace(
        "ng=%d" % fingers, "ng=%d" % (fingers + 1))
    copy = tmp_path / "dac.sp"
    copy.write_text(text.replace(line, changed))
    law = drawn_law(copy.read_text())
    package = package_law(strip_comments(PACKAGE.read_text()))
    assert law["BASE"] == package["BASE"] + 8
    assert differences(law, package, bench_law()) == ["dac_pkg BASE", "logic_params BASE"]


def test_a_netlist_with_the_old_narrow_base_fingers_gives_no_law():
    text = DAC.read_text()
    match = re.search(r"^xbase .* w=([0-9.]+)u l=1u ng=(\d+)", text, re.MULTILINE)
    narrow = match.group(0).replace("w=%su" % match.group(1), "w=%gu" % (1.22 * int(match.group(2))))
    with pytest.raises(ValueError):
        drawn_law(text.replace(match.group(0), narrow))


def test_a_missing_netlist_or_package_fails(tmp_path):
    with pytest.raises(OSError):
        drawn_law((tmp_path / "dac.sp").read_text())
    with pytest.raises(ValueError):
        drawn_law("* dac\n.subckt dac vdd vss\n.ends\n")
