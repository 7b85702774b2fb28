"""One place for where things live: repo folders, build folders, the kit and the tools."""
from __future__ import annotations

import functools
import os
import re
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


def kit_model_lib() -> Path:
    """The kit's combined sky130 model library (loads several times faster than libs.tech/ngspice's)."""
    lib = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise MissingTool(f"sky130A model library missing: {lib}")
    return lib


_INCLUDE = re.compile(r"(?i)^\s*\.include\s+(\"[^\"]+\"|'[^']+'|\S+)\s*$")
CONTINUOUS = "continuous/"
FET_MODELS = CONTINUOUS + "models_fet.spice"
# the kit fets axtrode draws (schematics, layouts, extractions): the only subcircuits of the kit's
# models_fet.spice a deck loads (fet_models_text)
FETS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
FET_MODELS_OURS = "models_fet_axtrode.spice"     # fet_models_text's file, beside model_lib's
_SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
_ENDS = re.compile(r"(?i)^\s*\.ends\b")


def continuous_lib_text(kit: Path, fets: Path | None = None) -> str:
    """The kit's library with, in every section, only its `.param` lines and its `continuous/`
    model files (by absolute path under $PDK_ROOT): the legacy discrete models each section also
    includes (RF fets, vpp caps, SONOS, SRAM cells: `corners/`, `rescap/`, `parameters/`) are left
    out. No axtrode netlist instantiates one of them, yet they cost ~6 s of every deck's load and
    ~1 s of every Monte Carlo sample's re-source (mc_source re-reads the library). `fets`: the file
    that stands for continuous/models_fet.spice (fet_models_text: its FETS only). The three devices
    the netlists use (nfet/pfet_g5v0d10v5, cap_mim_m3_1) and every random draw are the continuous
    files' own: the same seed gives the same sample to the last digit (tests/test_models.py). A
    netlist that used another device fails to parse (unknown subcircuit), never simulates another
    model."""
    out = [f"* {kit}: every section with its continuous/ model files only (axtrode.paths.model_lib)"]
    for n, line in enumerate(kit.read_text().splitlines(), 1):
        m = _INCLUDE.match(line)
        if m:
            inc = m.group(1).strip("\"'")
            if not inc.startswith(CONTINUOUS):
                continue
            line = f'.include "{fets if fets is not None and inc == FET_MODELS else kit.parent / inc}"'
        elif line.lstrip().lower().startswith(".include"):
            raise MissingTool(f"{kit}: line {n}: an .include this reader does not parse: {line!r}")
        out.append(line)
    return "\n".join(out) + "\n"


def fet_models_text(src: Path, fets=FETS) -> str:
    """The kit's continuous/models_fet.spice with only the subcircuits of `fets` (and every line
    outside a subcircuit): its other 20 fets (1.8 V, 20 V, ESD, ...) made ~0.75 s of every deck's
    1.05 s model load (one 5 V nfet op: 1.05 -> 0.31 s CPU). Their mismatch draws are made inside
    their own subcircuits, at instantiation, so leaving them out moves no draw of the two kept."""
    out, inside, found = [f"* {src}: the subcircuits {', '.join(fets)} only (axtrode.paths.model_lib)"], None, set()
    for n, line in enumerate(src.read_text().splitlines(), 1):
        m = _SUBCKT.match(line)
        if m:
            if inside is not None:
                raise MissingTool(f"{src}: line {n}: .subckt {m.group(1)} inside .subckt {inside}")
            inside = m.group(1).lower()
        if inside is None or inside in fets:
            out.append(line)
        if inside is not None and _ENDS.match(line):
            found.add(inside)
            inside = None
    if inside is not None:
        raise MissingTool(f"{src}: .subckt {inside} has no .ends")
    missing = [f for f in fets if f not in found]
    if missing:
        raise MissingTool(f"{src}: no .subckt {', '.join(missing)}")
    return "\n".join(out) + "\n"


@functools.lru_cache(maxsize=None)
def model_lib() -> Path:
    """The library every deck's `.lib` names: the kit's sections on its continuous models only
    (continuous_lib_text), their fets FETS only (fet_models_text); both written under build/kit/
    (never committed) from the installed kit, once a process (every deck's header names it)."""
    from .netlist import publish          # netlist imports this module
    kit = kit_model_lib()
    dest = BUILD / "kit" / "sky130_continuous.lib.spice"
    dest.parent.mkdir(parents=True, exist_ok=True)
    fets = publish(dest.with_name(FET_MODELS_OURS), fet_models_text(kit.parent / FET_MODELS))
    return publish(dest, continuous_lib_text(kit, fets))


def require_tools(names=TOOLS) -> None:
    missing = [t for t in names if shutil.which(t) is None]
    if missing:
        raise MissingTool("required tool(s) not on PATH: " + ", ".join(missing))
    pdk_root()
