#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

TOLERANCE = 1e-3  # share of the final value
FINAL_SHARE = 0.2  # tail of the run after the edge that gives the final value


class SettlingError(ValueError):
    pass


def read_waveform(path):
    """Time, current and enable columns of a two-vector wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SettlingError(f"unreadable waveform file {path}: {error}") from error
    if data.shape[1] != 4 or data.shape[0] < 10:
        raise SettlingError(f"{path} holds {data.shape} values, expected rows of time, current, time, enable")
    if not np.all(np.isfinite(data)):
        raise SettlingError(f"{path} holds values that are not finite")
    time, current, time_enable, enable = data.T
    if not np.array_equal(time, time_enable) or np.any(np.diff(time) <= 0):
        raise SettlingError(f"{path} has a time axis that is not shared or not increasing")
    return time, current, enable


def rising_edge(time, enable):
    """Time at which enable first rises through half its swing."""
    low, high = enable.min(), enable.max()
    if high - low < 0.1:
        raise SettlingError("enable never switches")
    half = 0.5 * (low + high)
    above = enable >= half
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rising) == 0:
        raise SettlingError("enable has no rising edge")
    index = rising[0]
    share = (half - enable[index]) / (enable[index + 1] - enable[index])
    return time[index] + share * (time[index + 1] - time[index])


def settling_time(time, current, enable, tolerance=TOLERANCE, final_share=FINAL_SHARE):
    """Seconds from the enable edge until the current stays within tolerance of its final value."""
    edge = rising_edge(time, enable)
    final_start = time[-1] - final_share * (time[-1] - edge)
    final = np.mean(current[time >= final_start])
    if final == 0:
        raise SettlingError("final current is zero")
    band = tolerance * abs(final)

    after = time > edge
    outside = np.nonzero(after & (np.abs(current - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] >= final_start:
        raise SettlingError("current does not settle before the end of the run")
    return time[last + 1] - edge


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "wakeup.dat"
    else:
        sys.exit("settling: give the waveform file or set SIGNOFF_DIR")
    try:
        seconds = settling_time(*read_waveform(path))
    except SettlingError as error:
        sys.exit(f"settling: {error}")
    print(f"time_us = {seconds * 1e6:.4f}")


if __name__ == "__main__":
    main(sys.argv)
