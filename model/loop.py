"""First-order incremental charge-balance loop, cycle by cycle."""


def density(dv, vbe, a0, a1, b):
    """Share of ones that balances the charge: D = (a0 dV - b VBE) / ((a0 - a1) dV)."""
    return (a0 * dv - b * vbe) / ((a0 - a1) * dv)


def convert(dv, vbe, a0, a1, b, cu_over_cint, start=0.0, step=0.0, threshold=0.0, cycles=128):
    """Count of ones in one conversion.

    The integrator output u (volts from VCM) starts at the reset level `start`. Each cycle it moves
    by (a dV - b VBE) Cu/Cint plus `step`, the drift with no input, where a is a1 after a one and a0
    otherwise. The comparator gives a one when u exceeds `threshold`.
    """
    u = start
    one = False
    ones = 0
    for _ in range(cycles):
        a = a1 if one else a0
        u += (a * dv - b * vbe) * cu_over_cint + step
        one = u > threshold
        ones += one
    return ones

