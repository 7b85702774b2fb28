"""`make faults`: plant every planted fault, run the check meant to catch it, record the verdict.

Each module in axtrode/faultlib/ declares FAULTS, a list of Fault. A fault's `plant_and_check`
plants the fault (by a documented substitution on a copy, never on the real source),
runs the real check on the faulted copy and returns True when the check FAILED (caught).
Writes build/faults.json: [{fault, check, caught}], exits 1 unless every fault is caught.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
import traceback
from dataclasses import dataclass
from typing import Callable

from .paths import BUILD
from .plugins import collect


@dataclass
class Fault:
    name: str
    check: str                       # the check meant to catch it
    plant_and_check: Callable[[], bool]
    substitution: str = ""           # documented edit that plants it
    ci: bool = True                  # run in CI (all are, unless stated why not)
    # its clean check can read `make signoff`'s counts of the same files (block_faults): run after
    # the others, by when `make test`'s chain has signed the blocks off beside this stream
    reads_signoff: bool = False


def discover() -> list[Fault]:
    from . import faultlib
    return collect(faultlib, "FAULTS")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m axtrode.faults")
    ap.add_argument("--only", action="append", help="run only faults whose name contains this")
    ap.add_argument("--list", action="store_true")
    a = ap.parse_args(argv)
    faults = [f for f in discover() if not a.only or any(s in f.name for s in a.only)]
    faults.sort(key=lambda f: f.reads_signoff)          # stable: otherwise in discover()'s order
    if a.list:
        for f in faults:
            print(f"{f.name:40} {f.check:30} {f.substitution}")
        return 0
    out = []
    for f in faults:
        t0 = time.time()
        try:
            caught = bool(f.plant_and_check())
            err = None
        except Exception as e:  # a check that crashes did not demonstrate catching the fault
            caught, err = False, f"{type(e).__name__}: {e}"
            traceback.print_exc()
        rec = {"fault": f.name, "check": f.check, "caught": caught, "wall_s": round(time.time() - t0, 1)}
        if err:
            rec["error"] = err
        out.append(rec)
        print(f"fault {f.name:40} check {f.check:30} {'CAUGHT' if caught else 'NOT CAUGHT'}"
              + (f" ({err})" if err else "") + f"  [{rec['wall_s']:.0f} s]", flush=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "faults.json").write_text(json.dumps(out, indent=1))
    n = sum(r["caught"] for r in out)
    print(f"{n} of {len(out)} planted faults caught")
    return 0 if out and n == len(out) else 1


if __name__ == "__main__":
    sys.exit(main())
