"""`python -m axtrode.compare OLD NEW`: is every figure of one run what another run measured?

OLD and NEW are two `build/summary.json` files (make check's). A figure (block, parameter, view,
corner) agrees when both runs measured it, give it the same verdict and differ by at most
TOL_OF_MARGIN of its margin to the nearest limit in OLD (a change of how a deck is built may move
a figure by rounding, never by a part of its distance to the limit that counts), or by at most
FLOOR_REL of its value (the printed digits). A figure one run measured and the other did not,
or that only one run holds, disagrees. Prints every disagreeing figure and the closest call of
those that agree, and exits 1 on any disagreement (2 on unreadable input).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

TOL_OF_MARGIN = 0.01      # 1 % of the figure's margin to its limit (issue 35)
FLOOR_REL = 1e-6          # the printed digits of an ngspice number


class CompareError(ValueError):
    pass


def _key(s):
    return (s["block"], s["parameter"], s["view"], s["corner"])


def load(path) -> dict:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise CompareError(f"{path}: cannot read the summary: {e}") from e
    if not isinstance(data, list) or not data:
        raise CompareError(f"{path}: a summary is a non-empty list of figures")
    out = {}
    for i, s in enumerate(data):
        try:
            k = _key(s)
            s["pass"], s["value"]          # noqa: B018 -- both fields must be there
        except (KeyError, TypeError) as e:
            raise CompareError(f"{path}: figure [{i}]: field {e} missing") from e
        if k in out:      # a row with several records at one corner (none today): keep every one
            k = k + (i,)
        out[k] = s
    return out


def tolerance(old: dict) -> float:
    v, m = old["value"], old.get("margin")
    return max(TOL_OF_MARGIN * abs(m) if m is not None else 0.0, FLOOR_REL * abs(v))


def compare(old: dict, new: dict) -> tuple[list, list]:
    """(disagreements, agreements), each [(key, old value, new value, |diff| / tolerance, why)]."""
    bad, good = [], []
    for k in sorted(set(old) | set(new), key=str):
        a, b = old.get(k), new.get(k)
        if a is None or b is None:
            bad.append((k, a and a["value"], b and b["value"], None, "held by one run only"))
            continue
        va, vb = a["value"], b["value"]
        if va is None or vb is None:
            (good if va is None and vb is None else bad).append(
                (k, va, vb, None, "unmeasured in both" if va is None and vb is None else "unmeasured in one run"))
            continue
        tol = tolerance(a)
        ratio = abs(vb - va) / tol if tol > 0 else (0.0 if vb == va else float("inf"))
        if a["pass"] != b["pass"]:
            bad.append((k, va, vb, ratio, "verdict changed"))
        elif ratio > 1:
            bad.append((k, va, vb, ratio, f"moved {abs(vb - va):.4g}, more than {tol:.4g}"))
        else:
            good.append((k, va, vb, ratio, ""))
    return bad, good


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m axtrode.compare", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("old")
    ap.add_argument("new")
    a = ap.parse_args(argv)
    try:
        bad, good = compare(load(a.old), load(a.new))
    except CompareError as e:
        print(f"compare: {e}", file=sys.stderr)
        return 2
    for k, va, vb, r, why in bad:
        print(f"DIFFERS {'/'.join(map(str, k))}: {va} -> {vb} ({why})")
    close = max((g for g in good if g[3] is not None), key=lambda g: g[3], default=None)
    if close:
        k, va, vb, r, _ = close
        print(f"closest call: {'/'.join(map(str, k))}: {va} -> {vb}, {r:.3g} of its tolerance")
    n_same = sum(g[1] == g[2] for g in good)
    print(f"{len(good) + len(bad)} figures: {len(good)} agree ({n_same} to the last digit), {len(bad)} differ")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
