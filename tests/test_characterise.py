import pathlib

import numpy as np
import pytest

from benches import sim
from model import characterise

PS = 1e-12
NS = 1e-9
VDD = 1.2

HEADER = """* tt_1v20_27c
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.include /kit/sg13g2_bondpad.lib
.option seed=1
.temp 27
.param vdd=1.2
"""


# codes

def test_codes_span_band_0_to_the_top():
    assert characterise.code_of(0) == (0, 0)
    assert characterise.code_of(767) == (0, 767)
    assert characterise.code_of(768) == (1, 0)
    assert characterise.code_of(characterise.TOP_UNITS) == (15, 1023)
    codes = characterise.curve_codes()
    assert codes[0] == (15, 1023) and codes[-1] == (0, 0)
    units = [768 * b + f for b, f in codes]
    assert np.all(np.diff(units) < 0)


def test_code_outside_range_fails():
    with pytest.raises(ValueError):
        characterise.code_of(-1)
    with pytest.raises(ValueError):
        characterise.code_of(characterise.TOP_UNITS + 1)
    with pytest.raises(ValueError):
        characterise.code_levels(16, 0)


def test_code_levels_thermometer_and_binary():
    levels = dict(characterise.code_levels(3, 5))
    assert [levels["band_t%d" % k] for k in range(5)] == [True, True, True, False, False]
    assert [levels["fine%d" % k] for k in range(4)] == [True, False, True, False]


def test_staircase_steps_only_where_a_bit_changes():
    lines = characterise.staircase_sources([(1, 1), (0, 1)], [0.0, 40 * NS], VDD)
    band = [line for line in lines if line.startswith("vband_t0 ")][0]
    fine = [line for line in lines if line.startswith("vfine0 ")][0]
    assert band == "vband_t0 band_t0_drive 0 pwl(0 1.2 4e-08 1.2 4.005e-08 0)"
    assert fine == "vfine0 fine0_drive 0 pwl(0 1.2)"
    assert "rband_t0 band_t0_drive band_t0 100" in lines


def test_staircase_garbled_times_fail():
    with pytest.raises(ValueError):
        characterise.staircase_sources([(1, 1), (0, 1)], [0.0], VDD)
    with pytest.raises(ValueError):
        characterise.staircase_sources([(1, 1), (0, 1)], [0.0, 0.0], VDD)
    with pytest.raises(ValueError):
        characterise.staircase_sources([(1, 1), (0, 1)], [5 * NS, 40 * NS], VDD)


def test_prop_levels_select_bits_and_complements():
    levels = dict(characterise.prop_levels(6, up=True))
    assert [levels["prop_sel%d" % k] for k in range(3)] == [False, True, True]
    assert levels["up"] and not levels["upb"] and not levels["dn"] and levels["dnb"]
    with pytest.raises(ValueError):
        characterise.prop_levels(8)


# temperature and mismatch

def test_temperatures_include_the_corner_once():
    assert characterise.temperatures(27) == [-40.0, 27.0, 125.0]
    assert characterise.temperatures(85) == [-40.0, 27.0, 85.0, 125.0]


def test_temperature_of_every_analysis_is_checked():
    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    characterise.checked_temperature(log, -40)
    with pytest.raises(sim.SimError):
        characterise.checked_temperature(log, 40)
    with pytest.raises(sim.SimError):
        characterise.checked_temperature(log + log.replace("-40", "27"), -40)
    with pytest.raises(sim.SimError):
        characterise.checked_temperature("no analysis\n", -40)


def test_mismatch_header_swaps_sections_and_seed():
    text = characterise.mismatch_header(HEADER, 7)
    lines = text.splitlines()
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in lines
    assert ".lib /kit/cornerMOShv.lib mos_tt_mismatch" in lines
    assert ".lib /kit/cornerRES.lib res_typ_mismatch" in lines
    assert ".lib /kit/cornerCAP.lib cap_typ_mismatch" in lines
    assert ".lib /kit/cornerHBT.lib hbt_typ_mismatch" in lines
    assert ".lib /kit/cornerDIO.lib dio_tt" in lines
    assert [line for line in lines if "seed" in line] == [".option seed=7"]
    assert ".temp 27" in lines and ".param vdd=1.2" in lines
    slow = characterise.mismatch_header(HEADER.replace("mos_tt", "mos_ss")
                                        .replace("res_typ", "res_wcs"), 3)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in slow.splitlines()
    assert ".lib /kit/cornerRES.lib res_wcs_mismatch" in slow.splitlines()


def test_mismatch_header_garbled_fails():
    with pytest.raises(ValueError):
        characterise.mismatch_header("* empty\n.temp 27\n", 1)
    with pytest.raises(ValueError):
        characterise.mismatch_header(characterise.mismatch_header(HEADER, 1), 2)
    with pytest.raises(ValueError):
        characterise.mismatch_header(HEADER, 0)


# ring

def ring_wave(segments, vdd=VDD, step=10 * PS):
    """clk_vco, vring and current for consecutive segments of (length, frequency, vring, current)."""
    t = np.arange(0, sum(s[0] for s in segments), step)
    clock, vring, current = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    start, phase = 0.0, 0.0
    for length, f, v, i in segments:
        inside = (t >= start) & (t < start + length)
        local = phase + f * (t[inside] - start)
        clock[inside] = np.where(local % 1 < 0.5, vdd, 0.0) if f else 0.0
        vring[inside] = v
        current[inside] = i
        phase += f * length
        start += length
    return {"time": t, "v(clk_vco)": clock, "v(vring)": vring, "i(vsense)": current}


def test_curve_points_known_frequency_current_and_voltage():
    data = ring_wave([(60 * NS, 600e6, 0.9, 2.4e-3), (60 * NS, 300e6, 0.6, 0.8e-3)])
    points = characterise.curve_points(data, VDD, [(10 * NS, 58 * NS), (70 * NS, 118 * NS)])
    assert points[0]["f"] == pytest.approx(600e6, rel=1e-3)
    assert points[1]["f"] == pytest.approx(300e6, rel=1e-3)
    assert points[0]["i"] == pytest.approx(2.4e-3) and points[1]["vring"] == pytest.approx(0.6)


def test_curve_points_dead_window_is_none():
    data = ring_wave([(60 * NS, 600e6, 0.9, 2.4e-3), (60 * NS, 0.0, 0.5, 0.2e-3)])
    points = characterise.curve_points(data, VDD, [(10 * NS, 58 * NS), (70 * NS, 118 * NS)])
    assert points[1] is None


def point(f, v, i, cycles=20, steps=60):
    return {"f": f, "vring": v, "i": i, "cycles": cycles, "steps": steps}


def test_curve_is_ascending_and_drops_dead_codes_at_the_bottom():
    points = [point(600e6 - 50e6 * k, 0.9 - 0.03 * k, 2.5e-3 - 0.2e-3 * k) for k in range(7)]
    curve = characterise.curve_from_points(27, points + [None, None])
    assert curve["temp"] == 27.0
    assert curve["f"][0] == pytest.approx(300e6) and curve["f"][-1] == pytest.approx(600e6)
    assert curve["i"][0] == pytest.approx(1.3e-3) and curve["v"][-1] == pytest.approx(0.9)
    assert len(curve["i"]) == 7


def test_curve_with_a_gap_or_too_few_codes_fails():
    points = [point(600e6 - 50e6 * k, 0.9 - 0.03 * k, 2.5e-3 - 0.2e-3 * k) for k in range(7)]
    with pytest.raises(sim.SimError):
        characterise.curve_from_points(27, points[:3] + [None] + points[3:])
    with pytest.raises(sim.SimError):
        characterise.curve_from_points(27, points[:4] + [None])
    with pytest.raises(sim.SimError):
        characterise.curve_from_points(27, [None, None])
    with pytest.raises(sim.SimError):
        characterise.curve_from_points(27, [])
    with pytest.raises(sim.SimError):
        characterise.curve_from_points(27, points, short=[2])
    points[3] = point(600e6, 0.8, 1.9e-3)
    with pytest.raises(sim.SimError):
        characterise.curve_from_points(27, points)
    with pytest.raises(sim.SimError):
        characterise.curve_from_points(27, [point(600e6 - 50e6 * k, 0.9, 2.5e-3 - 0.2e-3 * k,
                                                  steps=30) for k in range(7)])


def test_windows_leave_room_for_the_counted_cycles():
    starts, spans, stop = characterise.windows([500e6, 250e6])
    assert starts[0] == 0 and spans[0][0] > characterise.RELEASE
    assert spans[1][1] - spans[1][0] == pytest.approx(8.5 / 250e6)
    assert starts[1] > spans[0][1] and stop == pytest.approx(spans[1][1] + 50 * PS)


def test_kappa_of_known_curves():
    i = np.linspace(0.5e-3, 3e-3, 11)
    linear = {"i": list(i), "f": list(2e11 * i)}
    root = {"i": list(i), "f": list(1e10 * np.sqrt(i))}
    assert characterise.kappa(linear, 1.5e-3) == pytest.approx(1.0, rel=1e-6)
    assert characterise.kappa(root, 1.5e-3) == pytest.approx(0.5, rel=0.02)


# dac

def test_dac_fit_known_law():
    law = dict(i_base=400e-6, i_band=150e-6, i_lsb=0.2e-6, gout=20e-6)

    def current(band, fine, v):
        return (law["i_base"] + band * law["i_band"] + fine * law["i_lsb"]
                - law["gout"] * (v - 0.8))
    currents = {key: [current(*code, v) for v in (0.79, 0.8, 0.81)]
                for key, code in characterise.DAC_CODES.items()}
    fit = characterise.dac_fit(currents, 0.8)
    for key, value in law.items():
        assert fit[key] == pytest.approx(value, rel=1e-6)
    assert fit["v_at"] == 0.8


def test_dac_fit_garbled_or_backwards_fails():
    good = {key: [1e-3, 1e-3, 1e-3] for key in characterise.DAC_CODES}
    good["band"] = [3e-3] * 3
    good["fine"] = [1.2e-3] * 3
    characterise.dac_fit(good, 0.8)
    for key, value in (("base", [1e-3, float("nan"), 1e-3]), ("middle", [1e-3, 1e-3]),
                       ("band", [0.5e-3] * 3), ("middle", [0.9e-3, 1e-3, 1.1e-3])):
        bad = dict(good)
        bad[key] = value
        with pytest.raises(ValueError):
            characterise.dac_fit(bad, 0.8)


# prop

def test_alphas_from_up_and_dn_steps():
    dac = [2e-3] * 8
    ip = [(0.15 + 0.05 * k) * 2e-3 for k in range(8)]
    prop = {"idle": [1e-6] * 8,
            "up": [1e-6 + 1.1 * x for x in ip],
            "dn": [1e-6 - 0.9 * x for x in ip]}
    alpha, mismatch = characterise.alphas(prop, dac)
    assert alpha == pytest.approx([0.15 + 0.05 * k for k in range(8)], rel=1e-9)
    assert mismatch == pytest.approx([0.2] * 8, rel=1e-9)


def test_alphas_with_a_swapped_sign_fail():
    ip = [0.3e-3] * 8
    prop = {"idle": [0.0] * 8, "up": [-x for x in ip], "dn": list(ip)}
    with pytest.raises(ValueError):
        characterise.alphas(prop, [2e-3] * 8)
    with pytest.raises(ValueError):
        characterise.alphas({"idle": [0.0] * 8, "up": ip, "dn": [-x for x in ip]}, [0.0] * 8)
    with pytest.raises((ValueError, IndexError)):
        characterise.alphas({"idle": [0.0] * 7, "up": ip, "dn": ip}, [2e-3] * 8)


# detector

def test_slow_window_of_a_known_latch():
    tau = 20 * PS
    delay = 300 * PS

    def resolve(dt):
        return delay + tau * np.log(1 * NS / dt)
    window = characterise.slow_window(1 * PS, 16 * PS, resolve(1 * PS), resolve(16 * PS),
                                      resolve(0.01 * PS))
    assert window == pytest.approx(0.01 * PS, rel=1e-6)


def test_slow_window_garbled_fails():
    with pytest.raises(ValueError):
        characterise.slow_window(16 * PS, 1 * PS, 500 * PS, 400 * PS, 10 * NS)
    with pytest.raises(ValueError):
        characterise.slow_window(1 * PS, 16 * PS, 400 * PS, 500 * PS, 10 * NS)
    with pytest.raises(ValueError):
        characterise.slow_window(1 * PS, 16 * PS, float("nan"), 400 * PS, 10 * NS)


def test_undecided_window_takes_the_wider_in_both_orders():
    assert characterise.undecided_window(4 * PS, 1 * PS) == pytest.approx(2 * PS)
    assert characterise.undecided_window(1 * PS, 4 * PS) == pytest.approx(4 * PS)
    with pytest.raises(ValueError):
        characterise.undecided_window(-1 * PS, 0.0)


class FakeDetector:
    """PFD and BBPD with known zeros in net dt, the net dt lagging the source offset by delay."""

    def __init__(self, pfd_zero, bbpd_zero, hysteresis=4 * PS, delay=-120 * PS, wrong_sign=False):
        self.pfd_zero, self.bbpd_zero = pfd_zero, bbpd_zero
        self.hysteresis, self.delay = hysteresis, delay
        self.wrong_sign = wrong_sign
        self.runs = 0
        self.cycle_counts = {}
        self.falls = {}

    def run(self, name, offsets, period, falls=True):
        self.runs += 1
        self.cycle_counts[name] = len(offsets)
        self.falls[name] = falls
        return list(offsets), None

    def cycles(self, offsets, refs, period):
        rows, last = [], 1
        for offset in offsets:
            dt = offset + self.delay
            zero = self.bbpd_zero + (self.hysteresis / 2 if last else -self.hysteresis / 2)
            early = int(dt < zero) ^ int(self.wrong_sign)
            last = early
            up = 100 * PS + max(0.0, dt - self.pfd_zero)
            dn = 100 * PS + max(0.0, self.pfd_zero - dt)
            rows.append({"dt": dt, "widths": [up, dn, up, dn], "early": early})
        return rows


DELAY = -120 * PS


def guesses(pfd_zero=0.0, bbpd_zero=3 * PS):
    return pfd_zero - DELAY, bbpd_zero - DELAY


@pytest.mark.parametrize("pfd_zero, bbpd_zero", [(-4 * PS, 6 * PS), (6 * PS, 0.0),
                                                 (2 * PS, 6 * PS)])
def test_sample_offset_finds_known_zeros(pfd_zero, bbpd_zero):
    bench = FakeDetector(pfd_zero, bbpd_zero)
    offset = characterise.sample_offset(bench, *guesses())
    assert offset == pytest.approx(bbpd_zero - pfd_zero, abs=1.1 * PS)
    assert bench.runs == characterise.SAMPLE_STEPS
    assert not any(bench.falls.values())


def test_sample_offset_widens_for_a_far_bbpd_zero():
    bench = FakeDetector(0.0, 70 * PS)
    offset = characterise.sample_offset(bench, *guesses())
    assert offset == pytest.approx(70 * PS, abs=1.1 * PS)
    assert bench.runs == characterise.SAMPLE_STEPS + characterise.WIDE_STEPS


@pytest.mark.parametrize("pfd_zero", [-50 * PS, 47 * PS])
def test_sample_offset_sweeps_only_the_cycles_about_a_far_pfd_zero(pfd_zero):
    bench = FakeDetector(pfd_zero, 3 * PS)
    offset = characterise.sample_offset(bench, *guesses())
    assert offset == pytest.approx(3 * PS - pfd_zero, abs=1.1 * PS)
    assert bench.runs == characterise.SAMPLE_STEPS + 1
    assert "pfd" not in bench.cycle_counts
    assert 3 <= bench.cycle_counts["pfd_near"] <= 5
    assert not bench.falls["pfd_near"]


def test_sample_offset_sweeps_the_whole_span_when_the_aim_misses(monkeypatch):
    monkeypatch.setattr(characterise, "pfd_aim", lambda pairs: guesses(-10 * PS)[0])
    bench = FakeDetector(-50 * PS, 3 * PS)
    offset = characterise.sample_offset(bench, *guesses())
    assert offset == pytest.approx(53 * PS, abs=1.1 * PS)
    assert bench.runs == characterise.SAMPLE_STEPS + 2
    assert bench.cycle_counts["pfd"] == len(characterise.PFD_SWEEP) + 1


def test_near_and_whole_sweeps_read_the_same_zero():
    bench = FakeDetector(-43 * PS, 3 * PS)
    near = characterise.pfd_sweep_zero(bench, guesses()[0], pfd_pairs([10, 20, 30], -43))
    whole = characterise.pfd_sweep_zero(bench, guesses()[0], [])
    assert near == pytest.approx(whole, abs=1e-6 * PS)
    assert near == pytest.approx(-43 * PS, abs=1e-6 * PS)
    assert list(bench.cycle_counts) == ["pfd_near", "pfd"]


def pfd_pairs(offsets_ps, zero_ps, gain=1.0):
    """(offset, row) pairs of a PFD whose zero lies zero_ps from the nominal guess."""
    base = guesses()[0]
    return [(base + x * PS, {"widths": [100 * PS + gain * (x - zero_ps) * PS, 100 * PS]})
            for x in offsets_ps]


def test_pfd_aim_extrapolates_the_line_and_refuses_a_garbled_one():
    assert characterise.pfd_aim(pfd_pairs([-10, 0, 10], 40)) == \
        pytest.approx(guesses()[0] + 40 * PS, abs=1e-3 * PS)
    assert characterise.pfd_aim(pfd_pairs([-10, 0, 10], -35, gain=2.0)) == \
        pytest.approx(guesses()[0] - 35 * PS, abs=1e-3 * PS)
    assert characterise.pfd_aim(pfd_pairs([0, 0, 0], 40)) is None
    assert characterise.pfd_aim(pfd_pairs([10], 40)) is None
    assert characterise.pfd_aim(pfd_pairs([-10, 0, 10], 40, gain=-1.0)) is None
    assert characterise.pfd_aim(pfd_pairs([-10, 0, 10], 40, gain=6.0)) is None


def test_sample_offset_wrong_sign_or_lost_zero_fails():
    with pytest.raises(ValueError):
        characterise.sample_offset(FakeDetector(0.0, 3 * PS, wrong_sign=True), *guesses())
    with pytest.raises(ValueError):
        characterise.sample_offset(FakeDetector(0.0, 400 * PS), *guesses())
    with pytest.raises(ValueError):
        characterise.sample_offset(FakeDetector(300 * PS, 3 * PS), *guesses())


def test_nominal_guesses_in_source_offset():
    bench = FakeDetector(-5 * PS, 20 * PS)
    pfd_guess, bbpd_guess = characterise.nominal_guesses(bench)
    assert pfd_guess == pytest.approx(-5 * PS - DELAY, abs=0.1 * PS)
    assert bbpd_guess == pytest.approx(20 * PS - DELAY, abs=1.5 * PS)
    assert bench.falls["coarse"] and not bench.falls["bisect00"]


def pfd_rows(dts, zero, gain=1.5):
    return [{"dt": dt, "widths": [100 * PS + gain * (dt - zero), 100 * PS, 0, 0]} for dt in dts]


def test_pfd_line_zero_from_one_side_and_both():
    assert characterise.pfd_line_zero(pfd_rows([-10 * PS, 0, 10 * PS], 3 * PS)) == \
        pytest.approx(3 * PS, abs=0.01 * PS)
    assert characterise.pfd_line_zero(pfd_rows([-10 * PS, 0, 10 * PS], -8 * PS)) == \
        pytest.approx(-8 * PS, abs=0.01 * PS)


def test_pfd_line_zero_garbled_or_backwards_fails():
    with pytest.raises(ValueError):
        characterise.pfd_line_zero(pfd_rows([-10 * PS, 10 * PS], 0.0))
    with pytest.raises(ValueError):
        characterise.pfd_line_zero(pfd_rows([-10 * PS, 0, 10 * PS], 30 * PS))
    with pytest.raises(ValueError):
        characterise.pfd_line_zero(pfd_rows([-10 * PS, 0, 10 * PS], 0.0, gain=-1.5))
    with pytest.raises(ValueError):
        characterise.pfd_line_zero(pfd_rows([0, 0, 0], 0.0))


class FakeRing:
    """Runs ring decks on a ring of known frequency, current and vring at each code."""

    def __init__(self, frequencies, temp=27.0):
        self.frequencies = frequencies
        self.temp = temp
        self.steps = []

    def run_deck(self, text, folder, name):
        tran = [line for line in text.splitlines() if line.startswith("tran ")][0].split()
        step, stop = float(tran[1]), float(tran[2])
        bits = {}
        for line in text.splitlines():
            if line.startswith(("vband", "vfine")) and " pwl(" in line:
                values = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
                bits[line.split()[0][1:]] = (values[0::2], values[1::2])
        changes = sorted(set(t for times, _ in bits.values() for t in times[1::2]))
        starts = [0.0] + changes
        table = dict(zip(characterise.curve_codes(), self.frequencies))
        levels = []
        for start in starts:
            high = {name: np.interp(start + 1e-9, *pwl) > VDD / 2 for name, pwl in bits.items()}
            band = sum(high["band_t%d" % k] for k in range(15))
            fine = sum(high["fine%d" % k] << k for k in range(10))
            levels.append(table[(band, fine)])
        t = np.arange(0, stop, step)
        segment = np.searchsorted(starts, t, side="right") - 1
        f = np.asarray(levels)[segment]
        phase = np.concatenate([[0.0], np.cumsum(f[:-1] * step)])
        self.steps.append(step)
        self.data = {"time": t, "v(clk_vco)": np.where(phase % 1 < 0.5, VDD, 0.0),
                     "v(vring)": 0.4 + 0.4 * f / 1e9, "i(vsense)": 4e-12 * f}
        return "Doing analysis at TEMP = %f and TNOM = 27.000000\n" % self.temp

    def read_wrdata(self, path):
        return self.data


def test_ring_curve_refines_its_step_for_a_fast_ring(monkeypatch, tmp_path):
    frequencies = np.linspace(880e6, 230e6, characterise.CURVE_POINTS)
    fake = FakeRing(frequencies)
    monkeypatch.setattr(characterise.sim, "run_deck", fake.run_deck)
    monkeypatch.setattr(characterise.sim, "read_wrdata", fake.read_wrdata)
    corner = sim.Corner("tt", "tt", VDD, 27.0, None, None, tmp_path, 1)
    curve, f_top = characterise.ring_curve(corner, tmp_path, 27.0)
    assert len(fake.steps) == 2 and fake.steps[1] < fake.steps[0]
    assert fake.data["time"][-1] < 40e-9
    assert f_top == pytest.approx(1.05 * 880e6, rel=2e-3)
    assert curve["f"] == pytest.approx(list(frequencies[::-1]), rel=2e-3)
    assert curve["i"] == pytest.approx(list(4e-12 * frequencies[::-1]), rel=2e-3)


def test_ring_curve_lengthens_short_windows(monkeypatch, tmp_path):
    frequencies = np.linspace(700e6, 100e6, characterise.CURVE_POINTS)
    fake = FakeRing(frequencies)
    monkeypatch.setattr(characterise.sim, "run_deck", fake.run_deck)
    monkeypatch.setattr(characterise.sim, "read_wrdata", fake.read_wrdata)
    corner = sim.Corner("tt", "tt", VDD, 27.0, None, None, tmp_path, 1)
    curve, _ = characterise.ring_curve(corner, tmp_path, 27.0)
    assert len(fake.steps) == 2
    assert curve["f"] == pytest.approx(list(frequencies[::-1]), rel=2e-3)


def test_ring_curve_at_the_wrong_temperature_fails(monkeypatch, tmp_path):
    fake = FakeRing(np.linspace(700e6, 230e6, characterise.CURVE_POINTS), temp=125.0)
    monkeypatch.setattr(characterise.sim, "run_deck", fake.run_deck)
    monkeypatch.setattr(characterise.sim, "read_wrdata", fake.read_wrdata)
    corner = sim.Corner("tt", "tt", VDD, 27.0, None, None, tmp_path, 1)
    with pytest.raises(sim.SimError):
        characterise.ring_curve(corner, tmp_path, 27.0)


# mismatch samples

def test_detector_offsets_keep_seed_order_with_workers(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    corner = sim.Corner("tt", "tt", VDD, 27.0, header, None, tmp_path, 1)
    monkeypatch.setattr(characterise.detector, "Detector", lambda bench: bench)
    monkeypatch.setattr(characterise, "nominal_guesses", lambda bench: (1 * PS, 2 * PS))

    def offset(bench, pfd, bbpd):
        seed = int(bench.folder.name.removeprefix("seed"))
        text = pathlib.Path(bench.header).read_text()
        assert ".option seed=%d" % seed in text
        return seed * PS - (seed % 3) * 0.1 * PS

    monkeypatch.setattr(characterise, "sample_offset", offset)
    seeds = [5, 1, 9, 2]
    expected = [offset(characterise.bench_corner(corner, tmp_path / "mismatch" / ("seed%d" % s),
                                                 _seed_header(tmp_path, s)), 0, 0) for s in seeds]
    assert characterise.detector_offsets(corner, tmp_path / "mismatch", seeds, 3) == expected
    assert characterise.detector_offsets(corner, tmp_path / "mismatch", seeds[::-1], 2) \
        == expected[::-1]
    with pytest.raises(ValueError):
        characterise.detector_offsets(corner, tmp_path / "mismatch", seeds, 0)
    with pytest.raises(ValueError):
        characterise.detector_offsets(corner, tmp_path / "mismatch", [1, 1], 2)


def _seed_header(folder, seed):
    path = folder / ("header%d.spice" % seed)
    path.write_text(characterise.mismatch_header(HEADER, seed))
    return path


class FakeCorner:
    name, process, vdd, temp = "tt_1v20_27c", "tt", 1.2, 27.0


def fake_blocks(monkeypatch, calls):
    """Block runs that record their order and the time step they were given."""
    def ring_curve(corner, folder, temp, f_top):
        calls.append(("ring", temp, f_top))
        return {"temp": temp, "v": [0.5 + temp / 1000]}, f_top * (1.5 if temp == 125 else 1.0)

    def dac_curve(corner, folder, temp, v_at):
        calls.append(("dac", temp, v_at))
        return {"temp": temp, "v_at": v_at}

    monkeypatch.setattr(characterise, "ring_curve", ring_curve)
    monkeypatch.setattr(characterise, "dac_curve", dac_curve)
    monkeypatch.setattr(characterise, "middle_vring", lambda curve: curve["v"][0])
    monkeypatch.setattr(characterise, "prop_alpha", lambda corner, folder, v: ([v] * 8, None))
    monkeypatch.setattr(characterise, "detector_figures", lambda corner, folder: {"offset": 1.0})

    def loop_code(params):
        calls.append(("code", [curve["temp"] for curve in params["ring"]["curves"]],
                      params["prop"]["alpha"][0]))
        return 7, 500

    class Loop:
        def __init__(self, corner, folder):
            self.folder = folder

        def ramp(self, band, fine):
            calls.append(("ramp", band, fine, self.folder.name))
            return {"band": band}

        def transfer(self, band, fine):
            calls.append(("transfer", band, fine, self.folder.name))
            return {"prop_sel": 3}

    monkeypatch.setattr(characterise, "loop_code", loop_code)
    monkeypatch.setattr(characterise.loop, "Loop", Loop)


@pytest.mark.parametrize("workers", [1, 3])
def test_measure_all_runs_the_hottest_ring_first_and_gives_its_step_to_the_rest(
        monkeypatch, tmp_path, workers):
    calls = []
    fake_blocks(monkeypatch, calls)
    params = characterise.measure_all(FakeCorner, tmp_path, workers)
    rings = [call for call in calls if call[0] == "ring"]
    assert rings[0] == ("ring", 125.0, characterise.F_TOP)
    assert sorted(call[1] for call in rings[1:]) == [-40.0, 27.0]
    assert all(call[2] == 1.5 * characterise.F_TOP for call in rings[1:])
    assert [curve["temp"] for curve in params["ring"]["curves"]] == [-40.0, 27.0, 125.0]
    assert [curve["v_at"] for curve in params["dac"]["curves"]] == [0.46, 0.527, 0.625]
    assert params["prop"]["alpha"] == [0.527] * 8
    assert params["detector"] == {"offset": 1.0}


def test_measure_all_runs_the_loop_figures_at_the_code_of_its_own_curves(monkeypatch, tmp_path):
    calls = []
    fake_blocks(monkeypatch, calls)
    params = characterise.measure_all(FakeCorner, tmp_path, 1)
    names = [call[0] for call in calls]
    code = names.index("code")
    own = calls.index(("ring", 27.0, 1.5 * characterise.F_TOP))
    assert own < code and ("dac", 27.0, 0.527) in calls[:code]
    assert calls[code] == ("code", [27.0], 1.0)
    assert ("ramp", 7, 500, "loop") in calls[code:] and ("transfer", 7, 500, "loop") in calls[code:]
    assert params["fine_ramp"] == {"band": 7} and params["transfer"] == {"prop_sel": 3}
    assert [curve["temp"] for curve in params["ring"]["curves"]] == [-40.0, 27.0, 125.0]


def test_measure_all_at_the_hottest_corner_takes_the_code_from_the_first_curve(monkeypatch,
                                                                              tmp_path):
    calls = []
    fake_blocks(monkeypatch, calls)

    class Hot(FakeCorner):
        name, temp = "ss_1v14_125c", 125.0

    characterise.measure_all(Hot, tmp_path, 3)
    names = [call[0] for call in calls]
    assert calls[names.index("code")] == ("code", [125.0], 1.0)
    assert names.index("code") > names.index("dac")


def test_measure_all_refuses_no_workers(monkeypatch, tmp_path):
    fake_blocks(monkeypatch, [])
    with pytest.raises(ValueError):
        characterise.measure_all(FakeCorner, tmp_path, 0)


def test_loop_code_lies_on_600_mhz_of_the_curves():
    from tests.cases import synthetic_params
    from model.plant import Oscillator

    params = synthetic_params.params()
    band, fine = characterise.loop_code(params)
    oscillator = Oscillator(params)
    here = oscillator.rate(band, fine, 3, 0)
    step = oscillator.rate(band, fine + 1, 3, 0) - here
    assert abs(here - 600e6) <= step
    assert characterise.loop_code(params, 450e6) != (band, fine)
