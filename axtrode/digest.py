"""Digests that tie a recorded run to the tree it was made from (issue 42).

- `design()`: the design's inputs, the files that decide what every figure measures: the netlist
  templates (and the kit-cell reference netlists), the sizing, the layout code, the corner set
  and Monte Carlo of the full run (spec/corners.yaml less what only CI reads: CORNERS_CI_KEYS) and
  the specification's shared sections (loads, input levels, electrolyte). A characterization
  record (spec/characterization.yaml) holds a row's full form on the current design only while
  its digest is this one.
- `row(raw)`: one spec row's full form: the row's own fields without its CI form (`ci`,
  `ci_views`, `modes`: how CI shortens the row, not what the full run holds), and the spec
  sections the row names in `reads` (issue 43: `pixel_reset`, which only the *_datasheet_reset rows
  read). A row whose limit, conditions, corners, views or read sections change is not held by an
  older record, and a change of one row leaves the others' records standing.
- `ci()`: every tracked file that can change what CI runs or how long it takes: the whole tree
  less the records written after a run (RECORDS) and prose (*.md, docs/), as committed at HEAD
  (git's blob ids: what a fresh clone holds). A recorded CI time is the figure of the CI-time
  demand only while its digest is this one.

Each digest is the first 16 hex digits of a SHA-256 over the files' paths and bytes in sorted
order (or the row's canonical JSON): the same tree gives the same digest on any machine.
"""
from __future__ import annotations

import hashlib
import json
import subprocess
from pathlib import Path

import yaml

from .paths import ROOT

# the design's inputs, relative to the repository (folders: every file under them)
DESIGN_INPUTS = ("netlist", "spec/sizing.yaml", "axtrode/layout")
# spec/corners.yaml's keys that only CI reads (its corner set, its sample counts): a shorter CI
# form leaves the full run's corners and samples, and so its records, as they were
CORNERS_CI_KEYS = ("ci", "ci_samples", "offset_ci_samples", "mismatch_ci")
# spec/spec.yaml sections that every bench reads besides its row (the row itself: row())
SPEC_SHARED = ("loads", "buffer_inputs", "electrolyte")
# a row's CI form: how CI shortens it, not part of what the full run holds
CI_FORM_KEYS = ("ci", "ci_views", "modes")
# written after a run of the tree they describe; prose changes nothing that runs
RECORDS = ("spec/ci_runs.yaml", "spec/characterization.yaml", "spec/unmet.yaml")
DIGITS = 16


class DigestError(RuntimeError):
    pass


def _h(chunks) -> str:
    h = hashlib.sha256()
    for name, data in chunks:
        h.update(name.encode() + b"\0" + len(data).to_bytes(8, "big") + data)
    return h.hexdigest()[:DIGITS]


def _files(root: Path, rel: str) -> list[str]:
    p = root / rel
    if p.is_file():
        return [rel]
    if p.is_dir():
        return sorted(str(f.relative_to(root)) for f in p.rglob("*")
                      if f.is_file() and "__pycache__" not in f.parts and f.suffix != ".pyc")
    raise DigestError(f"{p}: a design input of axtrode/digest.py DESIGN_INPUTS is missing")


def design(root: Path = ROOT) -> str:
    root = Path(root)
    files = [f for rel in DESIGN_INPUTS for f in _files(root, rel)]
    spec_file = root / "spec" / "spec.yaml"
    try:
        data = yaml.safe_load(spec_file.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise DigestError(f"{spec_file}: cannot read the specification for the design digest: {e}") from e
    shared = json.dumps({k: (data or {}).get(k) for k in SPEC_SHARED}, sort_keys=True).encode()
    corners_file = root / "spec" / "corners.yaml"
    try:
        cdata = yaml.safe_load(corners_file.read_text()) or {}
    except (OSError, yaml.YAMLError) as e:
        raise DigestError(f"{corners_file}: cannot read the corner set for the design digest: {e}") from e
    mc = {k: v for k, v in (cdata.get("monte_carlo") or {}).items() if k not in CORNERS_CI_KEYS}
    full = json.dumps({**{k: v for k, v in cdata.items() if k not in CORNERS_CI_KEYS}, "monte_carlo": mc},
                      sort_keys=True).encode()
    return _h([(f, (root / f).read_bytes()) for f in files] +
              [("spec/spec.yaml#shared", shared), ("spec/corners.yaml#full", full)])


def row(raw: dict, sections: dict | None = None) -> str:
    """The digest of one spec row's full form (its raw mapping from spec/spec.yaml) and of the
    spec sections it `reads` (its bench reads them besides the row: the datasheet's reset lengths,
    `pixel_reset`, for the *_datasheet_reset rows), taken from `sections` (the file's mapping)."""
    full = {k: v for k, v in raw.items() if k not in CI_FORM_KEYS}
    if raw.get("reads"):
        full["#reads"] = {k: (sections or {}).get(k) for k in raw["reads"]}
    return _h([("row", json.dumps(full, sort_keys=True, default=str).encode())])


def rows(spec_file: Path | None = None) -> dict:
    """{(block, parameter): row digest} of every row of spec/spec.yaml."""
    spec_file = Path(spec_file or ROOT / "spec" / "spec.yaml")
    try:
        data = yaml.safe_load(spec_file.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise DigestError(f"{spec_file}: cannot read the specification: {e}") from e
    return {(r["block"], r["parameter"]): row(r, data) for r in data["parameters"]}


def committed(root: Path = ROOT, rev: str = "HEAD") -> list[tuple[str, str]]:
    """(path, blob id) of every file committed at `rev`: what a fresh clone of it holds, whatever
    a run has since written into the work tree."""
    try:
        out = subprocess.run(["git", "ls-tree", "-r", "-z", rev], cwd=root, capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as e:
        raise DigestError(f"{root}: git ls-tree {rev} failed, the CI digest needs the checkout's commit: {e}") from e
    files = []
    for ent in out.decode().split("\0"):
        if ent:
            meta, path = ent.split("\t", 1)
            files.append((path, meta.split()[2]))
    return sorted(files)


def ci(root: Path = ROOT, files: list[tuple[str, str]] | None = None) -> str:
    """The CI digest of the commit `root` has checked out (or of `files`: (path, blob id))."""
    files = committed(root) if files is None else sorted(files)
    keep = [(f, b) for f, b in files if f not in RECORDS and not f.endswith(".md") and not f.startswith("docs/")]
    if not keep:
        raise DigestError(f"{root}: no committed file to digest")
    return _h([(f, b.encode()) for f, b in keep])


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m axtrode.digest", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=("design", "ci"), nargs="?", default="ci")
    a = ap.parse_args(argv)
    print(design() if a.what == "design" else ci())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
