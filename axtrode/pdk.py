"""Device facts read from the kit's own files (never retyped): MIM cap per area, mismatch
coefficients, and small ngspice measurements of what the model files only imply
(flicker noise, junction and subthreshold leakage)."""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from .paths import kit_model_lib


class KitError(RuntimeError):
    pass


def _continuous() -> Path:
    return kit_model_lib().parent / "continuous"


_PARAM = r"^\s*(?:\.param|\+)\s*{name}\s*=\s*\{{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


@lru_cache(maxsize=None)
def param(name: str, files=("models_global.spice", "parameters_cap_nom.spice", "parameters_fet_tt.spice")) -> float:
    """The nominal value of a `.param name = value` line in the combined library."""
    rx = re.compile(_PARAM.format(name=re.escape(name)), re.M)
    for f in files:
        p = _continuous() / f
        m = rx.search(p.read_text()) if p.is_file() else None
        if m:
            return float(m.group(1))
    raise KitError(f"parameter {name!r} not found in {_continuous()} ({', '.join(files)})")


def mim_ca_fF_per_um2() -> float:
    """cap_mim_m3_1 area capacitance: sw_cap_mim_ca (F/um^2 with the kit's scale), in fF/um^2."""
    return param("sw_cap_mim_ca") * 1e15


def mim_dw_um() -> float:
    """Drawn-to-effective growth of each MIM side (sw_cap_mim_dw, m -> um)."""
    return param("sw_cap_mim_dw") * 1e6


def mim_cap_fF(w: float, l: float) -> float:
    """The model's own formula: C = ca * (w + dw) * (l + dw)."""
    dw = mim_dw_um()
    return mim_ca_fF_per_um2() * (w + dw) * (l + dw)


def mim_mismatch_pct_um() -> float:
    """sigma(dC/C) * sqrt(area): sw_mm_cmim, as % * um."""
    return param("sw_mm_cmim") * 100


def avt_mV_um(device: str) -> float:
    """Per-device threshold mismatch sigma(Vt)*sqrt(W*L) in mV*um (sw_mm_vth0_<device>).
    A pair's difference has sqrt(2) times this."""
    return param(f"sw_mm_vth0_sky130_fd_pr__{device}") * 1e3
