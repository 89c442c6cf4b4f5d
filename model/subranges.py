"""Sub-range table of the converter, shared by the model and the controller's constants."""
import tomllib
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
TABLE = HERE / "subranges.toml"
THRESHOLDS = HERE / "thresholds.toml"
NAMES = ("L", "M", "H")


@dataclass(frozen=True)
class Subrange:
    name: str
    index: int
    a0: int
    a1: int
    b: int
    core: tuple
    guarded: tuple
    core_low: int = 0      # counts, from the model at the typical corner
    core_high: int = 0


@dataclass(frozen=True)
class Table:
    window_low: int
    window_high: int
    ranges: tuple
    decode: dict          # range name to (c0, c1, c2) of T = c0 + c1 N + c2 N^2
    fixed: dict = None    # range name to the controller's integer decode constants

    def __getitem__(self, name):
        return self.ranges[NAMES.index(name)]


def load(table=TABLE, thresholds=THRESHOLDS):
    raw = tomllib.loads(Path(table).read_text())
    counts = tomllib.loads(Path(thresholds).read_text()) if thresholds and Path(thresholds).exists() else {}
    ranges = []
    for index, name in enumerate(NAMES):
        entry = raw[name]
        limits = counts.get(name, {})
        ranges.append(Subrange(name, index, int(entry["a0"]), int(entry["a1"]), int(entry["b"]),
                               tuple(entry["core"]), tuple(entry["guarded"]),
                               int(limits.get("core_low", 0)), int(limits.get("core_high", 0))))
    decode = {name: tuple(counts[name]["decode"]) for name in NAMES if "decode" in counts.get(name, {})}
    fixed = {name: tuple(int(k) for k in counts[name]["decode_fixed"])
             for name in NAMES if "decode_fixed" in counts.get(name, {})}
    return Table(int(raw["window"]["low"]), int(raw["window"]["high"]), tuple(ranges), decode, fixed)


def load_mode(mode, table=TABLE, thresholds=THRESHOLDS):
    """The table of a second-order mode ("fast" or "fine"): window, cores and decode in R."""
    plain = load(table, thresholds=None)
    try:
        entry = tomllib.loads(Path(thresholds).read_text())[mode]
        ranges = tuple(Subrange(r.name, r.index, r.a0, r.a1, r.b, r.core, r.guarded,
                                int(entry[r.name]["core_low"]), int(entry[r.name]["core_high"]))
                       for r in plain.ranges)
        decode = {name: tuple(float(c) for c in entry[name]["decode"]) for name in NAMES}
        fixed = {name: tuple(int(k) for k in entry[name]["decode_fixed"]) for name in NAMES}
        window = int(entry["window_low"]), int(entry["window_high"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{thresholds}: no complete {mode} mode ({error!r})") from error
    if any(len(k) != 3 for k in list(decode.values()) + list(fixed.values())):
        raise ValueError(f"{thresholds}: the {mode} mode needs three decode constants a sub-range")
    return Table(window[0], window[1], ranges, decode, fixed)
