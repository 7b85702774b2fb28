"""Corner set loader: spec/corners.yaml is the one place corners are defined."""
from __future__ import annotations

import copy
import os
from dataclasses import dataclass
from itertools import product

import yaml

from .paths import SPEC

CORNERS_FILE = SPEC / "corners.yaml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float

    @property
    def name(self) -> str:
        return corner_name(self.process, self.temp, self.vdd)

    def lib_section(self, mismatch: bool = False) -> str:
        return self.process + ("_mm" if mismatch else "")


def corner_name(process: str, temp: float, vdd: float) -> str:
    return f"{process}_{int(round(temp))}C_{vdd:.1f}".replace(".", "v")


_READ: dict = {}


def _read(path) -> dict:
    """The parsed file, read again only when its size or mtime changed (every row's corners are
    asked for many times per command); each caller gets its own copy."""
    st = os.stat(path)
    key = (str(path), st.st_mtime_ns, st.st_size)
    if key not in _READ:
        with open(path) as f:
            _READ[key] = yaml.safe_load(f)
    return copy.deepcopy(_READ[key])


def _load(path=CORNERS_FILE) -> dict:
    try:
        data = _read(path)
    except (OSError, yaml.YAMLError) as e:
        raise CornerError(f"{path}: cannot read corner file: {e}") from e
    if not isinstance(data, dict):
        raise CornerError(f"{path}: must map the corner set's fields (process, ci, monte_carlo, ...)")
    for key in ("process", "temperature_C", "supply_V", "ci", "monte_carlo"):
        if key not in data:
            raise CornerError(f"{path}: missing field '{key}'")
    for p in data["process"]:
        if p not in PROCESSES:
            raise CornerError(f"{path}: field 'process': unknown model corner '{p}' (kit has {PROCESSES})")
    return data


def _named(path, data, field) -> list[Corner]:
    """The corners of a {name: {process, temp, vdd}} mapping, each name checked against its conditions."""
    table = data.get(field)
    if not isinstance(table, dict) or not table:
        raise CornerError(f"{path}: field '{field}': a mapping of corner names to {{process, temp, vdd}}")
    out = []
    for name, c in table.items():
        if not isinstance(c, dict) or c.get("process") not in PROCESSES:
            raise CornerError(f"{path}: {field}.{name}.process: unknown model corner "
                              f"{c.get('process') if isinstance(c, dict) else c!r}")
        try:
            corner = Corner(c["process"], float(c["temp"]), float(c["vdd"]))
        except (KeyError, TypeError, ValueError) as e:
            raise CornerError(f"{path}: {field}.{name}: needs numeric temp and vdd ({e})") from e
        if corner.name != name:
            raise CornerError(f"{path}: {field}.{name}: name does not match its conditions ({corner.name})")
        out.append(corner)
    return out


def ci_corners(path=CORNERS_FILE) -> list[Corner]:
    return _named(path, _load(path), "ci")


def lamp_corners(path=CORNERS_FILE) -> list[Corner]:
    """The isothermal-amplification (LAMP) chamber corners of the 10-minute hold row (issue 36):
    not in the 45-corner set, held by `make characterize` only."""
    return _named(path, _load(path), "lamp")


def full_corners(path=CORNERS_FILE) -> list[Corner]:
    data = _load(path)
    return [Corner(p, float(t), float(v))
            for p, t, v in product(data["process"], data["temperature_C"], data["supply_V"])]


def by_name(name: str, path=CORNERS_FILE) -> Corner:
    for c in ci_corners(path) + full_corners(path) + lamp_corners(path):
        if c.name == name:
            return c
    raise CornerError(f"{path}: no corner named {name!r}")


def monte_carlo(path=CORNERS_FILE) -> dict:
    return _load(path)["monte_carlo"]


# `make characterize` runs one (bench, view, corner) job per process: it restricts the corner
# lists the benches draw from to that one corner ("mc_<corner>" = the bench's Monte Carlo only).
_ONLY: set | None = None


def only(names) -> None:
    global _ONLY
    _ONLY = set(names) if names is not None else None


def for_mode(mode: str) -> list[Corner]:
    """The corners a bench runs in `mode` (ci: the CI set; full: all 45), as restricted by only()."""
    cs = ci_corners() if mode == "ci" else full_corners()
    return [c for c in cs if _ONLY is None or c.name in _ONLY]


def wanted(name: str) -> bool:
    return _ONLY is None or name in _ONLY


def mc_wanted(names=None) -> bool:
    """Is any of the Monte Carlo corners `names` (default: the main MC corner) wanted?"""
    names = names or [monte_carlo()["corner"]]
    return _ONLY is None or any("mc_" + n in _ONLY for n in names)


def mismatch_corners(mode: str = "ci", path=CORNERS_FILE) -> list[str]:
    """The corners of a row held at every process section's *_mm twin (the buffer offset): in the
    full run each of monte_carlo.mismatch_corners (a section at its worst temperature) at every
    supply of monte_carlo.mismatch_supplies; in CI monte_carlo.mismatch_ci (each section at its
    worst supply, by the sweep written beside it), or the 3.3 V list when it names none."""
    mc = monte_carlo(path)
    base = [by_name(n, path) for n in mc["mismatch_corners"]]
    sup = mc.get("mismatch_supplies") or []
    full = list(dict.fromkeys([c.name for c in base] +
                              [corner_name(c.process, c.temp, float(v)) for c in base for v in sup]))
    for n in full:
        by_name(n, path)      # a supply outside supply_V is an error naming the corner
    if mode == "full":
        return full
    ci = mc.get("mismatch_ci")
    if not ci:
        return [c.name for c in base]
    bad = [n for n in ci if n not in full]
    if bad:
        raise CornerError(f"{path}: field 'monte_carlo.mismatch_ci': {bad} not among the mismatch corners at "
                          f"the mismatch supplies")
    return list(ci)
