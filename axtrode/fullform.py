"""The committed record of every row's full form (spec/characterization.yaml, issue 42).

CI holds each row in its short form (the CI corners, the CI Monte Carlo samples, and where a row
says so a shorter `ci` form, `ci_views` or no CI at all: spec.Row.short_in_ci); `make
characterize` holds the full form (all 45 corners, 200 samples, both views) and writes what it
measured here: per row and view each figure's corner, value and verdict, the run (command, commit,
date, wall time, its longest jobs) and two digests (axtrode/digest.py): the design's inputs and the
row's own full form. The unmet list reads it in CI:

- a row whose full form the record does not hold on the current design (no entry, another design
  or row digest, or corners it never measured) is a line "full form not held on this design";
- a recorded figure that fails (outside the limit, or unmeasured) is a line "full-form miss", and
  like any failing figure CI fails on it unless spec/unmet.yaml records it.

A row held at the layout alone (sign-off, coupling) has no full form beyond what CI holds.
"""
from __future__ import annotations

import datetime
import fcntl
import subprocess
from pathlib import Path

import yaml

from . import digest, spec
from .paths import ROOT, SPEC

RECORD_FILE = SPEC / "characterization.yaml"
HEADER = """\
# The full form of each row as `make characterize` measured it (axtrode/fullform.py; issue 42).
# Written by `python -m axtrode.characterize` (never by hand): per row and view the value of each
# figure by corner (null: unmeasured, its error under `errors`), the corners that fail, the run
# that made them (`runs`: command, commit, date, wall time, longest jobs) and the digests of the
# design's inputs and of the row's full form (axtrode/digest.py). The unmet list (axtrode/unmet.py)
# prints a row whose full form this does not hold on the current design, and every failing figure.
"""


class RecordError(ValueError):
    pass


def has_full_form(row) -> bool:
    """Does the full run hold more of `row` than the layout? (rows at the layout alone: no)"""
    return any(c != "layout" for c in row.corners)


def full_figures(row) -> list[tuple[str, str]]:
    """(view, corner) of every figure the row's full form holds."""
    return [(v, c) for v in row.views_in("full") for c in row.required_corners("full")]


# ---------------------------------------------------------------- read
def load(path: Path | str = RECORD_FILE) -> dict:
    """{'runs': [...], 'rows': {key: entry}}; a missing file is an empty record (every row not
    held), a malformed one an error naming the file and the field."""
    path = Path(path)
    if not path.is_file():
        return {"runs": [], "rows": {}}
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise RecordError(f"{path}: cannot read the characterization record: {e}") from e
    if not isinstance(data, dict) or not isinstance(data.get("runs"), list) or not isinstance(data.get("rows"), dict):
        raise RecordError(f"{path}: needs 'runs' (a list) and 'rows' (a mapping of block/parameter to entries)")
    ids = set()
    for i, r in enumerate(data["runs"]):
        where = f"{path}: runs[{i}]"
        if not isinstance(r, dict):
            raise RecordError(f"{where}: not a mapping")
        for k in ("id", "command", "commit", "date", "design"):
            if not str(r.get(k, "")).strip():
                raise RecordError(f"{where}: field '{k}': missing")
        ids.add(r["id"])
    for key, e in data["rows"].items():
        where = f"{path}: rows.{key}"
        if not isinstance(e, dict) or not isinstance(e.get("views"), dict):
            raise RecordError(f"{where}: needs 'row' (digest) and 'views'")
        if not str(e.get("row", "")).strip():
            raise RecordError(f"{where}: field 'row': the row's full-form digest")
        for v, ve in e["views"].items():
            w = f"{where}.views.{v}"
            if not isinstance(ve, dict) or not isinstance(ve.get("values"), dict):
                raise RecordError(f"{w}: needs 'values' (corner: value)")
            if ve.get("run") not in ids:
                raise RecordError(f"{w}: field 'run': {ve.get('run')!r} is not a run of 'runs'")
            if not str(ve.get("design", "")).strip():
                raise RecordError(f"{w}: field 'design': the design digest the figures were made on")
            for c, val in ve["values"].items():
                if val is not None and (isinstance(val, bool) or not isinstance(val, (int, float))):
                    raise RecordError(f"{w}.values.{c}: a number or null, got {val!r}")
            fail = ve.get("fail", [])
            if not isinstance(fail, list) or not set(fail) <= set(ve["values"]):
                raise RecordError(f"{w}: field 'fail': a list of the corners of 'values' that fail")
    return data


def lines(rows, record: dict, design: str, row_digests: dict) -> list[dict]:
    """The unmet list's full-form lines: {key, block, parameter, view, corner, value, unit, kind,
    held (False: not held on this design), error}."""
    out = []
    for r in rows:
        if not has_full_form(r):
            continue
        key = f"{r.block}/{r.parameter}"
        e = record["rows"].get(key)
        want = full_figures(r)
        views = list(dict.fromkeys(v for v, _ in want))
        base = {"key": key, "block": r.block, "parameter": r.parameter, "unit": r.unit,
                "limit_min": r.limit_min, "limit_max": r.limit_max, "brief": r.brief_text}
        why = None
        if e is None:
            why = "no record (make characterize)"
        elif e.get("row") != row_digests.get(r.key):
            why = f"recorded for another form of the row (row digest {e.get('row')}, now {row_digests.get(r.key)})"
        if why:
            out.append(dict(base, view=",".join(views), corner="full", value=None, held=False,
                            error=f"full form not held on this design: {why}"))
            continue
        for v in views:
            ve = e["views"].get(v)
            corners = [c for vv, c in want if vv == v]
            if ve is None or ve.get("design") != design:
                why = ("no record of this view" if ve is None else
                       f"recorded on design {ve.get('design')}, this design is {design}")
                out.append(dict(base, view=v, corner="full", value=None, held=False,
                                error=f"full form not held on this design: {why}"))
                continue
            lacking = [c for c in corners if c not in ve["values"]]
            if lacking:
                out.append(dict(base, view=v, corner="full", value=None, held=False,
                                error=f"full form not held on this design: {len(lacking)} of {len(corners)} "
                                      f"corners never measured ({', '.join(lacking[:4])}{', ...' if len(lacking) > 4 else ''})"))
            for c in corners:
                if c in ve["values"] and c in ve.get("fail", []):
                    err = (ve.get("errors") or {}).get(c)
                    out.append(dict(base, view=v, corner=c, value=ve["values"][c], held=True,
                                    error=f"full-form miss (run {ve['run']})" + (f": {err}" if err else "")))
    return out


# ---------------------------------------------------------------- write
def _git(*args) -> str:
    try:
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise RecordError(f"git {' '.join(args)} failed: {e}") from e


def stamp(command: str) -> dict:
    """What a characterization is made from, taken when it starts: the command, the commit (with
    '+dirty' when a design input differs from it), the date and the digests."""
    dirty = _git("status", "--porcelain", "--", *digest.DESIGN_INPUTS, "spec/spec.yaml", "spec/corners.yaml")
    return {"command": command, "commit": _git("rev-parse", "--short", "HEAD") + ("+dirty" if dirty else ""),
            "date": datetime.date.today().isoformat(), "design": digest.design(),
            "rows": {f"{b}/{p}": d for (b, p), d in digest.rows().items()}}


def merge(record: dict, run: dict, rows, recs) -> dict:
    """The record with the figures of one characterization (`recs`, the results contract; `run`,
    its stamp) merged in: a (row, view) this run measured takes this run's figures, added to an
    entry made on the same design and row form (a subset run adds corners), else replacing it."""
    rid = max([r["id"] for r in record["runs"]] + [0]) + 1
    row_ds = run.get("rows") or {}
    by = {}
    for x in recs:
        by.setdefault((x["block"], x["parameter"], x["view"]), {})[x["corner"]] = x
    used = False
    for r in rows:
        if not has_full_form(r):
            continue
        key = f"{r.block}/{r.parameter}"
        wanted = set(r.required_corners("full"))
        got_by_view = {v: {c: x for c, x in by.get((r.block, r.parameter, v), {}).items() if c in wanted}
                       for v in r.views_in("full")}
        if not any(got_by_view.values()):
            continue
        if key not in row_ds:
            raise RecordError(f"the characterization's stamp has no digest of row {key}")
        e = record["rows"].get(key)
        if e is None or e.get("row") != row_ds[key]:
            e = {"row": row_ds[key], "views": {}}
        for v, got in got_by_view.items():
            if not got:
                continue
            used = True
            ve = e["views"].get(v)
            if ve is None or ve.get("design") != run["design"]:
                ve = {"values": {}, "fail": [], "errors": {}}
            values, fail, errs = dict(ve["values"]), set(ve.get("fail", [])), dict(ve.get("errors") or {})
            for c, x in got.items():
                values[c] = x.get("value")
                fail.discard(c)
                errs.pop(c, None)
                if x.get("error") is not None or not r.holds(x.get("value")):
                    fail.add(c)
                if x.get("error") is not None:
                    errs[c] = str(x["error"])[:200]
            e["views"][v] = {"run": rid, "design": run["design"], "values": dict(sorted(values.items())),
                             "fail": sorted(fail), **({"errors": dict(sorted(errs.items()))} if errs else {})}
        record["rows"][key] = e
    if used:
        record["runs"].append({k: v for k, v in run.items() if k != "rows"} | {"id": rid})
    return record


def dump(record: dict, path: Path | str = RECORD_FILE) -> None:
    path = Path(path)
    live = {ve["run"] for e in record["rows"].values() for ve in e["views"].values()}
    record = {"runs": [r for r in record["runs"] if r["id"] in live], "rows": dict(sorted(record["rows"].items()))}
    text = HEADER + yaml.safe_dump(record, sort_keys=False, width=200, default_flow_style=None)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def record_run(stamp_: dict, recs, rows=None, path: Path | str = RECORD_FILE, **run_extra) -> dict:
    """Merge one characterization's figures (made from `stamp_`) into the committed record."""
    rows = rows if rows is not None else spec.load()
    path = Path(path)
    # two characterizations that end together each read, merge and write: one at a time
    with open(path.with_name(path.name + ".lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        rec = merge(load(path), dict(stamp_, **run_extra), rows, recs)
        dump(rec, path)
    return rec
