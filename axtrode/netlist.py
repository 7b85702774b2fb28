"""Render the block netlists from their templates with the sizes of spec/sizing.yaml.

netlist/<cell>.spice.in is SPICE with ${section.key} placeholders (SPICE's own {expr}
braces pass through untouched); the rendered netlist goes to build/netlist/<cell>.spice. A placeholder with no
size, or a size that is not a number on the 5 nm grid where the key says um, is an error
naming the template and the field.
"""
from __future__ import annotations

import re
from pathlib import Path

import yaml

from .paths import BUILD, NETLIST, SIZING_FILE

OUT = BUILD / "netlist"


class NetlistError(ValueError):
    pass


def sizes(path: Path = SIZING_FILE) -> dict:
    try:
        return yaml.safe_load(Path(path).read_text()) or {}
    except (OSError, yaml.YAMLError) as e:
        raise NetlistError(f"{path}: cannot read sizing file: {e}") from e


def _lookup(tree: dict, dotted: str, where: str):
    node = tree
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise NetlistError(f"{where}: no size '{dotted}' in {SIZING_FILE.name}")
        node = node[part]
    return node


def _check_grid(name: str, v, where: str):
    # lengths in um (W, L, cap sides) must sit on the 5 nm manufacturing grid
    if re.search(r"(^|_)(w|l|width|length|side)(_um)?$", name.split(".")[-1]):
        if not isinstance(v, (int, float)) or isinstance(v, bool):
            raise NetlistError(f"{where}: size '{name}' = {v!r} is not a number")
        if abs(round(v / 0.005) * 0.005 - v) > 1e-9:
            raise NetlistError(f"{where}: size '{name}' = {v} um is off the 5 nm grid")


_PLACE = re.compile(r"\$\{([A-Za-z_][\w.]*)\}")


def render_text(template: str, where: str, tree: dict) -> str:
    def sub(m):
        v = _lookup(tree, m.group(1), where)
        _check_grid(m.group(1), v, where)
        return f"{v:g}" if isinstance(v, float) else str(v)
    return _PLACE.sub(sub, template)


# cells that are another cell's circuit under their own name (no template of their own, so
# they follow every change of the base template): isfet_refpixel is the isfet_pixel front-end
# whose plate faces the reference chamber (issue 10) -- the difference is in the chamber, not
# in the silicon
DERIVED = {"isfet_refpixel": "isfet_pixel"}


def rename_cell(text: str, old: str, new: str) -> str:
    """`text` with the subcircuit `old` (its .subckt and .ends lines) renamed `new`."""
    out, n = re.subn(rf"(?im)^(\.subckt|\.ends)\s+{old}\b", lambda m: f"{m.group(1)} {new}", text)
    if n != 2:
        raise NetlistError(f"cannot rename subckt {old} to {new}: {n} .subckt/.ends lines found")
    return out


def render(cell: str, tree: dict | None = None, out_dir: Path = OUT) -> Path:
    base = DERIVED.get(cell, cell)
    tpl = NETLIST / f"{base}.spice.in"
    if not tpl.is_file():
        raise NetlistError(f"{tpl}: no netlist template for cell {cell!r}")
    text = render_text(tpl.read_text(), str(tpl), sizes() if tree is None else tree)
    if base != cell:
        text = f"* {cell}: the {base} circuit under its own name (axtrode.netlist.DERIVED)\n" + \
            rename_cell(text, base, cell)
    out_dir.mkdir(parents=True, exist_ok=True)
    dest = out_dir / f"{cell}.spice"
    dest.write_text(text)
    return dest


_MOS = r"sky130_fd_pr__[np]fet_\w+"


def move_gates(text: str, net: str, new: str, model: str = _MOS) -> tuple[str, list[str]]:
    """Loop-break helper for benches: every MOS instance (`X<name> d g s b <model> ...`) whose
    GATE is on `net` gets its gate moved to `new`. Found by connectivity, never by device name,
    so it works on the rendered netlist and on an extracted one (Magic renames devices).
    Returns the new text and the models of the instances moved (caller checks the count)."""
    rx = re.compile(rf"(?im)^(X\S+\s+\S+\s+){re.escape(net)}(\s+\S+\s+\S+\s+)({model})\b")
    moved = [m.group(3).lower() for m in rx.finditer(text)]
    return rx.sub(lambda m: f"{m.group(1)}{new}{m.group(2)}{m.group(3)}", text), moved


def subckt_pins(text: str, cell: str) -> list[str]:
    """Pin names of `.subckt cell` (continuation lines included), lower case."""
    m = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+((?:[^\n]*)(?:\n\+[^\n]*)*)", text)
    if not m:
        raise NetlistError(f"no .subckt {cell}")
    return [p.lower() for p in m.group(1).replace("\n+", " ").split() if "=" not in p]
