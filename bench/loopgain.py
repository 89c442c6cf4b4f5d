#!/usr/bin/env python3
"""Phase margin, unity-gain frequency and DC gain of a loop gain written by ngspice's wrdata."""
import math
import os
import sys
from pathlib import Path

import numpy as np


class LoopGainError(Exception):
    pass


def read(path):
    """Frequency, magnitude in dB and phase in degrees from a three-column wrdata file with names."""
    path = Path(path)
    if not path.is_file():
        raise LoopGainError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise LoopGainError(f"{path}: too few lines")
    header, rows = lines[0], lines[1:]
    if len(header) != 3 or header[0].lower() != "frequency":
        raise LoopGainError(f"{path}: expected a header 'frequency MAG PHASE', got {header}")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise LoopGainError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3:
        raise LoopGainError(f"{path}: every row must hold three numbers")
    if not np.all(np.isfinite(data)):
        raise LoopGainError(f"{path}: values that are not finite")
    return data[:, 0], data[:, 1], data[:, 2]


def measure(frequency, magnitude_db, phase_deg):
    """Figures at the first unity-gain crossing.

    The loop gain T is taken with negative feedback positive at DC (phase near 0 there), so the
    phase margin is 180 + phase(T) at the crossing.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if frequency.size < 2 or not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise LoopGainError("frequencies must be positive and increasing")

    phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    phase -= 360.0 * round(phase[0] / 360.0)
    # An inverted loop starts near +/-180 deg, or +90 if it integrates, and a sound one between 0 and -90.
    if not -150.0 < phase[0] < 45.0:
        raise LoopGainError(f"phase at {frequency[0]:g} Hz is {phase[0]:.1f} deg, not negative feedback")
    if magnitude_db[0] <= 0.0:
        raise LoopGainError("loop gain is below unity at the lowest frequency")

    below = np.nonzero(magnitude_db < 0.0)[0]
    if below.size == 0:
        raise LoopGainError("loop gain never falls to unity within the sweep")
    high = below[0]
    low = high - 1

    # Interpolate in log frequency, where magnitude in dB and phase are nearly straight.
    span = magnitude_db[low] - magnitude_db[high]
    fraction = magnitude_db[low] / span
    log_crossing = math.log10(frequency[low]) + fraction * (math.log10(frequency[high]) - math.log10(frequency[low]))
    crossing_phase = phase[low] + fraction * (phase[high] - phase[low])
    return {
        "phase_margin_deg": 180.0 + crossing_phase,
        "unity_gain_hz": 10.0 ** log_crossing,
        "dc_gain_db": float(magnitude_db[0]),
    }


def main(argv):
    """Arguments are files, each optionally PREFIX=FILE; relative names are read from $SIGNOFF_DIR."""
    if not argv:
        print("usage: loopgain.py [PREFIX=]FILE ...", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    lines = []
    try:
        for argument in argv:
            prefix, _, name = argument.rpartition("=")
            figures = measure(*read(folder / name))
            for key, value in figures.items():
                label = f"{prefix}_{key}" if prefix else key
                lines.append(f"{label} = {value:.6g}")
    except LoopGainError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
