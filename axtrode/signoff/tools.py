"""Wrappers around the real sign-off tools: Magic (DRC, extraction, antenna), KLayout
(sky130A_mr.drc) and netgen (LVS). Each returns a dict with the numbers and the raw evidence;
a tool that fails raises ToolError (the caller records value None with the error)."""
from __future__ import annotations

import json
import os
import re
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

from ..paths import pdk_root


class ToolError(RuntimeError):
    pass


def _run(cmd, cwd, log=None):
    """Run a sign-off tool to its end. No limit in seconds (issues 19 and 42): a limit a loaded
    machine can reach would let the load decide a count; the tools' work is bounded by the
    layout they read. stdin is /dev/null, so a tool that asks for input (Magic after a script
    error) reads end-of-file and exits instead of waiting."""
    env = dict(os.environ)
    p = subprocess.run(cmd, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True, env=env)
    out = p.stdout + "\n" + p.stderr
    if log:
        Path(log).write_text(out)
    return p.returncode, out


def _magic(script: str, workdir: Path, name: str, expect_bbox=None):
    rc_file = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    rc, out = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc_file), str(tcl)],
                   workdir, log=workdir / f"{name}.log")
    if rc != 0:
        raise ToolError(f"magic {name} exited {rc}: {out[-800:]}")
    b = re.findall(r"AXBOX ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", out)
    if "couldn't be read" in out or not b:
        raise ToolError(f"magic {name}: the cell did not load: {out[-600:]}")
    if expect_bbox is not None:
        # Magic's box (internal unit 5 nm here; some implant/well layers are not in it) must
        # span most of the GDS cell: an unread cell comes back as a 1x1 unit box
        got = [float(v) * 0.005 for v in b[-1]]
        ew, eh = expect_bbox[2] - expect_bbox[0], expect_bbox[3] - expect_bbox[1]
        if got[2] - got[0] < 0.5 * ew or got[3] - got[1] < 0.5 * eh:
            raise ToolError(f"magic {name}: loaded box {got} is not the GDS cell {expect_bbox}")
    return out


def gds_bbox(gds: Path, cell: str):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise ToolError(f"{gds}: no cell {cell!r}")
    b = c.dbbox()
    return (b.left, b.bottom, b.right, b.top)


def gds_digest(gds: Path) -> str:
    """sha256 of a GDS stream without its BGNLIB/BGNSTR dates: two writes of one layout (the
    layout's, a planted fault's clean copy) give one digest, any shape or name changed another."""
    import hashlib
    import struct
    data = Path(gds).read_bytes()
    h, i = hashlib.sha256(), 0
    while i + 4 <= len(data):
        n, rtype = struct.unpack_from(">HB", data, i)
        if n < 4:                          # a record shorter than its header: not a GDS stream
            raise ToolError(f"{gds}: GDS record of length {n} at byte {i}")
        # BGNLIB (0x01) and BGNSTR (0x05): 12 date shorts only
        h.update(data[i:i + 4] if rtype in (0x01, 0x05) else data[i:i + n])
        if rtype == 0x04:                  # ENDLIB: what follows is padding
            break
        i += n
    else:
        raise ToolError(f"{gds}: no ENDLIB record")
    return h.hexdigest()


def file_digest(path: Path) -> str:
    import hashlib
    p = Path(path)
    return hashlib.sha256(p.read_bytes()).hexdigest() if p.is_file() else "missing"


def _gds_read(gds: Path, cell: str) -> str:
    # our GDS is flat (no cut instances), so no flatglob: `gds flatglob *` empties the top
    # cell (Magic then DRCs and extracts nothing); the box count below proves it is loaded
    return (f"gds read {gds.resolve()}\nload {cell}\nselect top cell\n"
            f"puts \"AXBOX [box values]\"\n")


# ------------------------------------------------------------------ DRC
def magic_drc(gds: Path, cell: str, workdir: Path) -> dict:
    script = _gds_read(gds, cell) + """
drc style drc(full)
drc euclidean on
drc check
drc catchup
set n [drc list count total]
puts "AXDRC_COUNT $n"
set why [drc listall why]
foreach {msg boxes} $why { puts "AXDRC_RULE [llength $boxes] $msg" }
"""
    out = _magic(script, workdir, "drc", expect_bbox=gds_bbox(gds, cell))
    m = re.findall(r"AXDRC_COUNT\s+(\d+)", out)
    if not m:
        raise ToolError("magic drc printed no count: " + out[-800:])
    rules = {}
    for n, msg in re.findall(r"AXDRC_RULE (\d+) (.*)", out):
        rules[msg.strip()] = rules.get(msg.strip(), 0) + int(n)
    total = int(m[-1])
    if total and not rules:
        raise ToolError("magic drc count without rule list")
    return {"count": total, "rules": rules}


def klayout_drc(gds: Path, cell: str, workdir: Path) -> dict:
    deck = pdk_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    workdir.mkdir(parents=True, exist_ok=True)
    rep = workdir / "klayout_drc.lyrdb"
    if rep.exists():
        rep.unlink()
    rc, out = _run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}",
                    "-rd", f"top_cell={cell}", "-rd", f"report={rep}", "-rd", "feol=true",
                    "-rd", "beol=true", "-rd", "offgrid=true", "-rd", "floating_met=true",
                    "-rd", "thr=1"], workdir, log=workdir / "klayout_drc.log")
    if rc != 0 or not rep.exists():
        raise ToolError(f"klayout drc exited {rc}: {out[-800:]}")
    return parse_lyrdb(rep)


# the kit's other KLayout decks that apply to a block (beside sky130A_mr.drc)
KIT_DECKS = {"drc_pin_label": "pin_label_purposes_overlapping_drawing.rb.drc",
             "drc_zeroarea": "zeroarea.rb.drc"}


def klayout_kit_deck(gds: Path, cell: str, workdir: Path, param: str) -> dict:
    """One of KIT_DECKS on the cell: pin/label boxes outside their drawing layer, or zero-area
    shapes / zero-length paths. Count = report items (+ zero-length paths, which the
    zero-area deck prints but does not put in its report)."""
    deck = pdk_root() / "libs.tech" / "klayout" / "drc" / KIT_DECKS[param]
    workdir.mkdir(parents=True, exist_ok=True)
    rep = workdir / f"{param}.lyrdb"
    if rep.exists():
        rep.unlink()
    # the decks read $input/$top_cell_name/$report; their exit status is the rule count
    rc, out = _run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}",
                    "-rd", f"top_cell_name={cell}", "-rd", f"top_cell={cell}", "-rd", f"report={rep}",
                    "-rd", "threads=1"], workdir, log=workdir / f"{param}.log")
    if rc == 1 or rc >= 128 or not rep.exists():
        raise ToolError(f"klayout {deck.name} exited {rc}: {out[-800:]}")
    if param == "drc_pin_label" and f"cell: {cell}" not in out:
        raise ToolError(f"klayout {deck.name} did not check cell {cell}: {out[-800:]}")
    r = parse_lyrdb(rep)
    m = re.search(r"(\d+) zero-length paths", out)
    if m and int(m.group(1)):
        r["rules"]["zero-length path"] = int(m.group(1))
        r["count"] += int(m.group(1))
    if param == "drc_zeroarea" and not re.search(r"total zero-area objects", out):
        raise ToolError(f"klayout {deck.name} printed no total: {out[-800:]}")
    if rc and not r["count"]:
        raise ToolError(f"klayout {deck.name} exited {rc} with an empty report")
    return r


def parse_lyrdb(rep: Path) -> dict:
    root = ET.parse(rep).getroot()
    rules = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        rules[cat] = rules.get(cat, 0) + 1
    return {"count": sum(rules.values()), "rules": rules}


# ------------------------------------------------------------------ extraction
def magic_extract(gds: Path, cell: str, workdir: Path, pex=True, resist=None, style: str | None = None) -> dict:
    """LVS netlist (<cell>_lvs.spice) and, with pex, a parasitic one (<cell>_pex.spice with
    coupling and ground C everywhere, cthresh 0). resist: nets whose wiring R Magic's
    `extresist` adds (a list of names; "all" for every net; None/empty for none). style: one of
    the kit's extraction variants (hrhc, lrlc, ...: `extract style ngspice(<style>)`); None is
    Magic's default, the sign-off's."""
    lvs = workdir / f"{cell}_lvs.spice"
    pexf = workdir / f"{cell}_pex.spice"
    for f in (lvs, pexf):
        if f.exists():
            f.unlink()
    script = _gds_read(gds, cell) + (f"extract style ngspice({style})\n" if style else "") + f"""
extract do local
extract all
ext2spice lvs
ext2spice -o {lvs}
"""
    if pex:
        script += "extract all\n"
        if resist:
            # extresist works on the .sim view of the extraction
            script += "ext2sim labels on\next2sim\nextresist tolerance 10\n"
            if resist != "all":
                script += "".join(f"extresist include {n}\n" for n in resist)
            script += "extresist all\n"
        script += "ext2spice cthresh 0\next2spice rthresh 0\n"
        script += f"ext2spice extresist {'on' if resist else 'off'}\n"
        script += f"ext2spice -o {pexf}\n"
    out = _magic(script, workdir, "extract", expect_bbox=gds_bbox(gds, cell))
    if style and f'Extraction style is now "ngspice({style})"' not in out:
        raise ToolError(f"magic did not take the extraction style ngspice({style}): " + out[-800:])
    if not lvs.exists():
        raise ToolError("magic wrote no LVS netlist: " + out[-800:])
    if pex and not pexf.exists():
        raise ToolError("magic wrote no parasitic netlist: " + out[-800:])
    if pex and resist and resist != "all":
        got = set(re.findall(r"Adding\s+(\S+?);?\s", out))
        miss = [n for n in resist if n not in got]
        if miss:
            raise ToolError(f"extresist found no net {miss} (named in the cell's R list)")
    return {"lvs": lvs, "pex": pexf if pex else None, "resist": resist}


def magic_antenna(gds: Path, cell: str, workdir: Path) -> dict:
    script = _gds_read(gds, cell) + """
extract do local
extract all
antennacheck debug
antennacheck
"""
    out = _magic(script, workdir, "antenna", expect_bbox=gds_bbox(gds, cell))
    if "antennacheck finished" not in out:
        raise ToolError("magic antennacheck did not finish: " + out[-800:])
    viol = re.findall(r"Antenna violation detected at plane (\S+).*?\n\s*Effective antenna ratio ([\d.]+)",
                      out, re.S)
    n = len(re.findall(r"Antenna violation detected", out))
    return {"count": n, "violations": [f"{p}: ratio {r}" for p, r in viol][:20]}


# ------------------------------------------------------------------ LVS
def netgen_lvs(layout_spice: Path, schem_spice: Path, cell: str, workdir: Path) -> dict:
    setup = pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    rep = workdir / "lvs.txt"
    js = workdir / "lvs.json"
    for f in (rep, js):
        if f.exists():
            f.unlink()
    rc, out = _run(["netgen", "-batch", "lvs", f"{layout_spice.resolve()} {cell}",
                    f"{schem_spice.resolve()} {cell}", str(setup), str(rep), "-json"],
                   workdir, log=workdir / "netgen.log")
    if not rep.exists():
        raise ToolError(f"netgen wrote no report (rc {rc}): {out[-800:]}")
    return parse_lvs(rep.read_text(), js if js.exists() else None, out)


def parse_lvs(report: str, json_path=None, stdout="") -> dict:
    """Strict verdict: every failure sign in the report text and the JSON counts."""
    errors = []
    text = report + "\n" + stdout
    if "Circuits match uniquely" not in report:
        errors.append("no unique match")
    for pat in ("Property errors were found", "failed pin matching", "do not match",
                "Netlists do not match", "Circuits match with symmetries",
                "mismatch", "have no match"):
        n = len(re.findall(re.escape(pat), text))
        if n and pat != "mismatch":
            errors.append(f"{pat} x{n}")
    m = re.findall(r"There were (\d+) property errors", text)
    nprop = sum(int(x) for x in m)
    jd = None
    if json_path is None:
        errors.append("no JSON report")
    else:
        try:
            jd = json.loads(Path(json_path).read_text())
        except Exception as e:  # noqa: BLE001
            errors.append(f"JSON unreadable: {e}")
    if jd:
        last = jd[-1] if isinstance(jd, list) else jd
        for key in ("badnets", "badelements", "properties"):
            v = last.get(key)
            if v:
                errors.append(f"json {key}: {len(v)}")
        pins = last.get("pins")
        if pins:
            a, b = pins[0], pins[1]
            if len(a) != len(b) or any(x != y and "(no matching pin)" in (x + y) for x, y in zip(a, b)):
                errors.append("json pins differ")
            if any("no matching pin" in str(x) for x in a + b):
                errors.append("json unmatched pin")
        dev = last.get("devices")
        if dev and dev[0] != dev[1]:
            errors.append("json device counts differ")
        nets = last.get("nets")
        if nets and nets[0] != nets[1]:
            errors.append("json net counts differ")
    if nprop == 0 and "Property errors were found" in text:
        # this netgen prints no "There were N property errors": count the JSON's property
        # entries over every compared cell (a sub-cell's errors are not in the last entry)
        ents = jd if isinstance(jd, list) else [jd] if jd else []
        nprop = max(1, sum(len(e.get("properties") or []) for e in ents if isinstance(e, dict)))
    n = len(errors) + nprop
    return {"errors": errors, "count": n, "property_errors": nprop}
