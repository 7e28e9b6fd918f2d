"""Overload detector's run length, chosen on the ideal loop"""
import numpy as np

from gopshare import ideal_loop
from gopshare.measure import FULL_SCALE_V, LEVELS

SAMPLE_HZ = 40e6
MSA_DBFS = -1.0
RUN_LENGTH = 8                      # OVERLOAD_RUN of rtl/intreset.sv
TONES_HZ = (0.0, 1e3, 5e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6)
PHASES = (0.3, 1.1, 2.0)


def longest_end_run(codes):
    """Longest run of consecutive end codes (0 or 15)."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a non-empty 1-D record")
    ends = (codes == 0) | (codes == LEVELS - 1)
    longest = run = 0
    for end in ends:
        run = run + 1 if end else 0
        longest = max(longest, run)
    return int(longest)


def tone(amplitude_dbfs, tone_hz, periods, phase):
    """Input samples of a tone, or a DC level for 0 Hz, in differential volts."""
    amplitude = FULL_SCALE_V * 10 ** (amplitude_dbfs / 20)
    if tone_hz == 0:
        return np.full(periods, amplitude * np.sin(phase) / abs(np.sin(phase)))
    n = np.arange(periods)
    return amplitude * np.sin(2 * np.pi * tone_hz / SAMPLE_HZ * n + phase)


def worst_run(amplitude_dbfs, periods=4096):
    """Longest end-code run over the tones and phases, DC to 1 MHz."""
    worst = 0
    for tone_hz in TONES_HZ:
        for phase in PHASES:
            codes, _, _ = ideal_loop.run(tone(amplitude_dbfs, tone_hz, periods, phase))
            worst = max(worst, longest_end_run(codes))
    return worst


def main():
    print("overload: longest end-code run of the ideal loop, DC to 1 MHz, 4096 periods", flush=True)
    for level in (-3.0, -2.0, MSA_DBFS, -0.5, 0.0):
        print(f"  {level:5.1f} dBFS: {worst_run(level)} periods", flush=True)
    margin = RUN_LENGTH / max(worst_run(MSA_DBFS), 1)
    print(f"run length {RUN_LENGTH}: {margin:.1f} times the longest run at the MSA")


if __name__ == "__main__":
    main()
