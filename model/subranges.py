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
