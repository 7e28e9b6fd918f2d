"""Ideal difference equations of the loop"""
import numpy as np

from gopshare.measure import FULL_SCALE_V, LEVELS


def quantize(y3):
    """Code k of the 16-level quantizer for the adder output times three."""
    step = 2 * FULL_SCALE_V / (LEVELS - 1)
    k = np.floor(y3 / step + LEVELS / 2)
    return int(min(max(k, 0), LEVELS - 1))


def run(u):
    """Codes and integrator states for input samples u (differential volts)."""
    x1_prev = 0.0
    x2_hist = [0.0, 0.0]          # x2[n-1], x2[n-2]
    codes, x1s, x2s = [], [], []
    for un in u:
        y = (un + 2 * x1_prev + x2_hist[1]) / 3
        k = quantize(3 * y)
        v = (2 * k - (LEVELS - 1)) / (LEVELS - 1) * FULL_SCALE_V
        x1 = x1_prev + un - v
        x2 = x2_hist[0] + x1
        codes.append(k)
        x1s.append(x1)
        x2s.append(x2)
        x1_prev = x1
        x2_hist = [x2, x2_hist[0]]
    return np.array(codes), np.array(x1s), np.array(x2s)
