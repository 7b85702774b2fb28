"""The specification table as data (spec/spec.yaml), validated on load.

A malformed table stops with an error naming the file, the row and the field; nothing
downstream (check, datasheet) runs on a table that failed to load.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .corners import CornerError, by_name, ci_corners, full_corners, lamp_corners, mismatch_corners, monte_carlo
from .paths import SPEC

SPEC_FILE = SPEC / "spec.yaml"
UNITS = {"nA", "uA", "mA", "V", "mV", "uV", "mV/s", "mVrms", "uVrms", "%", "deg", "dB",
         "Hz", "kHz", "MHz", "us", "ms", "s", "um", "um2", "fF", "pF", "count", "mV/pH", "ratio",
         "uV/C"}
VIEWS = {"schematic", "extracted", "layout"}
BRIEF_ROWS = range(1, 9)      # the brief's eight rows; every one must stay in the table
REQUIRED = ("block", "parameter", "unit", "brief", "limit", "conditions", "bench", "views",
            "corners", "revised")


class SpecError(ValueError):
    pass


@dataclass
class Row:
    block: str
    parameter: str
    unit: str
    brief: dict
    limit_min: float | None
    limit_max: float | None
    conditions: str
    bench: str
    views: list
    corners: list
    revised: dict | None
    extra: dict = field(default_factory=dict)

    @property
    def key(self):
        return (self.block, self.parameter)

    @property
    def brief_text(self) -> str:
        return self.brief.get("text") or f"(added: {self.brief.get('added')})"

    def holds(self, value) -> bool:
        if value is None:
            return False
        if self.limit_min is not None and value < self.limit_min:
            return False
        if self.limit_max is not None and value > self.limit_max:
            return False
        return True

    def margin(self, value):
        """Distance to the nearest limit, positive when inside (same unit)."""
        if value is None:
            return None
        m = [value - self.limit_min] if self.limit_min is not None else []
        m += [self.limit_max - value] if self.limit_max is not None else []
        return min(m) if m else None

    @property
    def ci_form(self) -> dict:
        """The row's CI form (`ci:` in spec/spec.yaml): what CI holds of it where that is shorter
        than the full run's form: `corners` (corner names or sets, as `corners`), `samples` (the
        Monte Carlo samples CI draws, the first of the full run's), `why`. {} when CI holds the
        row at the CI corner set and the CI samples of spec/corners.yaml."""
        return dict(self.extra.get("ci") or {})

    def short_in_ci(self) -> bool:
        """Does CI hold less of this row than its own conditions name (a `ci` form, `ci_views`, or
        a mode CI does not run)? Its full form is then held by make characterize alone."""
        return bool(self.ci_form or self.extra.get("ci_views") or "ci" not in self.extra.get("modes", ("ci", "full")))

    def ci_samples(self, default: int) -> int:
        """The Monte Carlo samples CI draws for this row: its `ci.samples`, else `default`."""
        return int(self.ci_form.get("samples", default))

    def forms(self) -> dict:
        """{'ci': text, 'full': text}: what CI holds of the row and what make characterize holds
        (views, corners, Monte Carlo samples), from the row and spec/corners.yaml; equal texts when
        the two hold the same."""
        mc = monte_carlo()

        def text(mode):
            vs = self.views_in(mode)
            if not vs:
                return "not held"
            cs = self.required_corners(mode)
            plain = [c for c in cs if not c.startswith("mc_")]
            mcs = [c for c in cs if c.startswith("mc_")]
            n = (self.ci_samples(int(mc.get("offset_ci_samples", mc["ci_samples"]) if "mismatch" in self.corners
                                     else mc["ci_samples"])) if mode == "ci" else int(mc["full_samples"]))
            parts = [", ".join(vs)]
            if plain:
                parts.append(f"{len(plain)} corners" if len(plain) > 4 else ", ".join(plain))
            if mcs:
                parts.append(f"Monte Carlo {n} samples at " + ", ".join(c[3:] for c in mcs))
            return "; ".join(parts)
        return {"ci": text("ci"), "full": text("full")}

    def views_in(self, mode: str = "ci") -> list:
        """The views a mode holds the row at: all of `views`, except that CI holds a row with
        `ci_views` (a Monte Carlo too long for CI on the extracted view) at those only."""
        if mode not in self.extra.get("modes", ("ci", "full")):
            return []                 # a row `make characterize` alone holds (its `modes`)
        if mode == "ci" and self.extra.get("ci_views"):
            return list(self.extra["ci_views"])
        return list(self.views)

    def required_corners(self, mode: str = "ci") -> list[str]:
        """Corner names at which this row must have a measurement in `mode` (ci or full)."""
        names = []
        form = self.ci_form.get("corners") if mode == "ci" else None
        for c in form or self.corners:
            if c == "ci":
                names += [k.name for k in ci_corners()]
            elif c == "full":
                names += [k.name for k in (full_corners() if mode == "full" else ci_corners())]
            elif c == "mc":
                names.append("mc_" + monte_carlo()["corner"])
            elif c == "mismatch":      # every process section's *_mm twin (corners.yaml)
                names += ["mc_" + k for k in mismatch_corners(mode)]
            elif c == "mc_drift":   # the hold-drift Monte Carlo corners (spec/corners.yaml)
                names += ["mc_" + n for n in monte_carlo()["drift_corners"]]
            elif c == "mc_lamp":    # the LAMP chamber corners' Monte Carlo (spec/corners.yaml lamp)
                names += ["mc_" + k.name for k in lamp_corners()]
            else:
                names.append(c)
        if form:
            return list(dict.fromkeys(names))
        if mode == "full" and "ci" in self.corners:
            names += [k.name for k in full_corners()]
        return list(dict.fromkeys(names))


def _num(path, where, name, v):
    if v is None:
        return None
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise SpecError(f"{path}: {where}: field '{name}' must be a number, got {v!r}")
    return float(v)


def load(path: Path | str = SPEC_FILE) -> list[Row]:
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SpecError(f"{path}: cannot read specification: {e}") from e
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), list):
        raise SpecError(f"{path}: no 'parameters' list")
    known_corners = None
    rows, seen, brief_seen = [], set(), set()
    for i, r in enumerate(data["parameters"]):
        where = f"row {i + 1} ({r.get('block', '?')}/{r.get('parameter', '?')})" if isinstance(r, dict) else f"row {i + 1}"
        if not isinstance(r, dict):
            raise SpecError(f"{path}: {where}: not a mapping")
        for k in REQUIRED:
            if k not in r:
                raise SpecError(f"{path}: {where}: missing field '{k}'")
        if r["unit"] not in UNITS:
            raise SpecError(f"{path}: {where}: field 'unit': unknown unit {r['unit']!r}")
        brief = r["brief"]
        if not isinstance(brief, dict) or not (brief.get("text") or brief.get("added")):
            raise SpecError(f"{path}: {where}: field 'brief': needs the brief's figure (text) or 'added: <reason>'")
        if "row" in brief:
            if brief["row"] not in BRIEF_ROWS:
                raise SpecError(f"{path}: {where}: field 'brief.row': {brief['row']!r} is not a brief row (1-8)")
            if not brief.get("text"):
                raise SpecError(f"{path}: {where}: field 'brief.text': missing brief figure")
            brief_seen.add(brief["row"])
        lim = r["limit"]
        if not isinstance(lim, dict) or not ({"min", "max"} & set(lim)):
            raise SpecError(f"{path}: {where}: field 'limit': needs min and/or max")
        lo, hi = _num(path, where, "limit.min", lim.get("min")), _num(path, where, "limit.max", lim.get("max"))
        if lo is not None and hi is not None and lo > hi:
            raise SpecError(f"{path}: {where}: field 'limit': min {lo} > max {hi}")
        # A limit other than the brief's own bound needs the written M1 revision.
        b_lo, b_hi = _num(path, where, "brief.min", brief.get("min")), _num(path, where, "brief.max", brief.get("max"))
        differs = "row" in brief and ((lo, hi) != (b_lo, b_hi))
        rev = r["revised"]
        if rev in (False, "no", None):
            rev = None
        elif not isinstance(rev, dict) or not str(rev.get("reason", "")).strip():
            raise SpecError(f"{path}: {where}: field 'revised': a revision needs {{milestone: M1, reason: ...}}")
        elif rev.get("milestone") != "M1":
            raise SpecError(f"{path}: {where}: field 'revised.milestone': limits may be revised only once, at M1")
        if differs and rev is None:
            raise SpecError(f"{path}: {where}: field 'limit': differs from the brief's figure "
                            f"({brief.get('text')}) without a written reason in 'revised'")
        views = r["views"]
        if not isinstance(views, list) or not views or not set(views) <= VIEWS:
            raise SpecError(f"{path}: {where}: field 'views': must be a non-empty subset of {sorted(VIEWS)}")
        civ = r.get("ci_views")
        if civ is not None and (not isinstance(civ, list) or not civ or not set(civ) <= set(views)):
            raise SpecError(f"{path}: {where}: field 'ci_views': must be a non-empty subset of the row's views {views}")
        modes = r.get("modes")
        if modes is not None and (not isinstance(modes, list) or not modes or not set(modes) <= {"ci", "full"}):
            raise SpecError(f"{path}: {where}: field 'modes': a non-empty subset of [ci, full] (the runs that hold the row), got {modes!r}")
        ci = r.get("ci")
        if ci is not None:
            if not isinstance(ci, dict) or not ci or not set(ci) <= {"corners", "samples", "why"}:
                raise SpecError(f"{path}: {where}: field 'ci': a mapping of corners, samples and why (the row's CI form), got {ci!r}")
            if not str(ci.get("why", "")).strip():
                raise SpecError(f"{path}: {where}: field 'ci.why': a CI form shorter than the row says why")
            cc = ci.get("corners")
            if cc is not None and (not isinstance(cc, list) or not cc or not all(isinstance(c, str) for c in cc)):
                raise SpecError(f"{path}: {where}: field 'ci.corners': a non-empty list of corner names or sets, got {cc!r}")
            n = ci.get("samples")
            if n is not None and (isinstance(n, bool) or not isinstance(n, int) or n < 30):
                raise SpecError(f"{path}: {where}: field 'ci.samples': a whole number >= 30 (the brief's CI Monte Carlo), got {n!r}")
        reads = r.get("reads")
        if reads is not None and (not isinstance(reads, list) or not reads or
                                  not all(isinstance(k, str) and k != "parameters" and k in data for k in reads)):
            raise SpecError(f"{path}: {where}: field 'reads': a non-empty list of this file's top-level sections "
                            f"the row's bench reads besides the row (part of the row's full form), got {reads!r}")
        if known_corners is None:
            try:
                known_corners = ({c.name for c in ci_corners() + full_corners()} |
                                 {"ci", "full", "mc", "mismatch", "mc_drift", "mc_lamp", "layout"})
            except CornerError as e:
                raise SpecError(str(e)) from e
        for fld, cs in (("corners", r["corners"]), ("ci.corners", (ci or {}).get("corners") or [])):
            for c in cs:
                # mc_<corner>: a fixed-seed Monte Carlo at that corner (its *_mm section)
                if c not in known_corners and not (c.startswith("mc_") and c[3:] in known_corners):
                    raise SpecError(f"{path}: {where}: field '{fld}': unknown corner {c!r}")
        key = (r["block"], r["parameter"])
        if key in seen:
            raise SpecError(f"{path}: {where}: duplicate row {key}")
        seen.add(key)
        rows.append(Row(r["block"], r["parameter"], r["unit"], brief, lo, hi, str(r["conditions"]),
                        str(r["bench"]), list(views), list(r["corners"]), rev,
                        {k: v for k, v in r.items() if k not in REQUIRED and k != "limit"}))
        if ci and ci.get("corners"):
            try:
                extra = set(rows[-1].required_corners("ci")) - set(rows[-1].required_corners("full"))
            except CornerError as e:
                raise SpecError(f"{path}: {where}: field 'ci.corners': {e}") from e
            if extra:
                raise SpecError(f"{path}: {where}: field 'ci.corners': {sorted(extra)} not in the row's full form "
                                f"(a CI form holds part of what the full run holds)")
    missing = set(BRIEF_ROWS) - brief_seen
    if missing:
        raise SpecError(f"{path}: brief row(s) {sorted(missing)} missing: every row of the brief must stay")
    return rows


def loads(path: Path | str = SPEC_FILE) -> dict:
    return yaml.safe_load(Path(path).read_text())["loads"]


_LEVEL = re.compile(r"^(vss\+|vdd-)(\d+(?:\.\d+)?)$")


def buffer_input_levels(vdd: float, path: Path | str = SPEC_FILE) -> list[tuple[str, float]]:
    """(name, V) of `buffer_inputs.levels` at supply `vdd`: the input levels of the buffer's offset
    and loop rows. swing_low / swing_high are the output swing rows' limits (the high one referred
    to the supply as that row holds it: VDD - (VDD_nominal - limit)); mid is VDD/2."""
    path = Path(path)
    where = f"{path}: field 'buffer_inputs.levels'"
    try:
        levels = (yaml.safe_load(path.read_text()).get("buffer_inputs") or {}).get("levels")
    except (OSError, yaml.YAMLError, AttributeError) as e:
        raise SpecError(f"{where}: cannot read: {e}") from e
    if not isinstance(levels, list) or len(levels) < 3:
        raise SpecError(f"{where}: needs a list of at least 3 levels, got {levels!r}")
    rows = {r.key: r for r in load(path)}
    vnom = by_name(monte_carlo()["corner"]).vdd
    out = []
    for k, lv in enumerate(levels):
        m = _LEVEL.match(str(lv))
        if lv == "swing_low":
            v = rows[("classab_buffer", "output_swing_low")].limit_max
        elif lv == "swing_high":
            v = vdd - (vnom - rows[("classab_buffer", "output_swing_high")].limit_min)
        elif lv == "mid":
            v = vdd / 2
        elif m:
            v = float(m.group(2)) if m.group(1) == "vss+" else vdd - float(m.group(2))
        else:
            raise SpecError(f"{where}[{k}]: {lv!r} is not swing_low, swing_high, mid, vss+<V> or vdd-<V>")
        out.append((str(lv), round(v, 6)))
    vs = [v for _, v in out]
    if not all(0 < v < vdd for v in vs) or vs != sorted(set(vs)):
        raise SpecError(f"{where}: at VDD = {vdd:g} V the levels {vs} are not increasing inside the supply")
    return out


def electrolyte(path: Path | str = SPEC_FILE) -> dict:
    return yaml.safe_load(Path(path).read_text())["electrolyte"]


PIXEL_RESET_FIELDS = ("powerup_ms", "between_ms")


def pixel_reset(path: Path | str = SPEC_FILE) -> dict:
    """The datasheet's reset lengths of the pixel (issue 43), `pixel_reset` of spec/spec.yaml, the
    one place they are written: {powerup_ms, between_ms, why}: how long phi1 must stay high after
    power-up and between measurements. The datasheet states them and the rows
    *_datasheet_reset hold them (benchlib/pixel_powerup). A missing or garbled value is an error
    naming the file and the field."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SpecError(f"{path}: field 'pixel_reset': cannot read: {e}") from e
    r = data.get("pixel_reset") if isinstance(data, dict) else None
    if not isinstance(r, dict):
        raise SpecError(f"{path}: field 'pixel_reset': missing, or not a mapping of "
                        f"{', '.join(PIXEL_RESET_FIELDS)} (ms) and why, got {r!r}")
    out = {}
    for k in PIXEL_RESET_FIELDS:
        v = r.get(k)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise SpecError(f"{path}: field 'pixel_reset.{k}': a reset length in ms (a number > 0), got {v!r}")
        out[k] = float(v)
    if not str(r.get("why") or "").strip():
        raise SpecError(f"{path}: field 'pixel_reset.why': say where the lengths come from")
    out["why"] = str(r["why"])
    return out


def fmt(v) -> str:
    return "" if v is None else f"{v:.4g}"


def table_markdown(rows: list[Row]) -> str:
    out = ["| block | parameter | brief's figure | limit min | limit max | unit | bench | views | corners | "
           "CI form (make test) | full form (make characterize) | revised |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        rev = f"yes: {r.revised['reason']}" if r.revised else "no"
        f = r.forms()
        why = f" ({r.ci_form['why']})" if r.ci_form.get("why") else ""
        out.append(f"| {r.block} | {r.parameter} | {r.brief_text} | {fmt(r.limit_min)} | "
                   f"{fmt(r.limit_max)} | {r.unit} | {r.bench} | {', '.join(r.views)} | "
                   f"{', '.join(r.corners)}{' (MC: ' + r.extra['statistic'] + ')' if r.extra.get('statistic') else ''} | "
                   f"{f['ci']}{why} | {'as CI' if f['full'] == f['ci'] else f['full']} | {rev} |")
    return "\n".join(out)


def bench_corners(mode: str, bench: str | None = None, rows=None) -> list:
    """The mode's corners, plus every corner a spec row measured by `bench` names beside `ci`
    (the sf/fs corners of the buffer's stability rows; the pixel's pH rows at fs 85 C 3.6 V, where
    make characterize found their thinnest margin): what the bench runs in that mode."""
    from . import corners as corners_mod
    cs = corners_mod.for_mode(mode)
    mine = [r for r in (rows if rows is not None else load()) if r.bench == bench] if bench else []
    if mode == "ci" and mine and all(r.ci_form.get("corners") for r in mine):
        # every row of the bench names its CI corners: the bench runs those alone
        names = {n for r in mine for n in r.required_corners("ci")}
        cs = [c for c in cs if c.name in names]
    if bench:
        have = {c.name for c in cs}
        for r in rows if rows is not None else load():
            for n in r.required_corners(mode):
                if r.bench == bench and n not in have and not n.startswith("mc_") and n != "layout" \
                        and corners_mod.wanted(n):
                    cs.append(corners_mod.by_name(n))
                    have.add(n)
    return cs


def row_mc_corners(key: tuple, mode: str, rows=None) -> list[str]:
    """The Monte Carlo corners (without the mc_ prefix) row `key` holds in `mode` (its CI form in
    CI), as restricted by make characterize's job (corners.wanted)."""
    from . import corners as corners_mod
    row = next(r for r in (rows if rows is not None else load()) if r.key == key)
    return [n[3:] for n in row.required_corners(mode) if n.startswith("mc_") and corners_mod.wanted(n)]


def literal_mc_corners(bench: str, rows=None) -> list[str]:
    """The Monte Carlo corners (without the mc_ prefix) that the rows measured by `bench` name
    literally as mc_<corner> (the staircase at tt_mm 85 C): one place, the spec row."""
    out = []
    for r in rows if rows is not None else load():
        if r.bench == bench:
            out += [c[3:] for c in r.corners if c.startswith("mc_") and c != "mc_drift"]
    return list(dict.fromkeys(out))
