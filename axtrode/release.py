"""`make release VERSION=vX.Y`: tag a version only while the unmet list holds nothing but rows
recorded out of reach (spec/unmet.yaml), as the last `make test` left it in build/unmet.json.

Refuses (exit 1, no tag) when the list holds an open row, an unrecorded failure, a stale record,
a demand of the brief not built or a fault not run; when build/unmet.json is missing or older
than the spec, the record or the results; or when the work tree has uncommitted changes.
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
from pathlib import Path

from .paths import RESULTS, ROOT
from .unmet import BRIEF_FILE, OUT, UNMET_FILE
from .spec import SPEC_FILE


def blockers(unmet: dict) -> list[str]:
    """Why the list forbids a release (empty: only out-of-reach rows, or nothing)."""
    why = []
    for l in unmet.get("lines", []):
        if l.get("status") != "out_of_reach":
            st = l.get("status") or ("not run" if l.get("not_run") else "not recorded")
            why.append(f"{l['key']} [{l.get('view')}, {l.get('corner')}]: {st}")
    why += [f"{r['key']}: stale record" for r in unmet.get("stale", [])]
    return why


def _newer_inputs(list_file: Path, inputs) -> list[str]:
    t = list_file.stat().st_mtime
    return [str(p) for p in inputs if p.exists() and p.stat().st_mtime > t]


def release(version: str, root: Path = ROOT, list_file: Path = OUT, dry_run: bool = False,
            inputs=(SPEC_FILE, UNMET_FILE, BRIEF_FILE), results_dir: Path = RESULTS) -> tuple[bool, list[str]]:
    if not version or not version.startswith("v"):
        return False, [f"VERSION {version!r}: give a tag such as v1.0"]
    if not list_file.is_file():
        return False, [f"{list_file}: no unmet list (run make test first)"]
    unmet = json.loads(list_file.read_text())
    if unmet.get("mode") not in ("ci", "full"):
        return False, [f"{list_file}: field 'mode' missing"]
    res = sorted(Path(results_dir).glob("*.json")) if Path(results_dir).is_dir() else []
    old = _newer_inputs(list_file, list(inputs) + res)
    if old:
        return False, [f"{list_file} is older than {p}: run make test again" for p in old[:5]]
    why = blockers(unmet)
    git = lambda *a: subprocess.run(["git", "-C", str(root), *a], capture_output=True, text=True)
    dirty = git("status", "--porcelain").stdout.strip()
    if dirty:
        why.append("uncommitted changes in the work tree")
    if git("rev-parse", "-q", "--verify", f"refs/tags/{version}").returncode == 0:
        why.append(f"tag {version} exists")
    if why:
        return False, why
    if not dry_run:
        oor = [l["key"] for l in unmet.get("lines", [])]
        msg = f"axtrode {version}" + (f"\n\nrows out of reach: {', '.join(oor)}" if oor else "")
        p = git("tag", "-a", version, "-m", msg)
        if p.returncode:
            return False, [f"git tag failed: {p.stderr.strip()}"]
    return True, []


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m axtrode.release", description=__doc__)
    ap.add_argument("version")
    ap.add_argument("--dry-run", action="store_true")
    a = ap.parse_args(argv)
    ok, why = release(a.version, dry_run=a.dry_run)
    if not ok:
        print(f"release: refused, {a.version} not tagged:", file=sys.stderr)
        for w in why[:40]:
            print(f"  {w}", file=sys.stderr)
        if len(why) > 40:
            print(f"  ... and {len(why) - 40} more", file=sys.stderr)
        return 1
    print(f"release: {'would tag' if a.dry_run else 'tagged'} {a.version}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
