"""Measurements on the modulator's benches"""
import math

import numpy as np

FULL_SCALE_V = 0.5          # differential peak
LEVELS = 16
SINC_LENGTH = 16
FIRST_JUDGED = 63           # first output whose 31-code span starts after period 32
MIN_JUDGED = 56            # outputs 63..118 at least: 119 periods or more (the loop bench has 120)


def code_to_volts(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a non-empty 1-D record")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise ValueError("codes must be whole numbers")
    if codes.min() < 0 or codes.max() > LEVELS - 1:
        raise ValueError("code outside 0..15")
    return (2 * codes - (LEVELS - 1)) / (LEVELS - 1) * FULL_SCALE_V


def sinc2(record):
    box = np.ones(SINC_LENGTH) / SINC_LENGTH
    kernel = np.convolve(box, box)
    return np.convolve(record, kernel, mode="valid")


def ser_db(codes, inputs):
    """Signal-to-error ratio of sinc2-filtered codes against the paired input samples.

    codes[n] is the code registered at slot 9 of period n, inputs[n] the differential
    input at the opening edge of Cs1's bottom-plate switch in period n.
    """
    levels = code_to_volts(codes)
    inputs = np.asarray(inputs, dtype=float)
    if inputs.shape != levels.shape:
        raise ValueError("codes and inputs differ in length")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("input record holds a non-number")
    span = 2 * SINC_LENGTH - 1

    # filter the whole record, judge only settled outputs
    out_v = sinc2(levels)
    out_u = sinc2(inputs)
    first = FIRST_JUDGED - (span - 1)
    out_v = out_v[first:]
    out_u = out_u[first:]
    if out_v.size < MIN_JUDGED:
        raise ValueError(f"record too short: {out_v.size} judged outputs, need {MIN_JUDGED}")

    # fit gain and offset, then compare
    design = np.column_stack([out_u, np.ones_like(out_u)])
    (gain, offset), *_ = np.linalg.lstsq(design, out_v, rcond=None)
    if not gain > 0:
        raise ValueError("codes do not follow the input")
    residue = (out_v - gain * out_u - offset) / gain
    signal = out_u - out_u.mean()
    return 10 * math.log10(np.sum(signal ** 2) / np.sum(residue ** 2))


def waveform(t, v):
    """Time and value arrays of one waveform; a short, mismatched or unordered one fails."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise ValueError("waveform missing or garbled")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not increasing")
    return t, v


def settling_error_pct(t, v, t_start, t_end, t_ref, v_ref=None):
    """Dynamic settling error of one step in percent.

    The reference is the same step with the phase held ten times longer: either a
    second waveform's value (v_ref given, at t_ref on that run) or, on one long run,
    the value at t_ref. The step is measured from the value at t_start.
    """
    t, v = waveform(t, v)
    if not (t[0] <= t_start < t_end) or t_end > t[-1]:
        raise ValueError("waveform does not cover the phase")
    start = float(np.interp(t_start, t, v))
    end = float(np.interp(t_end, t, v))
    if v_ref is None:
        if t_ref > t[-1] or t_ref < t_end:
            raise ValueError("waveform does not cover the reference time")
        v_ref = float(np.interp(t_ref, t, v))
    step = v_ref - start
    if step == 0 or not math.isfinite(step):
        raise ValueError("no step")
    return 100 * abs(end - v_ref) / abs(step)


def worst(values):
    """Largest of several error figures; a missing one fails."""
    values = list(values)
    if not values or any(v is None or not math.isfinite(v) for v in values):
        raise ValueError("a figure is missing")
    return max(values)


def crossings(t, v, level, rising):
    """Times at which v crosses level in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if rising:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    fraction = v[index] / (v[index] - v[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    """Values of a waveform at given times; a time outside the record fails."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError("sample time outside the record")
    return np.interp(times, t, np.asarray(v, dtype=float))


def per_period(starts, times, values, period):
    """The value whose time falls in each period [start, start + period); a gap fails."""
    starts = np.asarray(starts, dtype=float)
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape:
        raise ValueError("times and values differ in length")
    out = np.empty(starts.size)
    for n, t0 in enumerate(starts):
        inside = np.nonzero((times >= t0) & (times < t0 + period))[0]
        if inside.size != 1:
            raise ValueError(f"period {n} holds {inside.size} values")
        out[n] = values[inside[0]]
    return out


def recovery_periods(codes, x1, first, x1_limit):
    """Periods from index first until the loop stays in range to the end of the record.

    In range means a code other than 0 and 15 and |x1| at most x1_limit. Returns None when
    the loop is still out of range in the last period.
    """
    codes = np.asarray(codes)
    x1 = np.asarray(x1, dtype=float)
    if codes.shape != x1.shape or codes.ndim != 1:
        raise ValueError("codes and x1 differ in shape")
    if not 0 <= first < codes.size:
        raise ValueError("first period outside the record")
    if not np.all(np.isfinite(x1)):
        raise ValueError("x1 holds a non-number")
    bad = (codes == 0) | (codes == LEVELS - 1) | (np.abs(x1) > x1_limit)
    out = np.nonzero(bad[first:])[0]
    if out.size == 0:
        return 0
    last = int(out[-1])
    if first + last == codes.size - 1:
        return None
    return last + 1



def phase_ends(t, line):
    """Times at which a phase line at logic level starts to fall (90 % of its swing).

    The logic line leads the switch gates by the drivers' delay, so a state sampled there
    has settled and no switch has moved yet.
    """
    t, line = waveform(t, line)
    high = line.max()
    if not high > 0:
        raise ValueError("phase line never rises")
    return crossings(t, line, 0.9 * high, rising=False)


def chain(ends, resets, events):
    """Consecutive phase ends with no reset between them, each with the one event between them.

    Returns (previous, following, event) index triples. An interval with no event or with
    more than one fails, since the pairing would then be a guess.
    """
    ends = np.asarray(ends, dtype=float)
    resets = np.asarray(resets, dtype=float)
    events = np.asarray(events, dtype=float)
    triples = []
    for k in range(1, ends.size):
        start, stop = ends[k - 1], ends[k]
        if np.any((resets > start) & (resets < stop)):
            continue
        inside = np.nonzero((events > start) & (events < stop))[0]
        if inside.size != 1:
            raise ValueError(f"{inside.size} input events between phase ends {k - 1} and {k}")
        triples.append((k - 1, k, int(inside[0])))
    return triples


def state_gain(previous, following, inputs, window):
    """Pole of an integrator from one settled state to the next, by least squares.

    following[k] = p previous[k] + g inputs[k] + c, over the pairs whose previous state lies
    within +-window; states of both signs must be there. An ideal integrator has p = 1.
    Returns p, g, c and the largest residual.
    """
    previous = np.asarray(previous, dtype=float)
    following = np.asarray(following, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if previous.ndim != 1 or not (previous.shape == following.shape == inputs.shape):
        raise ValueError("states and inputs differ in shape")
    if not (np.all(np.isfinite(previous)) and np.all(np.isfinite(following)) and np.all(np.isfinite(inputs))):
        raise ValueError("a state or input is not a number")
    inside = np.abs(previous) <= window
    x, y, u = previous[inside], following[inside], inputs[inside]
    if x.size < 6:
        raise ValueError(f"only {x.size} states within +-{window} V, need 6")
    if np.count_nonzero(x > 0.25 * window) < 2 or np.count_nonzero(x < -0.25 * window) < 2:
        raise ValueError("the states do not span both signs")
    design = np.column_stack([x, u, np.ones_like(x)])
    if np.linalg.matrix_rank(design, tol=1e-6 * np.abs(design).max()) < 3 or np.linalg.cond(design) > 1e4:
        raise ValueError("states and inputs do not vary independently")
    (gain, input_gain, offset), *_ = np.linalg.lstsq(design, y, rcond=None)
    residual = float(np.max(np.abs(y - design @ np.array([gain, input_gain, offset]))))
    return float(gain), float(input_gain), float(offset), residual
