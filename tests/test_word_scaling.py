import pathlib
import random
import shutil
import subprocess

import pytest

from model import drift_weights as drift

ROOT = pathlib.Path(__file__).resolve().parent.parent
TRIALS = 120
SEED = 7
MIDDLE = 512
MARGIN = 32
CYCLE_LIMIT = 60

PROBE_HEAD = """module word_scaling_probe;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       clear = 1'b0;
  logic       word_store = 1'b0;
  logic [3:0] word_ratio = 4'd6;
  logic [3:0] word_band_new = '0;
  logic [9:0] word_fine_new = '0;
  logic       step_store = 1'b0;
  logic [3:0] step_index = '0;
  logic [9:0] step_value = '0;
  logic       scale_begin = 1'b0;
  logic       scale_run = 1'b0;
  logic [3:0] n_applied = 4'd12;
  logic [3:0] n_request = 4'd12;
  logic [3:0] live_band = '0;
  logic [9:0] live_word = '0;
  logic       search_run = 1'b0;
  logic [3:0] probe_band = '0;
  logic       scale_done;
  logic [3:0] scale_to;
  logic [3:0] scaled_band;
  logic [9:0] scaled_fine;
  logic [6:0][3:0] word_band;
  logic [6:0][9:0] word_fine;
  logic [6:0]      word_valid;
  logic [14:0][9:0] step;
  logic [14:0]      step_valid;
  logic [9:0] band_step_up;
  logic       band_step_up_valid;
  logic [9:0] band_step_down;
  logic       band_step_down_valid;
  integer     cycles;

  word_table dut (.*);

  always #5 clk = !clk;

  task automatic store_word(input [3:0] ratio, input [3:0] band, input [9:0] fine);
    @(negedge clk) {word_store, word_ratio, word_band_new, word_fine_new} = {1'b1, ratio, band, fine};
    @(negedge clk) word_store = 1'b0;
  endtask

  task automatic store_step(input [3:0] index, input [9:0] value);
    @(negedge clk) {step_store, step_index, step_value} = {1'b1, index, value};
    @(negedge clk) step_store = 1'b0;
  endtask

  task automatic wipe();
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
  endtask

  task automatic scale(input [3:0] from, input [3:0] to, input [3:0] band, input [9:0] word);
    @(negedge clk) {n_applied, n_request, live_band, live_word, scale_begin} = {from, to, band, word, 1'b1};
    @(negedge clk) {scale_begin, scale_run} = 2'b01;
    cycles = 0;
    while (!scale_done && cycles < 200) begin
      @(negedge clk);
      cycles++;
    end
    scale_run = 1'b0;
    $display("SCALE %0d %0d %0d", scaled_band, scaled_fine, cycles);
  endtask

  task automatic look(input searching, input [3:0] band);
    @(negedge clk) {search_run, probe_band, live_band} = {searching, searching ? band : 4'd0,
                                                          searching ? 4'd0 : band};
    #1 $display("LOOK %0d %0d %0d %0d", band_step_up, band_step_up_valid, band_step_down,
                band_step_down_valid);
    search_run = 1'b0;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #11 rst_n = 1'b1;
"""

PROBE_TAIL = """    $finish;
  end
endmodule
"""


def trials(seed=SEED, count=TRIALS):
    """Random tables, each with one N step from a live word near the present N's word."""
    pick = random.Random(seed)
    for _ in range(count):
        words = {ratio: (pick.randrange(16), pick.randrange(1024)) for ratio in drift.RATIOS}
        steps = {index: pick.randrange(600, 1000) for index in range(15) if pick.random() < 0.7}
        ratio_from, ratio_to = pick.sample(drift.RATIOS, 2)
        band = min(max(words[ratio_from][0] + pick.randrange(-2, 3), 0), 15)
        yield words, steps, ratio_from, ratio_to, band, pick.randrange(1024)


def expected(words, steps, ratio_from, ratio_to, band, word, package):
    """The scaled word from the whole products, as the scaling computed it in one cycle."""
    centre, table = package
    base, unit = drift.dac_law()
    slow = base + unit * words[12][0] + words[12][1] - centre
    weight_from = drift.rtl_weight(*table[ratio_from], slow)
    weight_to = drift.rtl_weight(*table[ratio_to], slow)

    def up(index):
        return steps.get(index, unit)

    def down(index):
        return steps.get(index - 1, unit)

    band_from, fine_from = words[ratio_from]
    value = word
    while band != band_from:
        if band > band_from:
            value += down(band)
            band -= 1
        else:
            value -= up(band)
            band += 1
    delta = value - fine_from
    quotient = min(abs(delta) * weight_to // weight_from, 4095)
    band, value = words[ratio_to]
    value = value - quotient if delta < 0 else value + quotient
    while True:
        if band != 15 and band in steps and value > MIDDLE + (steps[band] >> 1) + MARGIN:
            value -= steps[band]
            band += 1
        elif band != 0 and band - 1 in steps and value < MIDDLE - (steps[band - 1] >> 1) - MARGIN:
            value += steps[band - 1]
            band -= 1
        else:
            return band, min(max(value, 0), 1023)


def probe_text(cases, looks):
    lines = []
    for words, steps, ratio_from, ratio_to, band, word in cases:
        lines.append("    wipe();")
        for ratio, (stored_band, fine) in words.items():
            lines.append("    store_word(%d, %d, %d);" % (ratio, stored_band, fine))
        for index, value in steps.items():
            lines.append("    store_step(%d, %d);" % (index, value))
        lines.append("    scale(%d, %d, %d, %d);" % (ratio_from, ratio_to, band, word))
    for searching, band in looks:
        lines.append("    look(%d, %d);" % (searching, band))
    return PROBE_HEAD + "\n".join(lines) + "\n" + PROBE_TAIL


def run_probe(tmp_path, rtl, cases, looks=()):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), "%s is not installed" % tool
    probe = tmp_path / "probe.sv"
    probe.write_text(probe_text(cases, looks))
    sources = sorted(rtl.glob("*_pkg.sv")) + sorted(
        p for p in rtl.glob("*.sv") if not p.name.endswith("_pkg.sv"))
    image = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "word_scaling_probe"]
                   + [str(p) for p in sources] + [str(probe)], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                            text=True).stdout
    scaled = [tuple(int(v) for v in line.split()[1:]) for line in output.splitlines()
              if line.startswith("SCALE ")]
    seen = [tuple(int(v) for v in line.split()[1:]) for line in output.splitlines()
            if line.startswith("LOOK ")]
    assert len(scaled) == len(cases) and len(seen) == len(looks)
    return scaled, seen


def mismatches(tmp_path, rtl):
    cases = list(trials())
    package = drift.read_package(rtl / "drift_pkg.sv")
    scaled, _ = run_probe(tmp_path, rtl, cases)
    wrong = []
    for case, (band, fine, cycles) in zip(cases, scaled):
        assert cycles <= CYCLE_LIMIT, "scaling took %d cycles" % cycles
        if (band, fine) != expected(*case, package):
            wrong.append(case)
    return wrong


def test_serial_weights_scale_as_whole_products(tmp_path):
    assert mismatches(tmp_path, ROOT / "rtl") == []


def test_trials_reach_both_saturations_and_every_pair():
    package = drift.read_package()
    results = [expected(*case, package) for case in trials()]
    assert any(fine == 0 for _, fine in results) and any(fine == 1023 for _, fine in results)
    pairs = {(case[2], case[3]) for case in trials()}
    assert len(pairs) >= 30


@pytest.mark.parametrize("old, new", [
    ("3'b011:         term = $signed({slope, 1'b0});",
     "3'b011:         term = $signed({slope[12], slope});"),
    ("3'b101, 3'b110: term = -$signed({slope[12], slope});",
     "3'b101, 3'b110: term = $signed({slope[12], slope});"),
    ("return 12'(total >>> 2);", "return 12'(total >>> 1);"),
])
def test_garbled_weights_are_caught(tmp_path, old, new):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / "word_table.sv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    work = tmp_path / "work"
    work.mkdir()
    assert len(mismatches(work, rtl)) >= TRIALS // 12


def test_one_read_serves_probe_and_live_band(tmp_path):
    steps = {index: 700 + 7 * index for index in range(15) if index != 4}
    words = {ratio: (8, 512) for ratio in drift.RATIOS}
    looks = [(searching, band) for searching in (1, 0) for band in (0, 4, 5, 9, 15)]
    _, seen = run_probe(tmp_path, ROOT / "rtl", [(words, steps, 6, 12, 8, 512)], looks)
    for (searching, band), (up, up_valid, down, down_valid) in zip(looks, seen):
        above = min(band, 14)
        below = max(band - 1, 0)
        assert (up_valid, down_valid) == (int(above in steps), int(below in steps)), (searching, band)
        if above in steps:
            assert up == steps[above]
        if below in steps:
            assert down == steps[below]
