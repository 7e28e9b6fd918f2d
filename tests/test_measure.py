"""Tests of the bench measurements"""
import math

import numpy as np
import pytest

from gopshare import ideal_loop, measure

FS = 40e6
SLOT = 25e-9 / 16
AMPLITUDE = 0.5 * 10 ** (-3 / 20)


def tone(n, delay=0.0, phase=0.3):
    t = np.arange(n) / FS + delay
    return AMPLITUDE * np.sin(2 * np.pi * 200e3 * t + phase)


@pytest.fixture(scope="module")
def ideal_record():
    u = tone(192)
    codes, _, _ = ideal_loop.run(u)
    return codes, u


def test_ser_exact_pairing_reads_ideal(ideal_record):
    codes, u = ideal_record
    figure = measure.ser_db(codes, u)
    print(f"ideal loop ser_db = {figure:.2f}")
    assert 60.0 < figure < 64.5


def test_ser_one_slot_skew_lowers_figure(ideal_record):
    codes, u = ideal_record
    exact = measure.ser_db(codes, u)
    skewed = measure.ser_db(codes, tone(192, delay=SLOT))
    print(f"one-slot skew: {exact:.2f} -> {skewed:.2f} dB")
    assert skewed < exact - 5


def test_ser_one_period_slip_fails_row(ideal_record):
    codes, u = ideal_record
    slipped = measure.ser_db(codes[1:], u[:-1])
    print(f"one-period slip: {slipped:.2f} dB")
    assert slipped < 50


def test_code_levels():
    levels = measure.code_to_volts([0, 7, 8, 15])
    assert levels == pytest.approx([-0.5, -1 / 30, 1 / 30, 0.5])


def test_ser_swapped_sign_fails(ideal_record):
    codes, u = ideal_record
    with pytest.raises(ValueError):
        measure.ser_db(codes, -u)


def test_ser_short_record_fails(ideal_record):
    codes, u = ideal_record
    with pytest.raises(ValueError):
        measure.ser_db(codes[:110], u[:110])


def test_ser_garbled_records_fail(ideal_record):
    codes, u = ideal_record
    with pytest.raises(ValueError):
        measure.ser_db(codes[:-1], u)
    bad = codes.copy().astype(float)
    bad[100] = 16
    with pytest.raises(ValueError):
        measure.ser_db(bad, u)
    bad[100] = 3.5
    with pytest.raises(ValueError):
        measure.ser_db(bad, u)
    nan_input = u.copy()
    nan_input[7] = math.nan
    with pytest.raises(ValueError):
        measure.ser_db(codes, nan_input)


def exponential(tau, t_end, error_scale=1.0, points=4001, v0=0.1, step=-0.133):
    t = np.linspace(0, t_end, points)
    v = v0 + step * error_scale * (1 - np.exp(-t / tau))
    return t, v


def test_settling_eight_time_constants():
    tau = 1e-9
    t, v = exponential(tau, 80 * tau)
    figure = measure.settling_error_pct(t, v, 0.0, 8 * tau, 80 * tau)
    print(f"8 tau: {figure:.5f} %")
    assert figure == pytest.approx(100 * math.exp(-8), rel=0.05)


def test_settling_reads_only_dynamic_part():
    tau = 1e-9
    t, v = exponential(tau, 80 * tau, error_scale=0.995)
    figure = measure.settling_error_pct(t, v, 0.0, 8 * tau, 80 * tau)
    assert figure == pytest.approx(100 * math.exp(-8), rel=0.05)


def test_settling_with_second_run_reference():
    tau = 1e-9
    t, v = exponential(tau, 10 * tau)
    v_long = 0.1 - 0.133
    figure = measure.settling_error_pct(t, v, 0.0, 8 * tau, None, v_ref=v_long)
    assert figure == pytest.approx(100 * math.exp(-8), rel=0.05)


def test_settling_factor_two_in_tau_is_seen():
    t, v = exponential(2e-9, 80e-9)
    figure = measure.settling_error_pct(t, v, 0.0, 8e-9, 80e-9)
    assert figure > 10 * 100 * math.exp(-8)


def test_settling_truncated_waveform_fails():
    t, v = exponential(1e-9, 6e-9)
    with pytest.raises(ValueError):
        measure.settling_error_pct(t, v, 0.0, 8e-9, 80e-9)


def test_settling_garbled_waveform_fails():
    t, v = exponential(1e-9, 80e-9)
    with pytest.raises(ValueError):
        measure.settling_error_pct(t[::-1], v, 0.0, 8e-9, 80e-9)
    with pytest.raises(ValueError):
        measure.settling_error_pct(t, v[:-3], 0.0, 8e-9, 80e-9)
    with pytest.raises(ValueError):
        measure.settling_error_pct(t, np.full_like(v, 0.1), 0.0, 8e-9, 80e-9)


def test_worst_in_both_orders():
    assert measure.worst([0.05, 0.21]) == 0.21
    assert measure.worst([0.21, 0.05]) == 0.21


def test_worst_with_missing_figure_fails():
    with pytest.raises(ValueError):
        measure.worst([0.1, None])
    with pytest.raises(ValueError):
        measure.worst([0.1, math.nan])
    with pytest.raises(ValueError):
        measure.worst([])


def test_crossings_direction_and_time():
    t = np.linspace(0, 4, 401)
    v = np.sin(np.pi * t / 2)              # zero at 0, 2, 4; max at 1
    up = measure.crossings(t, v, 0.5, rising=True)
    down = measure.crossings(t, v, 0.5, rising=False)
    assert up == pytest.approx([1 / 3], abs=1e-3)
    assert down == pytest.approx([5 / 3], abs=1e-3)


def test_sample_outside_record_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.sample(t, t, [1.5])


def test_ser_bench_record_catches_a_slip():
    # the loop bench's own record: 120 periods, tone phase 0.28 rad
    u = tone(120, phase=0.28)
    codes, _, _ = ideal_loop.run(u)
    exact = measure.ser_db(codes, u)
    skewed = measure.ser_db(codes, tone(120, delay=SLOT, phase=0.28))
    slipped = measure.ser_db(codes[1:], u[:-1])
    print(f"bench record: {exact:.2f} dB, one-slot skew {skewed:.2f} dB, one-period slip {slipped:.2f} dB")
    assert 56.5 < exact < 58.5
    assert slipped < 50


def test_recovery_counts_to_the_last_bad_period():
    codes = [7, 15, 15, 0, 8, 6, 7, 9]
    x1 = [0.0, 0.5, 0.4, 0.3, 0.2, 0.05, 0.0, 0.01]
    assert measure.recovery_periods(codes, x1, 1, 0.133) == 4
    assert measure.recovery_periods(codes, x1, 5, 0.133) == 0


def test_recovery_none_when_still_out():
    assert measure.recovery_periods([7, 15, 15], [0.0, 0.5, 0.5], 1, 0.133) is None


def test_recovery_garbled_fails():
    with pytest.raises(ValueError):
        measure.recovery_periods([7, 8], [0.0], 0, 0.133)
    with pytest.raises(ValueError):
        measure.recovery_periods([7, 8], [0.0, float("nan")], 0, 0.133)


def test_per_period_pairs_and_fails_on_gaps():
    starts = [0.0, 25.0, 50.0]
    assert list(measure.per_period(starts, [20.0, 45.0, 70.0], [1.0, 2.0, 3.0], 25.0)) == [1.0, 2.0, 3.0]
    with pytest.raises(ValueError):
        measure.per_period(starts, [20.0, 70.0], [1.0, 3.0], 25.0)
