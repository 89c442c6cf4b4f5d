import re

import numpy as np
import pytest

from model import decode, loop2, subranges
from runners import params


def synthetic_result():
    table = subranges.load(thresholds=None)
    temps = np.arange(-25.0, 66.0, 1.0)
    kelvin = temps + 273.15
    front = {"temp": temps, "dv": 8.617e-5 * kelvin * np.log(8), "vbe": 1.22 - 1.93e-3 * kelvin}
    fronts = {name: front for name in subranges.NAMES}
    modes = {mode: decode.thresholds_r(table, fronts, cycles) for mode, cycles in loop2.CYCLES.items()}
    return table, decode.thresholds(table, fronts, -0.7e-3), modes


def test_header_holds_every_mode_macro(tmp_path):
    table, result, modes = synthetic_result()
    path = tmp_path / "thermo_subranges.svh"
    params.write_header(path, table, result, modes)
    text = path.read_text()
    plain = tmp_path / "plain.svh"
    params.write_header(plain, table, result, {})
    # mode 0's lines come first and are the same with or without the modes
    assert text.startswith(plain.read_text())
    for suffix, mode in (("FAST", "fast"), ("FINE", "fine")):
        assert f"`define WINDOW_LOW_{suffix} 14'd{modes[mode]['window_low']}\n" in text
        for name in subranges.NAMES:
            entry = modes[mode][name]
            assert f"`define SUBRANGE_{name}_CORE_HIGH_{suffix} 14'd{entry['core_high']}\n" in text
            for index, constant in enumerate(entry["decode_fixed"]):
                literal = f"(-48'sd{-constant})" if constant < 0 else f"(48'sd{constant})"
                assert f"`define SUBRANGE_{name}_K{index}_{suffix} {literal}\n" in text
    assert len(re.findall(r"_(FAST|FINE) ", text)) == 2 * (2 + 3 * 5)


def test_toml_loads_back_for_each_mode(tmp_path):
    table, result, modes = synthetic_result()
    path = tmp_path / "thresholds.toml"
    params.write_toml(path, table, result, modes)
    for mode in loop2.CYCLES:
        loaded = subranges.load_mode(mode, thresholds=path)
        assert loaded.window_high == modes[mode]["window_high"]
        assert loaded.fixed["H"] == tuple(modes[mode]["H"]["decode_fixed"])
        assert loaded["L"].core_low == modes[mode]["L"]["core_low"]
    first = subranges.load(thresholds=path)
    assert first["M"].core_low == result["M"]["core_low"] and first.fixed["M"] == tuple(result["M"]["decode_fixed"])


@pytest.mark.parametrize("constant, literal", [(5, "(48'sd5)"), (-5, "(-48'sd5)"), (0, "(48'sd0)")])
def test_signed_literals(constant, literal):
    assert params.signed(48, constant) == literal


def test_first_order_constants_are_kept_from_the_committed_file(tmp_path):
    path = tmp_path / "thresholds.toml"
    entries = []
    for index, name in enumerate(("L", "M", "H")):
        entries.append(f"[{name}]\ncore_low = {30 + index}\ncore_high = {100 + index}\n"
                       f"guarded_counts = [20.5, 110.25]\ndecode = [-4.5, 0.33, 0.0005]\n"
                       f"decode_fixed = [{-1000 - index}, 2000, 3]\n")
    path.write_text("\n".join(entries) + "\n[fast]\nwindow_low = 50\n")
    kept = params.kept_first_order(path)
    assert kept["H"]["core_low"] == 32 and kept["H"]["decode_fixed"] == [-1002, 2000, 3]
    assert kept["L"]["core_high"] == 100 and kept["M"]["guarded_counts"] == [20.5, 110.25]


def test_first_order_constants_missing_from_the_file_fail(tmp_path):
    path = tmp_path / "thresholds.toml"
    path.write_text("[L]\ncore_low = 30\n")
    with pytest.raises(ValueError):
        params.kept_first_order(path)
