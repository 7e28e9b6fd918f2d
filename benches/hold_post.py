#!/usr/bin/env python3
"""Integrator state gains from the hold deck's waveforms"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np                  # noqa: E402

from gopshare import measure        # noqa: E402

# previous states fitted: x1 within +-200 mV, x2 within +-150 mV
WINDOWS = {"int1": 0.2, "int2": 0.15}
COLUMNS = ("state1", "state2", "l_i1", "l_i2", "l_zi1", "l_zi2", "l_trk", "u")


def load(path):
    if not os.path.exists(path):
        raise FileNotFoundError(f"hold: {path} was not written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"hold: {path} is garbled")
    waves = {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}
    waves["t"] = data[:, 0]
    return waves


def resets(t, line, high):
    rises = measure.crossings(t, line, 0.5 * high, rising=True)
    return np.append(t[0], rises) if line[0] > 0.5 * high else rises


def fit(name, t, state, ends, reset_times, event_times, event_values):
    settled = measure.sample(t, state, ends)
    triples = measure.chain(ends, reset_times, event_times)
    previous = np.array([settled[a] for a, _, _ in triples])
    following = np.array([settled[b] for _, b, _ in triples])
    inputs = np.array([event_values[e] for _, _, e in triples])
    for before, after, given in zip(previous, following, inputs):
        print(f"{name}: {before * 1e3:8.2f} mV, input {given * 1e3:8.2f} mV -> {after * 1e3:8.2f} mV")
    gain, input_gain, offset, residual = measure.state_gain(previous, following, inputs, WINDOWS[name])
    print(f"{name}: next = {gain:.4f} x state + {input_gain:.4f} x input + {offset * 1e3:.2f} mV, "
          f"largest residual {residual * 1e3:.2f} mV over {len(triples)} periods")
    print(f"{name}_state_gain = {gain:.5f}")
    return settled


def main():
    workdir = os.environ.get("SIGNOFF_DIR", ".")
    w = load(os.path.join(workdir, "hold_states"))
    t = w["t"]
    high = w["l_i1"].max()

    # integrator 1 takes the input sampled at the end of slot 1
    ends1 = measure.phase_ends(t, w["l_i1"])
    samples = measure.phase_ends(t, w["l_trk"])
    x1 = fit("int1", t, w["state1"], ends1, resets(t, w["l_zi1"], high), samples,
             measure.sample(t, w["u"], samples))

    # integrator 2 takes x1 as Cs2 holds it from the end of integrator 1's phase
    ends2 = measure.phase_ends(t, w["l_i2"])
    fit("int2", t, w["state2"], ends2, resets(t, w["l_zi2"], high), ends1, x1)


if __name__ == "__main__":
    main()
