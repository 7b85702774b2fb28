"""Render the block netlists from their templates with the sizes of spec/sizing.yaml.

netlist/<cell>.spice.in is SPICE with ${section.key} placeholders (SPICE's own {expr}
braces pass through untouched); the rendered netlist goes to build/netlist/<cell>.spice. A placeholder with no
size, or a size that is not a number on the 5 nm grid where the key says um, is an error
naming the template and the field.
"""
from __future__ import annotations

import os
import re
import threading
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


def publish(dest: Path, text: str) -> Path:
    """Write `text` to `dest` unless it already holds it, by an atomic replace: decks running in
    parallel include these files (make characterize: a job rendered the buffer while another's
    ngspice read it half-written, "unknown subckt classab_buffer")."""
    dest = Path(dest)
    if dest.is_file() and dest.read_text() == text:
        return dest
    # a tmp name per process and thread: decks and benches publish from parallel threads too
    tmp = dest.with_name(f".{dest.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, dest)
    return dest


def text_of(cell: str, tree: dict | None = None) -> str:
    """The rendered netlist text of `cell`, written nowhere (a composite's own top: its file is the
    composite's, so writing the top alone there would hand a parallel reader half a circuit)."""
    base = DERIVED.get(cell, cell)
    tpl = NETLIST / f"{base}.spice.in"
    if not tpl.is_file():
        raise NetlistError(f"{tpl}: no netlist template for cell {cell!r}")
    text = render_text(tpl.read_text(), str(tpl), sizes() if tree is None else tree)
    if base != cell:
        text = f"* {cell}: the {base} circuit under its own name (axtrode.netlist.DERIVED)\n" + \
            rename_cell(text, base, cell)
    return text


def render(cell: str, tree: dict | None = None, out_dir: Path | None = None) -> Path:
    """build/netlist/<cell>.spice (out_dir/<cell>.spice) from its template and the sizes. The
    default folder is read at the call (OUT), so a planted fault that draws with other sizes sends
    every rendering of the generators it calls to its own folder (faultlib/block_faults._build)."""
    out_dir = Path(out_dir) if out_dir is not None else OUT
    out_dir.mkdir(parents=True, exist_ok=True)
    return publish(out_dir / f"{cell}.spice", text_of(cell, tree))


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


def check_instance(owner: str, top: str, inst: str, cell: str, want: list[str],
                   internal=()) -> None:
    """A composite cell's instance `inst` of `cell` in the rendered `top` connects exactly the
    nets `want` (the sub-cell's pins in order, renamed to the composite's nets), each of them a
    pin of the composite or one of its `internal` nets: else an error naming the template and
    the instance."""
    m = re.search(rf"(?im)^{inst}\s+(.*?)\s+{cell}\s*$", top)
    if not m:
        raise NetlistError(f"{owner}.spice.in: no instance {inst} of {cell}")
    have = [n.lower() for n in m.group(1).split()]
    if have != want:
        raise NetlistError(f"{owner}.spice.in: {inst} connects {have}, but {cell}'s pins give {want}")
    pins = subckt_pins(top, owner)
    extra = [n for n in want if n not in pins and n not in internal]
    if extra:
        raise NetlistError(f"{owner}.spice.in: {inst} ({cell}) nets {extra} are not {owner} pins")


def render_composite(cell: str, parts: tuple, top_text, tree=None, out_dir: Path | None = None) -> Path:
    """build/netlist/<cell>.spice (out_dir/<cell>.spice): the rendered sub-cells `parts` (in the
    same folder) and the composite's own top (`top_text(subs, tree)`, which checks its instances
    against the sub-cells' pins)."""
    out_dir = Path(out_dir) if out_dir is not None else OUT
    subs = {c: render(c, tree, out_dir).read_text() for c in parts}
    text = "\n".join(subs[c] for c in parts) + "\n" + top_text(subs, tree)
    return publish(Path(out_dir) / f"{cell}.spice", text)


def _logical_lines(text: str) -> list[tuple[int, int, str]]:
    """(start, end, joined text) of each SPICE statement, `+` continuations joined."""
    out, pos = [], 0
    lines = text.split("\n")
    i = 0
    offs = []
    for l in lines:
        offs.append(pos)
        pos += len(l) + 1
    while i < len(lines):
        j = i + 1
        while j < len(lines) and lines[j].lstrip().startswith("+"):
            j += 1
        out.append((i, j, " ".join([lines[i]] + [l.lstrip()[1:] for l in lines[i + 1:j]])))
        i = j
    return out


def subckt_body(text: str, cell: str) -> tuple[int, int]:
    """Line range (first body line, .ends line) of `.subckt cell` in text.split('\\n')."""
    lines = text.split("\n")
    start = next((k for k, l in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\b", l)), None)
    if start is None:
        raise NetlistError(f"no .subckt {cell}")
    end = next((k for k in range(start + 1, len(lines)) if re.match(r"(?i)^\.ends\b", lines[k])), None)
    if end is None:
        raise NetlistError(f".subckt {cell} has no .ends")
    return start, end


def resistive_net(text: str, cell: str, net: str) -> set[str]:
    """Every node of `cell` joined to `net` through resistors (R elements): the whole wire of the
    net in a parasitic netlist (extresist splits it into <net>.t<k>/<net>.n<k>; found here by the
    resistors, not by those names). Lower case."""
    s, e = subckt_body(text, cell)
    lines = text.split("\n")
    adj: dict[str, set[str]] = {}
    for _, _, l in _logical_lines("\n".join(lines[s + 1:e])):
        t = l.split()
        if len(t) >= 3 and t[0][0] in "Rr":
            a, b = t[1].lower(), t[2].lower()
            adj.setdefault(a, set()).add(b)
            adj.setdefault(b, set()).add(a)
    seen, todo = {net.lower()}, [net.lower()]
    while todo:
        for m in adj.get(todo.pop(), ()):
            if m not in seen:
                seen.add(m)
                todo.append(m)
    return seen


def break_gates(text: str, cell: str, nodes: set[str], new: str, model: str = _MOS) -> tuple[str, list[str]]:
    """Inside `.subckt cell`: every MOS instance (`X<any name> d g s b <model> ...`, continuation
    lines allowed) whose GATE is one of `nodes` gets its gate moved to `new`. By connectivity only
    (Magic renames devices). Returns the new text and the models of the instances moved."""
    s, e = subckt_body(text, cell)
    lines = text.split("\n")
    rx = re.compile(rf"(?i)^(X\S+\s+\S+\s+)(\S+)(\s+\S+\s+\S+\s+)({model})\b")
    moved = []
    for k in range(s + 1, e):
        m = rx.match(lines[k])
        if m and m.group(2).lower() in nodes:
            lines[k] = m.group(1) + new + m.group(3) + m.group(4) + lines[k][m.end():]
            moved.append(m.group(4).lower())
    return "\n".join(lines), moved
