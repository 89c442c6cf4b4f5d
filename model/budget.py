"""Error after trim with one mechanism at a time, in every mode."""
import dataclasses

import numpy as np

from . import chips as first, second

# mechanism name to the per-chip draws it keeps; the rest are set to the nominal chip's
MECHANISMS = {
    "VBE spread": {"chips": ("vbe_offset", "vbe_slope")},
    "delta-VBE ratio": {"chips": ("dv_offset", "dv_slope")},
    "capacitors": {"chips": ("group_caps", "vbe_caps", "cint"), "second": ("feed",)},
    "integrator drift": {"chips": ("drift",), "second": ("drift2",)},
    "comparator threshold": {"chips": ("threshold",)},
    "ota offsets": {"second": ("first_offset", "second_offset")},
    "kT/C noise": {"noise": True},
    "quantization": {},
    "process spread": {"spread": True},
}
ALL = "all"
MODES = ("first", "fast", "fine")


def only(drawn, kept):
    """A copy of the draws with every field outside `kept` taken from the nominal draw."""
    count = len(drawn.feed) if isinstance(drawn, second.Second) else len(drawn.cint)
    plain = second.nominal(count) if isinstance(drawn, second.Second) else first.nominal(count)
    unknown = set(kept) - {field.name for field in dataclasses.fields(drawn)}
    if unknown:
        raise ValueError(f"no draw named {', '.join(sorted(unknown))}")
    return dataclasses.replace(plain, **{name: getattr(drawn, name) for name in kept})


def nominal_draws(count):
    return first.nominal(count), second.nominal(count)


def worst(mode, population, second_drawn, fronts, tables, idle, levels, threshold, temps, noise_seed):
    """Each chip's worst error after the mode's own trim."""
    if mode == "first":
        found, _ = first.error_after_trim(population, fronts, tables["first"], idle, threshold, temps,
                                          noise_seed=noise_seed)
    else:
        found, _, _ = second.error_after_trim(population, second_drawn, fronts, tables[mode], levels, threshold,
                                              temps, mode, noise_seed=noise_seed)
    return found


def table(population, second_drawn, plain_fronts, spread_fronts, tables, idle, levels, threshold, temps,
          noise_seed=1):
    """Worst error after trim of every mode with each mechanism alone and with all of them.

    Returns mechanism name to mode to the worst over chips (C). Every row keeps the quantization of
    the count, of READING and of TRIM, which no model chip is without. The quantization row is the
    nominal chip alone: no mismatch, no noise, no spread, the decode of the project's constants.
    A mechanism of the second-order loop alone (the otas' offsets) has no entry (None) in the
    first-order mode.
    """
    count = len(population.cint)
    if len(second_drawn.feed) != count:
        raise ValueError(f"{len(second_drawn.feed)} second-order draws for {count} chips")
    result = {}
    for name, parts in list(MECHANISMS.items()) + [(ALL, None)]:
        if parts is None:
            chips_now, second_now, fronts, seed = population, second_drawn, spread_fronts, noise_seed
        else:
            size = 1 if not parts else count
            chips_now, second_now = nominal_draws(size)
            if parts.get("chips"):
                chips_now = only(population, parts["chips"])
            if parts.get("second"):
                second_now = only(second_drawn, parts["second"])
            fronts = spread_fronts if parts.get("spread") else plain_fronts
            seed = noise_seed if parts.get("noise") else None
        result[name] = {}
        for mode in MODES:
            if mode == "first" and parts is not None and parts.get("second") and not parts.get("chips"):
                result[name][mode] = None
                continue
            result[name][mode] = float(worst(mode, chips_now, second_now, fronts, tables, idle, levels, threshold,
                                             temps, seed).max())
    return result
