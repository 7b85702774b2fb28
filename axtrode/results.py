"""The results contract: every bench and sign-off run writes one JSON list of records.

A record: {block, parameter, view, corner, value, unit, [error], [detail]}. value None
means the measurement was attempted and failed (non-convergence, missing .meas, tool
error): `make check` counts it as a FAIL, never a skip.
"""
from __future__ import annotations

import json
import math
import os
import tempfile
from pathlib import Path

from .paths import RESULTS

KEYS = ("block", "parameter", "view", "corner", "value", "unit")


def record(block, parameter, view, corner, value, unit, error=None, **detail) -> dict:
    if value is not None:
        value = float(value)
        if not math.isfinite(value):
            value, error = None, error or "non-finite measurement"
    r = {"block": block, "parameter": parameter, "view": view, "corner": corner,
         "value": value, "unit": unit}
    if error:
        r["error"] = str(error)
    if detail:
        r["detail"] = detail
    return r


def write(run: str, records: list[dict], folder: Path = None) -> Path:
    """Write atomically: a run that dies half-way leaves the previous file untouched."""
    folder = Path(folder or RESULTS)
    folder.mkdir(parents=True, exist_ok=True)
    for r in records:
        missing = [k for k in KEYS if k not in r]
        if missing:
            raise ValueError(f"result record for run {run!r} lacks {missing}: {r}")
    dest = folder / f"{run}.json"
    fd, tmp = tempfile.mkstemp(dir=folder, prefix=f".{run}.", suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        json.dump(records, f, indent=1)
    os.replace(tmp, dest)
    return dest


def read_all(folder: Path = None) -> list[dict]:
    folder = Path(folder or RESULTS)
    out = []
    for p in sorted(folder.glob("*.json")):
        try:
            data = json.loads(p.read_text())
        except json.JSONDecodeError as e:
            raise ValueError(f"{p}: unreadable results file: {e}") from e
        if not isinstance(data, list):
            raise ValueError(f"{p}: results file must hold a list of records")
        for r in data:
            r.setdefault("source", p.name)
        out += data
    return out
