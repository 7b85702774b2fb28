"""One place for where things live: repo folders, build folders, the kit and the tools."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec"
NETLIST = ROOT / "netlist"
BENCH = ROOT / "bench"
DOCS = ROOT / "docs"
BUILD = Path(os.environ.get("AXTRODE_BUILD", ROOT / "build"))
RESULTS = BUILD / "results"          # one JSON list of records per bench / sign-off run
SIZING_FILE = SPEC / "sizing.yaml"   # written by `python -m axtrode.sizing`, read by netlists

TOOLS = ("ngspice", "magic", "netgen", "klayout")


class MissingTool(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    p = Path(root) / "sky130A" if root else None
    if not p or not p.is_dir():
        raise MissingTool(
            f"sky130A PDK not found: set PDK_ROOT so that $PDK_ROOT/sky130A exists (PDK_ROOT={root!r})")
    return p


def model_lib() -> Path:
    """The combined sky130 model library (loads several times faster than libs.tech/ngspice's)."""
    lib = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise MissingTool(f"sky130A model library missing: {lib}")
    return lib


def require_tools(names=TOOLS) -> None:
    missing = [t for t in names if shutil.which(t) is None]
    if missing:
        raise MissingTool("required tool(s) not on PATH: " + ", ".join(missing))
    pdk_root()
