"""Unit counts a0, a1 and b of each sub-range that keep its guarded span inside the density limits."""
import numpy as np

from . import loop

DV_UNITS = 39
VBE_UNITS = 3


def candidates(front, guarded, low=0.1, high=0.9, centre=0.5):
    """(score, a0, a1, b, density at the guarded ends), best first.

    A candidate must keep the guarded span inside [low, high]. The score prefers a wide swing of
    density (fine resolution) centred on `centre`, so that a corner's shift keeps inside the limits.
    """
    ends = [np.interp(t, front["temp"], front["dv"]) for t in guarded], \
           [np.interp(t, front["temp"], front["vbe"]) for t in guarded]
    found = []
    for b in range(1, VBE_UNITS + 1):
        for a0 in range(1, DV_UNITS + 1):
            for a1 in range(0, a0):
                d = [loop.density(dv, vbe, a0, a1, b) for dv, vbe in zip(*ends)]
                if min(d) < low or max(d) > high:
                    continue
                swing = abs(d[1] - d[0])
                score = swing - 2 * abs(0.5 * (d[0] + d[1]) - centre)
                found.append((score, a0, a1, b, d))
    return sorted(found, key=lambda c: -c[0])
