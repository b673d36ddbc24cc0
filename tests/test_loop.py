import numpy as np
import pytest

import loop
import measure


def square(t, first, period, high, vdd, edge=20e-12):
    phase = np.mod(t - first, period)
    wave = np.where(phase < high, vdd, 0.0)
    wave[t < first] = 0.0
    ramp = (phase < edge) & (t >= first)
    wave[ramp] = vdd * phase[ramp] / edge
    return wave


def locked_waves(offset, vdd=1.2, stop=None, current=4e-3):
    stop = stop or loop.ENABLE_AT + 30 * loop.PERIOD
    t = np.arange(0.0, stop, 5e-12)
    first_ref = loop.REF_START
    waves = {
        "time": t,
        "v(clk_ref)": square(t, first_ref, loop.PERIOD, loop.PERIOD / 2, vdd),
        "v(xtop.div)": square(t, first_ref + offset, loop.PERIOD, 1 / loop.F_TARGET, vdd),
        "v(clk_out)": square(t, first_ref + offset, 1 / loop.F_TARGET, 0.5 / loop.F_TARGET, vdd),
        "i(vdd)": np.full_like(t, -current),
    }
    return waves, stop


def test_reference_edges_move_only_after_the_shift_point():
    vdd = 1.2
    text = loop.ref_pwl(vdd, 200e-9, shift=3e-9)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    rises = values[1:][::4, 0]
    early = rises[rises < loop.REF_SHIFT_AT]
    late = rises[rises > loop.REF_SHIFT_AT]
    assert np.allclose(np.diff(early), loop.PERIOD)
    assert late[0] == pytest.approx(early[-1] + loop.PERIOD + 3e-9)
    assert np.allclose(np.diff(late), loop.PERIOD)


def test_reference_shift_puts_div_ahead_of_ref():
    f = loop.F_TARGET * (1 + 1e-5)
    div = loop.RELEASE_EDGE + 7.3e-9 + np.arange(3) * loop.N / f
    shift = loop.reference_shift(div, f)
    ref = loop.REF_START + shift + np.arange(40) * loop.PERIOD
    predicted = div[-1] + np.arange(40) * loop.N / f
    near = ref[(ref > loop.ENABLE_AT) & (ref < loop.ENABLE_AT + 3 * loop.PERIOD)]
    gaps = [np.min(np.abs(edge - loop.PHASE_OFFSET - predicted)) for edge in near]
    assert max(gaps) < 5e-12
    assert 0 <= shift < loop.PERIOD


def test_reference_shift_needs_a_settled_edge():
    with pytest.raises(loop.sim.SimError):
        loop.reference_shift(np.array([1e-9, 2e-9, loop.PREFIX_STOP + 1e-9]), loop.F_TARGET)


@pytest.mark.parametrize("offset", [120e-12, -80e-12])
def test_judge_reads_sign_size_and_power(offset):
    waves, stop = locked_waves(offset)
    figures, _ = loop.judge(waves, stop, 1.2)
    assert figures["locked"] == 1
    assert figures["static_phase_error"] == pytest.approx(offset, abs=2e-12)
    assert figures["power"] == pytest.approx(4e-3 * 1.2, rel=1e-6)
    assert figures["spur"] < -80


def test_judge_refuses_lock_outside_the_bound():
    waves, stop = locked_waves(loop.LOCK_BOUND * 1.5)
    figures, _ = loop.judge(waves, stop, 1.2)
    assert figures["locked"] == 0


def test_judge_fails_on_a_missing_vector():
    waves, stop = locked_waves(0.0)
    del waves["v(xtop.div)"]
    with pytest.raises(KeyError):
        loop.judge(waves, stop, 1.2)


def test_judge_fails_on_a_garbled_vector():
    waves, stop = locked_waves(0.0)
    waves["v(clk_out)"][100] = np.nan
    with pytest.raises(ValueError):
        loop.judge(waves, stop, 1.2)


def test_preset_sources_set_reset_codes():
    lines = loop.preset_ic(10, 131, 1.2).splitlines()
    levels = dict(line[len(".ic v("):].split(")=") for line in lines)
    assert [levels["band_t%d" % k] for k in (0, 9, 10, 14)] == ["1.2", "1.2", "0", "0"]
    fine = sum(1 << k for k in range(10) if levels["fine%d" % k] == "1.2")
    assert fine == 131
    assert levels["hold"] == "1.2" and levels["pfd_en"] == "0"
