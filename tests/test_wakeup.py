"""Wake-up measurement tests"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from gopshare import wakeup     # noqa: E402

TAU = 100e-9
STEP = 1e-10


def exponential(final=1.0, start=0.5, tau=TAU, release=0.2e-6, length=2e-6):
    t = np.arange(0, length, STEP)
    v = np.where(t < release, start, final + (start - final) * np.exp(-(t - release) / tau))
    return t, v


def test_exponential_enters_band_at_known_time():
    print("exponential from 0.5 to 1 with tau 100 ns, 1% band")
    t, v = exponential()
    measured = wakeup.settle_time(t, v, 1.0, 0.01, 0.2e-6)
    expected = TAU * math.log(0.5 / 0.01)
    print(f"measured {measured * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns")
    assert measured == pytest.approx(expected, abs=2 * STEP)


def test_band_width_matters():
    print("halving the band adds tau * ln 2")
    t, v = exponential()
    wide = wakeup.settle_time(t, v, 1.0, 0.01, 0.2e-6)
    narrow = wakeup.settle_time(t, v, 1.0, 0.005, 0.2e-6)
    assert narrow - wide == pytest.approx(TAU * math.log(2), abs=2 * STEP)


def test_falling_waveform_and_negative_values():
    print("a current settling from above, with negative sign")
    t, v = exponential(final=-1e-3, start=-2e-3)
    measured = wakeup.settle_time(t, v, -1e-3, 1e-5, 0.2e-6)
    assert measured == pytest.approx(TAU * math.log(100), abs=2 * STEP)


def test_late_excursion_counts():
    print("a glitch after settling moves the answer to the glitch")
    t, v = exponential()
    v = v.copy()
    glitch = (t > 1.5e-6) & (t < 1.51e-6)
    v[glitch] = 1.2
    measured = wakeup.settle_time(t, v, 1.0, 0.01, 0.2e-6)
    assert measured == pytest.approx(1.51e-6 - 0.2e-6, abs=2 * STEP)


def test_never_settles_fails():
    print("a waveform that never settles must not pass")
    t, v = exponential(tau=2e-6)
    with pytest.raises(wakeup.NotSettled):
        wakeup.settle_time(t, v, 1.0, 0.01, 0.2e-6)


def test_window_end_limits_the_judgement():
    print("settling after the window's end is not settling")
    t, v = exponential()
    with pytest.raises(wakeup.NotSettled):
        wakeup.settle_time(t, v, 1.0, 0.01, 0.2e-6, end=0.4e-6)


def test_worst_signal_in_both_orders():
    print("the slower of two signals sets the time, in either order")
    t, fast = exponential(tau=50e-9)
    _, slow = exponential(tau=150e-9)
    signals = [("fast", t, fast, 1.0, 0.01), ("slow", t, slow, 1.0, 0.01)]
    for order in (signals, signals[::-1]):
        time, name = wakeup.wakeup_time(order, 0.2e-6)
        assert name == "slow"
        assert time == pytest.approx(150e-9 * math.log(50), abs=2 * STEP)


def test_worst_over_offsets_in_both_orders():
    print("the worst release offset is picked in either order")
    assert wakeup.worst([0.3e-6, 0.5e-6]) == 0.5e-6
    assert wakeup.worst([0.5e-6, 0.3e-6]) == 0.5e-6


def test_missing_offset_fails():
    print("a missing offset fails")
    with pytest.raises(ValueError):
        wakeup.worst([0.3e-6, None])
    with pytest.raises(ValueError):
        wakeup.worst([0.3e-6, math.nan])
    with pytest.raises(ValueError):
        wakeup.worst([])


def test_unsettled_signal_names_itself():
    print("an unsettled signal fails the whole release and is named")
    t, fast = exponential(tau=50e-9)
    _, never = exponential(tau=5e-6)
    with pytest.raises(wakeup.NotSettled, match="tail"):
        wakeup.wakeup_time([("fast", t, fast, 1.0, 0.01), ("tail", t, never, 1.0, 0.01)], 0.2e-6)


def test_period_means_of_known_waveform():
    print("period means of a ramp plus a square wave")
    t = np.linspace(0, 100e-9, 100001)
    v = t / 100e-9 + np.where((t % 25e-9) < 12.5e-9, 0.5, -0.5)
    ends, means = wakeup.period_means(t, v, [0, 25e-9, 50e-9, 75e-9, 100e-9])
    assert np.allclose(ends, [25e-9, 50e-9, 75e-9, 100e-9])
    assert np.allclose(means, [0.125, 0.375, 0.625, 0.875], atol=1e-4)


def test_garbled_records_fail():
    print("missing, short, unordered or non-numeric records fail")
    t, v = exponential()
    with pytest.raises(ValueError):
        wakeup.settle_time([], [], 1.0, 0.01, 0)
    with pytest.raises(ValueError):
        wakeup.settle_time(t, v[:-1], 1.0, 0.01, 0)
    with pytest.raises(ValueError):
        wakeup.settle_time(t[::-1], v, 1.0, 0.01, 0)
    bad = v.copy()
    bad[10] = math.nan
    with pytest.raises(ValueError):
        wakeup.settle_time(t, bad, 1.0, 0.01, 0)
    with pytest.raises(ValueError):
        wakeup.settle_time(t, v, 1.0, 0.01, 5e-6)
    with pytest.raises(ValueError):
        wakeup.period_means(t, v, [0, 3e-6])


def write_record(path, tau=100e-9, release=0.5e-6, length=2e-6, columns=None):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import wakeup_post
    step = 0.1e-9
    t = np.arange(0, length, step)
    slot = wakeup_post.SLOT
    after = np.clip(t - release, 0, None)
    awake = t >= release
    first = release + 2.3 * slot
    phase = np.where(awake & (t >= first), ((t - first) / slot) % 16, -1)
    waves = {
        "pd": np.where(awake, 0.0, 1.2),
        "ph_trk": np.where((phase >= 0) & (phase < 2), 1.2, 0.0),
        "ph_i1": np.where(phase >= 9, 1.2, 0.0),
        "ph_i2": np.where((phase >= 1) & (phase < 8), 1.2, 0.0),
        "ph_add": np.where((phase >= 2) & (phase < 5), 1.2, 0.0),
        "vcm": np.full_like(t, 0.6),
        "ibias": np.full_like(t, 10e-6),
    }
    cm = np.where(awake, 0.6 - 0.1 * np.exp(-after / tau), 0.5)
    for name in ("outp", "outn", "ap", "an"):
        waves[name] = cm
    for name in wakeup_post.BIAS_CURRENTS:
        waves[name] = np.where(awake, 1e-4 * (1 - np.exp(-after / tau)), 0.0)
    columns = columns or wakeup_post.COLUMNS
    table = np.column_stack([x for name in columns for x in (t, waves[name])])
    np.savetxt(path, table)
    return wakeup_post


def test_post_script_known_answer(tmp_path):
    print("a synthetic record through the post script: bias and CM settle at tau ln 100 and tau ln 10")
    path = tmp_path / "wakeup_data"
    post = write_record(path)
    measured = post.judge("wakeup", str(path), 1.2)
    expected = 100e-9 * math.log(100)
    print(f"measured {measured * 1e9:.1f} ns, expected {expected * 1e9:.1f} ns within one period")
    assert expected <= measured <= expected + post.PERIOD + 3 * post.SLOT


def test_post_script_rejects_bad_records(tmp_path):
    print("a missing, garbled or short record fails in the post script")
    path = tmp_path / "wakeup_data"
    post = write_record(path)
    with pytest.raises(FileNotFoundError):
        post.load(str(tmp_path / "startup_data"))
    path.write_text("time value\n1 2\n")
    with pytest.raises(ValueError):
        post.load(str(path))
    write_record(path, columns=post.COLUMNS[:-1])
    with pytest.raises(ValueError):
        post.load(str(path))


def test_post_script_fails_when_never_settled(tmp_path):
    print("a record that is still settling at its end fails in the post script")
    path = tmp_path / "wakeup_data"
    post = write_record(path, tau=2e-6)
    with pytest.raises(SystemExit):
        post.judge("wakeup", str(path), 1.2)
