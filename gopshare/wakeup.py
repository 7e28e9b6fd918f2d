"""Wake-up and start-up settling times"""
import math

import numpy as np


class NotSettled(ValueError):
    """A waveform is still outside its band at the end of the record."""


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("waveform missing or garbled")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a non-number")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not increasing")
    return t, v


def period_means(t, v, edges):
    """Time-weighted mean of v over each interval between consecutive edges.

    Returns the end of each interval and its mean, so that a mean is never dated
    before the samples that make it.
    """
    t, v = _check(t, v)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        return np.empty(0), np.empty(0)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("period edges outside the record")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    # integral at each edge, linear between samples
    index = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, t.size - 2)
    partial = edges - t[index]
    slope = (v[index + 1] - v[index]) / (t[index + 1] - t[index])
    at_edge = cumulative[index] + partial * (v[index] + 0.5 * slope * partial)
    return edges[1:], np.diff(at_edge) / np.diff(edges)


def settle_time(t, v, target, band, start, end=None):
    """Time from start until v enters target +- band for good, within [start, end].

    The answer is the first sample after the last one outside the band, so it
    never reads early. A waveform still outside at its last sample raises NotSettled.
    """
    t, v = _check(t, v)
    if end is None:
        end = t[-1]
    if not band > 0 or not math.isfinite(target):
        raise ValueError("band must be positive and target finite")
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples between start and end")
    times = t[inside]
    outside = np.abs(v[inside] - target) > band
    if outside[-1]:
        raise NotSettled(f"still {v[inside][-1] - target:+.4g} from {target:.4g} "
                         f"at {times[-1] * 1e6:.3f} us, the window's end")
    if not outside.any():
        return times[0] - start
    last = np.nonzero(outside)[0][-1]
    return times[last + 1] - start


def wakeup_time(signals, start, end=None):
    """Latest settle time over several signals.

    signals is a list of (name, t, v, target, band). Returns the time and the
    name of the signal that set it.
    """
    if not signals:
        raise ValueError("no signals to judge")
    worst_time, worst_name = -math.inf, None
    for name, t, v, target, band in signals:
        try:
            time = settle_time(t, v, target, band, start, end)
        except NotSettled as error:
            raise NotSettled(f"{name}: {error}") from None
        if time > worst_time:
            worst_time, worst_name = time, name
    return worst_time, worst_name


def worst(times):
    """Largest of the times over the release offsets; a missing one fails."""
    times = list(times)
    if not times or any(x is None or not math.isfinite(x) for x in times):
        raise ValueError("a wake-up time is missing")
    return max(times)
