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



PREVIOUS = np.array([-0.14, -0.09, -0.05, -0.01, 0.02, 0.06, 0.1, 0.13])
INPUTS = np.array([0.06, -0.12, 0.03, 0.15, -0.08, -0.02, 0.11, -0.05])


def test_state_gain_known_answer():
    following = 1.08 * PREVIOUS + 0.98 * INPUTS - 0.0015
    gain, input_gain, offset, residual = measure.state_gain(PREVIOUS, following, INPUTS, 0.15)
    print(f"state gain {gain:.4f}, input gain {input_gain:.4f}, offset {offset * 1e3:.2f} mV")
    assert gain == pytest.approx(1.08, abs=1e-9)
    assert input_gain == pytest.approx(0.98, abs=1e-9)
    assert offset == pytest.approx(-0.0015, abs=1e-9)
    assert residual < 1e-9


def test_state_gain_sees_a_factor_two_and_a_swap():
    gain, _, _, _ = measure.state_gain(PREVIOUS, 2 * PREVIOUS + INPUTS, INPUTS, 0.15)
    assert gain == pytest.approx(2.0)
    # the state and the input swapped: the pole reads the input's gain
    following = 1.0 * PREVIOUS + 0.5 * INPUTS
    swapped, _, _, _ = measure.state_gain(INPUTS, following, PREVIOUS, 0.2)
    assert swapped == pytest.approx(0.5)


def test_state_gain_drops_states_outside_the_window():
    previous = np.append(PREVIOUS, [0.4, -0.5])
    inputs = np.append(INPUTS, [0.01, 0.02])
    following = np.append(0.99 * PREVIOUS + INPUTS, [0.3, -0.2])
    gain, _, _, _ = measure.state_gain(previous, following, inputs, 0.15)
    assert gain == pytest.approx(0.99)


def test_state_gain_bad_records_fail():
    following = PREVIOUS + INPUTS
    with pytest.raises(ValueError):
        measure.state_gain(np.abs(PREVIOUS), following, INPUTS, 0.15)
    with pytest.raises(ValueError):
        measure.state_gain(PREVIOUS[:5], following[:5], INPUTS[:5], 0.15)
    with pytest.raises(ValueError):
        measure.state_gain(PREVIOUS, following[:-1], INPUTS, 0.15)
    with pytest.raises(ValueError):
        measure.state_gain(PREVIOUS, following, 0.5 * PREVIOUS, 0.15)
    bad = PREVIOUS.copy()
    bad[2] = math.nan
    with pytest.raises(ValueError):
        measure.state_gain(bad, following, INPUTS, 0.15)


def test_phase_ends_at_the_start_of_the_fall():
    t = np.linspace(0, 10e-9, 10001)
    line = np.where((t > 2e-9) & (t < 5e-9), 1.2, 0.0)
    ends = measure.phase_ends(t, line)
    assert ends == pytest.approx([5e-9], abs=2e-12)
    with pytest.raises(ValueError):
        measure.phase_ends(t, np.zeros_like(t))
    with pytest.raises(ValueError):
        measure.phase_ends(t[::-1], line)


def test_chain_skips_resets_and_pairs_each_input():
    ends = [10.0, 35.0, 60.0, 85.0, 110.0]
    events = [20.0, 45.0, 70.0, 95.0]
    assert measure.chain(ends, [], events) == [(0, 1, 0), (1, 2, 1), (2, 3, 2), (3, 4, 3)]
    assert measure.chain(ends, [40.0], events) == [(0, 1, 0), (2, 3, 2), (3, 4, 3)]


def test_chain_missing_or_extra_input_fails():
    ends = [10.0, 35.0, 60.0]
    with pytest.raises(ValueError):
        measure.chain(ends, [], [20.0])
    with pytest.raises(ValueError):
        measure.chain(ends, [], [20.0, 22.0, 45.0])
