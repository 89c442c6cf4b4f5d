"""Coefficients read from the kit's model files: mismatch and the corner span of sheet resistances."""
import os
import re
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")

GLOBAL = KIT / "libs.tech/combined/continuous/models_global.spice"
BIPOLAR = KIT / "libs.tech/combined/continuous/models_bjt.spice"


def parameter(name, path=GLOBAL):
    """A `name = value` parameter of the kit's model files, as a float."""
    match = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE]+)", Path(path).read_text())
    if not match:
        raise KeyError(f"{name} not found in {path}")
    return float(match.group(1))


def pfet_vth_sigma(width, length):
    """Threshold mismatch of one pfet_01v8, in volts (Pelgrom's law with the kit's coefficient)."""
    return parameter("sw_mm_vth0_sky130_fd_pr__pfet_01v8") / (width * length) ** 0.5


def mim_sigma(width, length):
    """Relative capacitance mismatch of one cap_mim_m3_1."""
    return parameter("sw_mm_cmim") / (width * length) ** 0.5


def pnp_is_sigma():
    """Relative saturation-current mismatch of one pnp_05v5_W3p40L3p40."""
    text = BIPOLAR.read_text()
    block = text[text.index(".subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40"):]
    scale = float(re.search(r"mm_is = \{([0-9.]+)\*", block).group(1))
    return scale * parameter("sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is")


RESISTOR_CORNERS = KIT / "libs.tech/combined/continuous"


def sheet_span(name, folder=RESISTOR_CORNERS):
    """Nominal, high-corner and low-corner value of a sheet-resistance parameter of the kit."""
    values = {}
    for corner in ("nom", "high", "low"):
        path = Path(folder) / f"parameters_res_{corner}.spice"
        match = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                          Path(path).read_text(), re.M)
        if not match:
            raise KeyError(f"{name} not found in {path}")
        values[corner] = float(match.group(1)) + float(match.group(2))
    return values["nom"], values["high"], values["low"]
