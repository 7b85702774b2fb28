"""`python -m axtrode.sizing`: hand analysis -> spec/sizing.yaml (consumed by the netlists)
and docs/sizing.md (each value, the equation it came from, the margin it predicts).

Each module in this package other than `equations` declares SECTION (a name) and size(rows)
-> Sized. Nothing is written unless every section sizes cleanly, so a failure leaves the
previous sizing untouched.
"""
from __future__ import annotations

import importlib
import os
import pkgutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .. import spec
from ..paths import DOCS, SIZING_FILE

ORDER = ("pixel", "buffer")   # pixel first: the buffer's budget is what the pixel leaves


@dataclass
class Sized:
    values: dict                                  # written to spec/sizing.yaml under SECTION
    report: str                                   # markdown for docs/sizing.md
    predictions: list = field(default_factory=list)  # [{block, parameter, value, unit, equation}]


def sections():
    from .. import sizing
    names = [m.name for m in pkgutil.iter_modules(sizing.__path__) if m.name not in ("equations", "__main__")]
    names.sort(key=lambda n: (ORDER.index(n) if n in ORDER else len(ORDER), n))
    return [importlib.import_module(f"{sizing.__name__}.{n}") for n in names]


def _atomic(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m axtrode.sizing")
    ap.add_argument("--sizing-file", default=str(SIZING_FILE))
    ap.add_argument("--doc", default=str(DOCS / "sizing.md"))
    a = ap.parse_args(argv)
    rows = spec.load()
    by_key = {r.key: r for r in rows}
    values, reports, preds = {}, [], []
    for mod in sections():
        s = mod.size(rows, values)   # later sections see earlier sections' values
        values[mod.SECTION] = s.values
        reports.append(s.report.strip())
        preds += s.predictions
    lines = ["# Sizing (hand analysis)", "",
             "Written by `python -m axtrode.sizing`; do not edit by hand. Equations are cited from "
             "Hu & Georgiou, *A robust ISFET pH-measuring front-end for chemical reaction monitoring* by number; device "
             "parameters are read from the kit under `$PDK_ROOT` or measured by small ngspice runs. "
             "Sizes land in `spec/sizing.yaml`, the one place the netlists read them from.", ""]
    lines += sum(([r, ""] for r in reports), [])
    lines += ["## Predicted margins against the specification", "",
              "| block | parameter | predicted | unit | limit | brief | margin | from |", "|---|---|---|---|---|---|---|---|"]
    for p in preds:
        row = by_key.get((p["block"], p["parameter"]))
        if row is None:
            raise SystemExit(f"sizing: prediction for unknown spec row {p['block']}/{p['parameter']}")
        lim = f"{spec.fmt(row.limit_min)}..{spec.fmt(row.limit_max)}"
        m = row.margin(p["value"])
        lines.append(f"| {row.block} | {row.parameter} | {p['value']:.4g} | {row.unit} | {lim} | {row.brief_text} | "
                     f"{m:+.3g} | {p['equation']} |")
    header = "# Written by `python -m axtrode.sizing` from docs/sizing.md's hand analysis. Do not edit.\n"
    _atomic(Path(a.sizing_file), header + yaml.safe_dump(values, sort_keys=False))
    _atomic(Path(a.doc), "\n".join(lines) + "\n")
    print(f"sizing: wrote {a.sizing_file} and {a.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
