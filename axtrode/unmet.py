"""`make unmet`: the one list of what is not met.

It holds every figure that fails or was not measured (spec/spec.yaml against build/results), every
demand of the brief (spec/brief.yaml) with no implementation or whose implementation fails, and
every row recorded out of reach (spec/unmet.yaml). It is empty only when everything is met.

spec/unmet.yaml records each row not yet met: its best figure, the corners where it fails
(`fails_at`: a FAIL at any other corner is a new one) and `open` (work pending) or `out_of_reach`
(the analysis plus three recorded attempts). `--gate` (CI) fails on a failure the
record does not hold, and on a record whose row now passes everywhere (stale): the record is
the project's word on what misses, so it may be neither short nor stale.

Writes build/unmet.json (what `make release` reads) and prints the list.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

import yaml

from . import check, digest, fullform, results, spec
from .corners import CornerError, ci_corners, monte_carlo
from .paths import BUILD, NETLIST, RESULTS, SPEC

BRIEF_FILE = SPEC / "brief.yaml"
UNMET_FILE = SPEC / "unmet.yaml"
OUT = BUILD / "unmet.json"
KINDS = ("row", "bench", "fault", "cell", "corners", "ci_runs")
STATUSES = ("open", "out_of_reach")


class UnmetError(ValueError):
    pass


# ---------------------------------------------------------------- spec/brief.yaml
def load_brief(path: Path | str = BRIEF_FILE) -> list[dict]:
    """The demands, each {id, group, text, implemented_by: [{kind: name}]}; a malformed file is an
    error naming the file and the field."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise UnmetError(f"{path}: cannot read the brief's demands: {e}") from e
    if not isinstance(data, dict) or not data:
        raise UnmetError(f"{path}: must map groups (table, benches, ...) to lists of demands")
    out, seen = [], set()
    for group, items in data.items():
        if not isinstance(items, list):
            raise UnmetError(f"{path}: field '{group}': must be a list of demands")
        for i, d in enumerate(items):
            where = f"{path}: {group}[{i}]"
            if not isinstance(d, dict) or not d.get("id") or not d.get("text"):
                raise UnmetError(f"{where}: a demand needs 'id' and 'text'")
            if d["id"] in seen:
                raise UnmetError(f"{where}: field 'id': duplicate demand {d['id']!r}")
            seen.add(d["id"])
            impl = d.get("implemented_by")
            if not isinstance(impl, list):
                raise UnmetError(f"{where} ({d['id']}): field 'implemented_by': must be a list ([] when not built)")
            for j, m in enumerate(impl):
                if not isinstance(m, dict) or len(m) != 1 or next(iter(m)) not in KINDS:
                    raise UnmetError(f"{where} ({d['id']}): field 'implemented_by[{j}]': one of {KINDS} -> a name, got {m!r}")
            item = {"id": d["id"], "group": group, "text": d["text"],
                    "implemented_by": [next(iter(m.items())) for m in impl]}
            if any(k == "ci_runs" for k, _ in item["implemented_by"]):
                lim = d.get("limit_max")
                if isinstance(lim, bool) or not isinstance(lim, (int, float)) or lim <= 0:
                    raise UnmetError(f"{where} ({d['id']}): field 'limit_max': a recorded CI time needs its limit "
                                     f"in minutes, got {lim!r}")
                item["limit_max"], item["unit"] = float(lim), "min"
            out.append(item)
    return out


def _names(rows=None, mode="ci"):
    """What exists: spec rows, benches, faults, laid-out cells; which rows each bench measures
    (`bench_rows`: a bench's or a cell's sign-off figures are its rows'); and the rows `mode` does
    not hold (`not_held`: spec `modes`, e.g. a row make characterize alone holds), whose absence
    from this mode's figures fails no demand (the full run holds them)."""
    from . import bench, faults
    from .layout.blocks import BLOCKS
    rows = spec.load() if rows is None else rows
    by_bench = {}
    for r in rows:
        by_bench.setdefault(r.bench, set()).add(r.key)
    return {"row": {f"{r.block}/{r.parameter}" for r in rows},
            "bench": {b.name for b in bench.discover()},
            "fault": {f.name for f in faults.discover()},
            "cell": set(BLOCKS),
            "bench_rows": by_bench,
            "not_held": {f"{r.block}/{r.parameter}" for r in rows if not r.views_in(mode)}}


# ---------------------------------------------------------------- spec/ci_runs.yaml
CI_RUNS_FILE = SPEC / "ci_runs.yaml"
CI_CORES = 2          # the brief's CI machine: a record of another core count is not its figure


def load_ci_runs(path: Path | str = CI_RUNS_FILE) -> list[dict]:
    """The recorded fresh-clone runs of `bash .ci/run` on 2 cores: [{commit, date, command, cores,
    fresh_clone, wall_min, ...}]; a malformed file is an error naming the file and the field."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise UnmetError(f"{path}: cannot read the recorded CI runs: {e}") from e
    runs = (data or {}).get("runs") if isinstance(data, dict) else None
    if not isinstance(runs, list) or not runs:
        raise UnmetError(f"{path}: field 'runs': must be a non-empty list of recorded runs")
    for i, r in enumerate(runs):
        where = f"{path}: runs[{i}]"
        if not isinstance(r, dict):
            raise UnmetError(f"{where}: not a mapping")
        c = r.get("commit")
        if not isinstance(c, str) or len(c) < 7 or any(ch not in "0123456789abcdef" for ch in c):
            raise UnmetError(f"{where}: field 'commit': the run's commit (hex, >= 7 digits), got {c!r}")
        if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", str(r.get("date", ""))):
            raise UnmetError(f"{where}: field 'date': YYYY-MM-DD, got {r.get('date')!r}")
        if not str(r.get("command", "")).strip():
            raise UnmetError(f"{where}: field 'command': the command that was run")
        if r.get("cores") != CI_CORES or isinstance(r.get("cores"), bool):
            raise UnmetError(f"{where}: field 'cores': the record holds {CI_CORES}-core runs, got {r.get('cores')!r}")
        if r.get("fresh_clone") is not True:
            raise UnmetError(f"{where}: field 'fresh_clone': the record holds fresh-clone runs only")
        w = r.get("wall_min")
        if isinstance(w, bool) or not isinstance(w, (int, float)) or not w > 0:
            raise UnmetError(f"{where}: field 'wall_min': the run's wall time in minutes, got {w!r}")
        g = r.get("digest")
        if not isinstance(g, str) or not re.fullmatch(rf"[0-9a-f]{{{digest.DIGITS}}}", g):
            raise UnmetError(f"{where}: field 'digest': the run's CI digest (python -m axtrode.digest ci on its "
                             f"commit, {digest.DIGITS} hex digits), got {g!r}")
    return runs


def last_ci_run(runs: list[dict]) -> dict:
    """The run the figure is: the latest date; on one date the one recorded last."""
    return max(enumerate(runs), key=lambda ir: (str(ir[1]["date"]), ir[0]))[1]


def ci_time_status(d, path: Path | str = CI_RUNS_FILE, current: str | None = None) -> dict:
    """The CI-time demand `d` judged on the record: {ok, held, why, value, run}. Only a run of the
    current tree counts (its CI digest equal to `current`, default HEAD's: axtrode/digest.py); with
    none the demand is not measured on this design (held False: listed, never met)."""
    try:
        runs = load_ci_runs(path)
        current = current or digest.ci()
    except (UnmetError, digest.DigestError) as e:
        return {"ok": False, "held": True, "why": str(e), "value": None, "run": None}
    mine = [r for r in runs if r["digest"] == current]
    if not mine:
        last = last_ci_run(runs)
        return {"ok": False, "held": False, "value": None, "run": None,
                "why": (f"not measured on this design: no recorded 2-core run of CI digest {current} (the last, "
                        f"{last['commit']} on {last['date']}, {last['wall_min']:g} min, is of {last['digest']})")}
    run = last_ci_run(mine)
    ok = run["wall_min"] <= d["limit_max"]
    txt = (f"{run['wall_min']:g} min {'<=' if ok else '>'} {d['limit_max']:g} min: `{run['command']}` on a fresh "
           f"clone of {run['commit']} (CI digest {run['digest']}), {run['date']}, {run['cores']} cores")
    return {"ok": ok, "held": True, "why": txt, "value": float(run["wall_min"]), "run": run}


def _cell_netlist(cell: str) -> bool:
    from .netlist import DERIVED
    return (NETLIST / f"{DERIVED.get(cell, cell)}.spice.in").is_file()


def _corners_ok(name: str) -> str | None:
    """None when the corner demand holds, else why not."""
    try:
        if name == "ci":
            cs = ci_corners()
            typ = [c for c in cs if c.process == "tt"]
            ext = [c for c in cs if c.process != "tt"]
            return None if typ and len(ext) >= 2 else f"CI corners {[c.name for c in cs]}: need typical and >= 2 extremes"
        if name == "monte_carlo":
            mc = monte_carlo()
            seed, n = mc.get("seed"), mc.get("ci_samples")
            if isinstance(seed, bool) or not isinstance(seed, int):
                return f"monte_carlo.seed {seed!r} is not a fixed integer"
            return None if isinstance(n, int) and n >= 30 else f"monte_carlo.ci_samples {n!r} < 30"
    except CornerError as e:
        return str(e)
    return f"unknown corner demand {name!r}"


def missing_implementations(demands, names=None) -> list[str]:
    """Every named implementation that does not exist: the test of spec/brief.yaml."""
    names = names or _names()
    bad = []
    for d in demands:
        for kind, n in d["implemented_by"]:
            if kind == "corners":
                if n not in ("ci", "monte_carlo"):
                    bad.append(f"{d['id']}: corners {n!r} unknown")
            elif kind == "ci_runs":
                if not (SPEC.parent / n).is_file():
                    bad.append(f"{d['id']}: ci_runs record {n!r} does not exist")
            elif n not in names[kind]:
                bad.append(f"{d['id']}: {kind} {n!r} does not exist")
            elif kind == "cell" and not _cell_netlist(n):
                bad.append(f"{d['id']}: cell {n!r} has no netlist template")
    return bad


def demand_status(d, summary, faults, names, ci=None) -> tuple[bool, str, set, bool]:
    """(met, why not, the failing spec rows, whether anything else fails) of one demand from the
    summary (check.collate) and build/faults.json ({name: caught} or None when the faults were not
    run). A demand that fails only through spec rows is covered by those rows' records. `ci`: the
    demand's ci_time_status when the caller has read its record already."""
    if not d["implemented_by"]:
        return False, "not built", set(), True
    why, rows_bad, other = [], set(), False
    for kind, n in d["implemented_by"]:
        if kind == "corners":
            w = _corners_ok(n)
            why += [w] if w else []
            other |= bool(w)
            continue
        if kind == "ci_runs":
            st = ci or ci_time_status(d, SPEC.parent / n)
            why += [] if st["ok"] else [st["why"]]
            other |= not st["ok"]
            continue
        if n not in names[kind] or (kind == "cell" and not _cell_netlist(n)):
            why.append(f"{kind} {n} does not exist")
            other = True
            continue
        if kind == "fault":
            w = (f"fault {n} not run (make faults)" if faults is None else
                 f"fault {n} not in build/faults.json" if n not in faults else
                 f"fault {n} NOT CAUGHT" if not faults[n] else None)
            why += [w] if w else []
            other |= bool(w)
            continue
        if kind == "row":
            figs = [s for s in summary if f"{s['block']}/{s['parameter']}" == n]
            if not figs and n in names.get("not_held", ()):
                continue                  # the row says this mode does not hold it
        elif kind == "bench":
            rows = names["bench_rows"].get(n, set())
            figs = [s for s in summary if (s["block"], s["parameter"]) in rows]
        else:   # cell: its sign-off rows
            figs = [s for s in summary if (s["block"], s["parameter"]) in names["bench_rows"].get("signoff", set())
                    and s["block"] == n]
        if not figs:
            why.append(f"{kind} {n}: no figure held")
            other = True
        bad = [s for s in figs if not s["pass"]]
        if bad:
            why.append(f"{kind} {n}: {len(bad)} of {len(figs)} figures fail")
            rows_bad |= {f"{s['block']}/{s['parameter']}" for s in bad}
    return not why, "; ".join(why), rows_bad, other


# ---------------------------------------------------------------- spec/unmet.yaml
def load_record(path: Path | str = UNMET_FILE, demand_ids=None, row_keys=None) -> list[dict]:
    """The record of what is not met: [{block, parameter} or {demand}, status, best, ...]."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise UnmetError(f"{path}: cannot read the unmet record: {e}") from e
    items = (data or {}).get("unmet")
    if not isinstance(items, list):
        raise UnmetError(f"{path}: field 'unmet': must be a list (empty when all is met)")
    out, seen = [], set()
    for i, r in enumerate(items):
        where = f"{path}: unmet[{i}]"
        if not isinstance(r, dict):
            raise UnmetError(f"{where}: not a mapping")
        key = r.get("demand") or (f"{r.get('block')}/{r.get('parameter')}" if r.get("block") and r.get("parameter") else None)
        if not key:
            raise UnmetError(f"{where}: needs 'block' and 'parameter' (a spec row) or 'demand' (a brief id)")
        where += f" ({key})"
        if key in seen:
            raise UnmetError(f"{where}: recorded twice")
        seen.add(key)
        if r.get("demand") and demand_ids is not None and r["demand"] not in demand_ids:
            raise UnmetError(f"{where}: field 'demand': no demand {r['demand']!r} in spec/brief.yaml")
        if not r.get("demand") and row_keys is not None and (r["block"], r["parameter"]) not in row_keys:
            raise UnmetError(f"{where}: no row {key} in spec/spec.yaml")
        if r.get("status") not in STATUSES:
            raise UnmetError(f"{where}: field 'status': one of {STATUSES}, got {r.get('status')!r}")
        if not r.get("demand"):
            b = r.get("best")
            if not isinstance(b, dict) or "value" not in b or not b.get("view") or not b.get("corner"):
                raise UnmetError(f"{where}: field 'best': needs value, view and corner (the best figure so far)")
        fa = r.get("fails_at")
        if fa is not None and (r.get("demand") or not isinstance(fa, list) or not all(isinstance(c, str) for c in fa)):
            raise UnmetError(f"{where}: field 'fails_at': a row's list of corner names")
        if r["status"] == "out_of_reach":
            att = r.get("attempts")
            if not str(r.get("analysis", "")).strip():
                raise UnmetError(f"{where}: field 'analysis': out_of_reach needs the analysis")
            if not isinstance(att, list) or len(att) < 3 or not all(
                    isinstance(a, dict) and str(a.get("tried", "")).strip() and str(a.get("gave", "")).strip() for a in att):
                raise UnmetError(f"{where}: field 'attempts': out_of_reach needs >= 3 attempts, each {{tried, gave}}")
        out.append(dict(r, key=key))
    return out


# ---------------------------------------------------------------- the list
NOT_HELD = "not_held"      # a full form, or the CI time, not measured on this design: listed, never met


def build(summary, demands, record, faults, names, require_faults: bool = False, full=(), ci_digest=None) -> dict:
    """{'lines': [...], 'uncovered': [...], 'stale': [...]} from the figures, the demands and the record.
    `full`: the full-form lines of the characterization record (fullform.lines); `ci_digest`: the
    current tree's CI digest (default HEAD's), against which the CI-time record is read."""
    rec = {r["key"]: r for r in record}
    lines, failing_keys = [], set()
    # each CI-time demand's record read once: its verdict, figure and run
    ci = {d["id"]: ci_time_status(d, SPEC.parent / n, ci_digest) for d in demands for k, n in d["implemented_by"]
          if k == "ci_runs"}
    for s in summary:
        if s["pass"]:
            continue
        key = f"{s['block']}/{s['parameter']}"
        failing_keys.add(key)
        r = rec.get(key)
        if r and r.get("fails_at") is not None and s["corner"] not in r["fails_at"]:
            r = None          # the record names where the row fails: a FAIL elsewhere is a new one
        lines.append({"kind": "figure", "key": key, "block": s["block"], "parameter": s["parameter"],
                      "view": s["view"], "corner": s["corner"], "value": s["value"], "unit": s.get("unit"),
                      "limit_min": s["limit_min"], "limit_max": s["limit_max"], "brief": s["brief"],
                      "error": s.get("error"), "status": r["status"] if r else None,
                      "best": (r or {}).get("best"), "issue": (r or {}).get("issue")})
    # the full forms (make characterize's record): a miss is a failing figure like any other; a
    # row whose full form is not held on this design is listed, and no release holds it
    for f in full:
        if not f["held"]:
            lines.append(dict(f, kind="full_form", status=NOT_HELD, best=None, issue=None))
            continue
        failing_keys.add(f["key"])
        r = rec.get(f["key"])
        if r and r.get("fails_at") is not None and f["corner"] not in r["fails_at"]:
            r = None
        lines.append(dict(f, kind="full_form", status=r["status"] if r else None, best=(r or {}).get("best"),
                          issue=(r or {}).get("issue")))
    for d in demands:
        ok, why, rows_bad, other = demand_status(d, summary, faults, names, ci.get(d["id"]))
        if ok:
            continue
        # faults not run by this command (make plants none): listed, not gated, unless required (CI)
        not_run = (faults is None and not require_faults and d["implemented_by"]
                   and all(k == "fault" for k, _ in d["implemented_by"]))
        failing_keys.add(d["id"])
        r = rec.get(d["id"])
        status, issue = (r["status"], r.get("issue")) if r else (None, None)
        if d["id"] in ci and not ci[d["id"]]["held"]:
            status, issue = NOT_HELD, None       # no run of this tree recorded: listed, not gated
        if not r and not other and rows_bad and all(k in rec for k in rows_bad):
            # fails only through spec rows the record holds: their status (open if any is open)
            sts = [rec[k]["status"] for k in sorted(rows_bad)]
            status = "open" if "open" in sts else "out_of_reach"
            issue = ",".join(sorted({str(rec[k].get("issue")) for k in rows_bad if rec[k].get("issue")})) or None
            why += f" (recorded: {', '.join(sorted(rows_bad))})"
        fig = ci[d["id"]]["value"] if d["id"] in ci else None
        lines.append({"kind": "demand", "key": d["id"], "block": "brief", "parameter": d["id"], "view": d["group"],
                      "corner": "-", "value": fig, "unit": d.get("unit"), "limit_min": None, "limit_max": d.get("limit_max"),
                      "brief": d["text"], "error": why, "status": status,
                      "best": None, "issue": issue, "not_run": bool(not_run)})
    # rows recorded out of reach are on the list whatever this run measured
    for r in record:
        if r["status"] == "out_of_reach" and r["key"] not in failing_keys and not r.get("demand"):
            lines.append({"kind": "record", "key": r["key"], "block": r["block"], "parameter": r["parameter"],
                          "view": r["best"]["view"], "corner": r["best"]["corner"], "value": r["best"]["value"],
                          "unit": r["best"].get("unit"), "limit_min": None, "limit_max": None, "brief": "",
                          "error": "recorded out of reach", "status": "out_of_reach", "best": r["best"],
                          "issue": r.get("issue")})
    uncovered = [l for l in lines if l["status"] is None and not l.get("not_run")]
    # a met demand with a figure (the CI time) is shown under the list with its run
    met = [f"{d['id']}: {d['text']}: met, {ci[d['id']]['why']}" for d in demands
           if d["id"] not in failing_keys and d["id"] in ci]
    # a recorded row that passes everywhere now is stale (its figures all measured and passing)
    measured = {f"{s['block']}/{s['parameter']}" for s in summary} | {d["id"] for d in demands}
    stale = [r for r in record if r["key"] not in failing_keys and r["key"] in measured]
    if faults is None:   # demands held by faults alone cannot be judged stale when the faults did not run
        fault_only = {d["id"] for d in demands if d["implemented_by"] and all(k == "fault" for k, _ in d["implemented_by"])}
        stale = [r for r in stale if r["key"] not in fault_only]
    return {"lines": lines, "uncovered": uncovered, "stale": stale, "met": met}



def _fmt(v):
    return "-" if v is None else f"{v:.4g}"


def _lim(l):
    if l["limit_min"] is None and l["limit_max"] is None:
        return "-"
    return f"{_fmt(l['limit_min'])}..{_fmt(l['limit_max'])}"


def render(result, out=None) -> None:
    out = out or sys.stdout
    lines = result["lines"]
    print("\n== unmet: what the brief asks that is not met " + "=" * 30, file=out)
    if not lines:
        print("(empty: every figure, demand and cell of the brief is met)", file=out)
    hdr = f"{'block':15} {'parameter':33} {'view':10} {'corner':15} {'figure':>12} {'limit':>11}  {'status':14} brief's figure"
    if lines:
        print(hdr, file=out)
        print("-" * len(hdr), file=out)
    for l in sorted(lines, key=lambda l: (l["kind"] != "figure", l["block"], l["parameter"], l["view"], l["corner"])):
        st = ("not held" if l["status"] == NOT_HELD else
              "NOT RECORDED" if l["status"] is None and not l.get("not_run") else
              "not run here" if l["status"] is None else l["status"] + (f" #{l['issue']}" if l.get("issue") else ""))
        fig = _fmt(l["value"]) + (f" {l['unit']}" if l["unit"] and l["value"] is not None else "")
        best = l.get("best") or {}
        extra = f" | best {_fmt(best.get('value'))} {best.get('unit', '')} ({best.get('view')}, {best.get('corner')})" \
            if best and l["kind"] == "figure" else ""
        why = f" [{l['error']}]" if l.get("error") else ""
        brief = "- (added row)" if str(l["brief"]).startswith("(added") else l["brief"]
        print(f"{l['block']:15} {l['parameter']:33} {l['view']:10} {l['corner']:15} {fig:>12} {_lim(l):>11}  "
              f"{st:14} {brief}{extra}{why}"[:300], file=out)
    n_open = sum(l["status"] == "open" for l in lines)
    n_oor = sum(l["status"] == "out_of_reach" for l in lines)
    n_nh = sum(l["status"] == NOT_HELD for l in lines)
    print(f"\nunmet: {len(lines)} line(s): {n_open} open, {n_oor} out of reach, {n_nh} not held on this design, "
          f"{len(result['uncovered'])} not recorded in spec/unmet.yaml, {len(result['stale'])} stale record(s)", file=out)
    for l in result["uncovered"]:
        print(f"  NOT RECORDED: {l['key']} [{l['view']}, {l['corner']}] (add it to spec/unmet.yaml or fix it)", file=out)
    for r in result["stale"]:
        print(f"  STALE RECORD: {r['key']} now passes everywhere (remove it from spec/unmet.yaml)", file=out)
    for m in result.get("met", []):
        print(f"  {m}", file=out)


def read_faults(path: Path) -> dict | None:
    if not path.is_file():
        return None
    try:
        return {f["fault"]: bool(f["caught"]) for f in json.loads(path.read_text())}
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise UnmetError(f"{path}: unreadable planted-fault results: {e}") from e


def run(mode="ci", results_dir=RESULTS, faults_file=BUILD / "faults.json", brief_file=BRIEF_FILE,
        unmet_file=UNMET_FILE, spec_file=spec.SPEC_FILE, names=None, require_faults=False,
        record_file=fullform.RECORD_FILE) -> dict:
    rows = spec.load(spec_file)
    recs = results.read_all(Path(results_dir)) if Path(results_dir).is_dir() else []
    summary = check.collate(rows, recs, mode)
    demands = load_brief(brief_file)
    record = load_record(unmet_file, {d["id"] for d in demands}, {r.key for r in rows})
    names = names or _names(rows, mode)
    # CI holds the short forms; the full forms are make characterize's, read from its record (in
    # the full run, MODE=full, the run's own figures are the full form)
    full = (fullform.lines(rows, fullform.load(record_file), digest.design(), digest.rows(spec_file))
            if mode == "ci" else [])
    return build(summary, demands, record, read_faults(Path(faults_file)), names, require_faults, full)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m axtrode.unmet", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--mode", choices=("ci", "full"), default="ci")
    ap.add_argument("--results", default=str(RESULTS))
    ap.add_argument("--faults", default=str(BUILD / "faults.json"))
    ap.add_argument("--require-faults", action="store_true",
                    help="the planted faults must have run (CI): a demand held by faults with no faults.json is unmet")
    ap.add_argument("--gate", action="store_true",
                    help="exit 1 on a failure not in spec/unmet.yaml or a stale record (CI)")
    ap.add_argument("--out", default=str(OUT))
    a = ap.parse_args(argv)
    try:
        res = run(a.mode, a.results, a.faults, require_faults=a.require_faults)
    except (spec.SpecError, UnmetError, CornerError, ValueError, digest.DigestError) as e:
        print(f"unmet: {e}", file=sys.stderr)
        return 2
    render(res)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(json.dumps({"mode": a.mode, **res}, indent=1, default=str))
    if a.gate and (res["uncovered"] or res["stale"]):
        print("unmet: FAIL (the record spec/unmet.yaml does not match what was measured)")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
