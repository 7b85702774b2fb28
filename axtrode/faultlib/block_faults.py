"""Layout faults planted in the real blocks (isfet_pixel; isfet_frontend once it has a
generator), each caught by the sign-off check meant for it, on the same tools as `make signoff`.

Planting is generic over a cell and its named targets (BlockTargets): the real generator
draws the block, one documented geometry edit is made on a copy of its Canvas, the faulted
GDS goes to build/faults/blocks/<cell>/<fault>/ and the check runs against the block's real
LVS schematic (the rendered netlist + dummies, as `make layout` writes it). A fault counts as
caught only if the same check passes the clean block.

  guard ring removed   every tap rectangle of one MOS group's ring deleted -> ring check
                       (both DRC decks stay clean on this one: it is why the ring check exists)
  spacing cut          a stub of net A drawn towards net B up to half the layer spacing
                       -> Magic drc(full) AND KLayout sky130A_mr.drc
  short                the same stub drawn into net B -> LVS
  open                 one wire of a net deleted whose removal splits the net into two parts
                       that each reach a device contact -> LVS
  device mis-sized     the block redrawn with one device size off (via the generator's `sz`
                       argument), against the real schematic -> LVS property error
"""
from __future__ import annotations

import copy
import functools
from dataclasses import dataclass
from pathlib import Path
import inspect
import json

import klayout.db as kdb

from ..faults import Fault
from ..paths import BUILD

WORK = BUILD / "faults" / "blocks"
# which cut joins which two layers (for the open's connectivity)
CUTS = {"mcon": ("li", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3"),
        "via3": ("met3", "met4"), "via4": ("met4", "met5")}
METALS = ("li", "met1", "met2", "met3", "met4", "met5")


@dataclass
class BlockTargets:
    cell: str
    ring_box: object                  # (Canvas) -> outer box of the MOS group ring to delete
    ring_what: str                    # e.g. "p+ ring around the OTA input pair"
    spacing: tuple                    # (layer, net_a, net_b)
    short: tuple                      # (layer, net_a, net_b)
    open_nets: tuple                  # nets to try, in order, for the open
    missize: tuple                    # (sizing section, key, factor): the key device drawn off-size
    missize_what: str = ""


# ---------------------------------------------------------------- generic edits
def _rb(r):
    return (r.x1, r.y1, r.x2, r.y2)


def _gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2])
    dy = max(b[1] - a[3], a[1] - b[3])
    return dx, dy


def drop_ring(cv, box):
    """Delete every tap rectangle inside box (the ring's diffusion; its li/metal stay)."""
    x1, y1, x2, y2 = box
    n0 = len(cv.rects)
    cv.rects = [r for r in cv.rects if not (r.layer == "tap" and r.x1 >= x1 - 1e-6 and r.y1 >= y1 - 1e-6
                                           and r.x2 <= x2 + 1e-6 and r.y2 <= y2 + 1e-6)]
    if len(cv.rects) == n0:
        raise ValueError(f"{cv.name}: no tap rectangle inside {box}")
    return f"{n0 - len(cv.rects)} tap rectangles deleted inside ({', '.join(f'{v:.3f}' for v in box)})"


def stub_towards(cv, layer, net_a, net_b, leave):
    """Draw a layer-width stub of net_a from its shape nearest a net_b shape (facing it over
    at least the layer width) towards that shape, stopping `leave` um short of it (leave < 0:
    into it). The stub touches no other net's shape. Returns a description."""
    from ..layout.rules import R, snap
    w = R(f"{layer}.w")
    A = [r for r in cv.rects if r.layer == layer and r.net == net_a]
    B = [r for r in cv.rects if r.layer == layer and r.net == net_b]
    others = [r for r in cv.rects if r.layer == layer and r.net not in (net_a, net_b)]
    cands = []
    for a in A:
        for b in B:
            dx, dy = _gap(_rb(a), _rb(b))
            if dx > 0 and dy <= -w:                  # side by side, facing over >= w
                cands.append((dx, a, b, "x"))
            elif dy > 0 and dx <= -w:                # one above the other
                cands.append((dy, a, b, "y"))
    cands.sort(key=lambda c: c[0])
    for g, a, b, axis in cands:
        if g <= leave + 1e-9:
            continue
        if axis == "x":
            o1, o2 = max(a.y1, b.y1), min(a.y2, b.y2)
            c = snap((o1 + o2) / 2)
            ya, yb = snap(c - w / 2), snap(c - w / 2) + w
            if a.x2 <= b.x1:
                box = (a.x2 - w, ya, b.x1 - leave, yb)
            else:
                box = (b.x2 + leave, ya, a.x1 + w, yb)
        else:
            o1, o2 = max(a.x1, b.x1), min(a.x2, b.x2)
            c = snap((o1 + o2) / 2)
            xa, xb = snap(c - w / 2), snap(c - w / 2) + w
            if a.y2 <= b.y1:
                box = (xa, a.y2 - w, xb, b.y1 - leave)
            else:
                box = (xa, b.y2 + leave, xb, a.y1 + w)
        box = tuple(snap(v) for v in box)
        # no other net anywhere near the stub (only the one planted fault)
        if any(_gap(box, _rb(o))[0] < R(f"{layer}.s") and _gap(box, _rb(o))[1] < R(f"{layer}.s")
               for o in others):
            continue
        cv.rect(layer, *box, net_a)
        return (f"{layer} stub of {net_a} at {box} drawn towards {net_b}, "
                f"{'into it' if leave < 0 else f'{leave:g} um from it'}")
    raise ValueError(f"{cv.name}: no {layer} {net_a}/{net_b} pair to plant the fault on")


def _components(rects, net):
    """Connected parts of one net's li..met5 shapes (joined by same-net cuts); per part:
    whether it reaches a device contact (an li shape over a licon)."""
    idx = lambda b: kdb.Box(*(int(round(v * 1000)) for v in b))   # noqa: E731
    polys = []           # (layer, polygon)
    for L in METALS:
        reg = kdb.Region([idx(_rb(r)) for r in rects if r.layer == L and r.net == net]).merged()
        polys += [(L, p) for p in reg.each()]
    licon = kdb.Region([idx(_rb(r)) for r in rects if r.layer == "licon"])
    parent = list(range(len(polys)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    by_layer = {}
    for i, (L, p) in enumerate(polys):
        by_layer.setdefault(L, []).append(i)
    for cut, (lo, hi) in CUTS.items():
        for r in rects:
            if r.layer != cut or r.net != net:
                continue
            cb = idx(_rb(r))
            a = [i for i in by_layer.get(lo, []) if polys[i][1].bbox().overlaps(cb) and
                 not (kdb.Region(polys[i][1]) & kdb.Region(cb)).is_empty()]
            b = [i for i in by_layer.get(hi, []) if polys[i][1].bbox().overlaps(cb) and
                 not (kdb.Region(polys[i][1]) & kdb.Region(cb)).is_empty()]
            for i in a[1:] + b:
                parent[find(i)] = find(a[0] if a else b[0])
    parts = {}
    for i, (L, p) in enumerate(polys):
        dev = L == "li" and not (kdb.Region(p) & licon).is_empty()
        k = find(i)
        parts[k] = parts.get(k, False) or dev
    return parts


def cut_net(cv, nets, layers=("met1", "met2")):
    """Delete the first wire (largest first) of the first net in `nets` whose removal leaves
    that net in two or more parts that each reach a device contact."""
    for net in nets:
        base = sum(_components(cv.rects, net).values())
        wires = sorted((r for r in cv.rects if r.layer in layers and r.net == net),
                       key=lambda r: -(r.x2 - r.x1) * (r.y2 - r.y1))
        for r in wires[:60]:
            rest = [x for x in cv.rects if x is not r]
            if sum(_components(rest, net).values()) > base:
                cv.rects = rest
                return f"{r.layer} wire of {net} at {_rb(r)} deleted (the net falls in two)"
    raise ValueError(f"{cv.name}: no single wire of {nets} opens the net")


# ---------------------------------------------------------------- the real block
def _build(cell, sz=None):
    """The block's Canvas from its real generator (as `make layout` calls it). sz: sizes to
    draw with instead of spec/sizing.yaml (the generators read them through netlist.sizes(),
    which is swapped for the call: no generator change needed)."""
    from .. import netlist
    from ..layout.blocks import CACHED_BLOCKS, _builder, block_canvas
    if sz is None and cell in CACHED_BLOCKS:      # the canvas `make layout` drew (cached by source)
        return block_canvas(cell, netlist.text_of(cell))
    fn = _builder(cell)
    kw = {}
    if "text" in inspect.signature(fn).parameters:     # the buffer draws what its netlist text says
        kw["text"] = netlist.render(cell, tree=sz, out_dir=WORK / cell / "netlist").read_text()
    if sz is None:
        return fn(cell, **kw)
    # the generators read the sizes through netlist.sizes and render their sub-cells to netlist.OUT:
    # both swapped for the call, so no off-size netlist ever lands in build/netlist, where the
    # benches running beside the faults read the real ones
    real, out = netlist.sizes, netlist.OUT
    netlist.sizes = lambda *a, **k: sz
    netlist.OUT = WORK / cell / "netlist"
    try:
        return fn(cell, **kw)
    finally:
        netlist.sizes, netlist.OUT = real, out


@functools.lru_cache(maxsize=None)
def _clean(cell):
    return _build(cell)


@functools.lru_cache(maxsize=None)
def _schematic(cell) -> Path:
    """The block's real LVS schematic: the rendered netlist plus the clean layout's dummies."""
    from .. import netlist
    from ..layout.blocks.common import lvs_schematic
    dest = WORK / cell / "schematic" / f"{cell}.spice"
    dest.parent.mkdir(parents=True, exist_ok=True)
    lvs = getattr(_clean(cell), "meta", {}).get("lvs")
    if lvs:                 # a block of blocks (isfet_frontend) carries its own LVS text
        dest.write_text(lvs)
        return dest
    # text_of writes nowhere: render() of a composite (isfet_column) would write its top cell alone
    # over build/netlist/isfet_column.spice, half a circuit for the benches reading it beside
    return lvs_schematic(netlist.text_of(cell), cell, _clean(cell), dest)


def _write(cv, cell, tag):
    d = WORK / cell / tag
    d.mkdir(parents=True, exist_ok=True)
    gds = d / f"{cell}.gds"
    cv.write_gds(gds)
    return gds, _schematic(cell), d


# ---------------------------------------------------------------- checks (real tools)
def _ring(gds, sch, d, cell):
    from ..signoff.ringcheck import ring_check
    n = ring_check(gds, cell)["count"]
    return n > 0, {"ring": n}


def _drc(gds, sch, d, cell):
    from ..signoff import tools
    m = tools.magic_drc(gds, cell, d / "drc_magic")["count"]
    k = tools.klayout_drc(gds, cell, d / "drc_klayout")["count"]
    return m > 0 and k > 0, {"drc_magic": m, "drc_klayout": k}     # caught only if BOTH flag it


def _drc_both(gds, sch, d, cell):
    """(counts only) both decks, for the record of what the ring fault does to DRC."""
    return _drc(gds, sch, d, cell)


def _lvs_run(gds, sch, d, cell):
    from ..signoff import tools
    ex = tools.magic_extract(gds, cell, d / "extract", pex=False)
    return tools.netgen_lvs(ex["lvs"], sch, cell, d / "extract")


def _lvs_verdict(r):
    return r["count"] > 0, {"lvs": r["count"], "errors": r["errors"][:5]}


def _lvsprop_verdict(r):
    prop = r["property_errors"] > 0 or any("Property" in e or "properties" in e for e in r["errors"])
    return r["count"] > 0 and prop, {"lvs": r["count"], "property_errors": r["property_errors"]}


def _lvs(gds, sch, d, cell):
    return _lvs_verdict(_lvs_run(gds, sch, d, cell))


def _lvsprop(gds, sch, d, cell):
    return _lvsprop_verdict(_lvs_run(gds, sch, d, cell))


CHECKS = {"ring": _ring, "drc": _drc, "lvs": _lvs, "lvsprop": _lvsprop}
LVS_VERDICTS = {"lvs": _lvs_verdict, "lvsprop": _lvsprop_verdict}
LOG = {}          # (cell, fault) -> what was planted and what the check counted


@functools.lru_cache(maxsize=None)
def _clean_lvs(cell):
    """One extraction and LVS of the clean block, read by both LVS verdicts (lvs, lvsprop)."""
    return _lvs_run(*_write(_clean(cell), cell, "clean_lvs"), cell)


# the sign-off steps whose counts decide each check on the clean block
SIGNOFF_STEPS = {"ring": ("guard_ring",), "drc": ("drc_magic", "drc_klayout"), "lvs": ("lvs",), "lvsprop": ("lvs",)}


def _signed_off(cell, check, gds, sch):
    """The counts of `check` that `make signoff` recorded for the cell (build/results/
    signoff_<cell>.json), when they were made from this very GDS and LVS schematic (the records'
    made_from digests; the GDS's dates left out); None otherwise: no record, another layout or
    schematic, or a step that did not run."""
    from ..paths import RESULTS
    from ..signoff import tools
    try:
        recs = {r["parameter"]: r for r in json.loads((RESULTS / f"signoff_{cell}.json").read_text())}
    except (OSError, ValueError, TypeError, KeyError):
        return None
    want = {"gds": tools.gds_digest(gds), "schematic": tools.file_digest(sch)}
    got = {}
    for p in SIGNOFF_STEPS[check]:
        r = recs.get(p)
        if not isinstance(r, dict) or r.get("value") is None or (r.get("detail") or {}).get("made_from") != want:
            return None
        got[p] = r
    return got


def _verdict_of_records(check, recs):
    """(caught, counts) of `check` from sign-off records, by the same rule as CHECKS/LVS_VERDICTS."""
    if check == "ring":
        n = int(recs["guard_ring"]["value"])
        return n > 0, {"ring": n}
    if check == "drc":
        m, k = int(recs["drc_magic"]["value"]), int(recs["drc_klayout"]["value"])
        return m > 0 and k > 0, {"drc_magic": m, "drc_klayout": k}
    d = recs["lvs"].get("detail") or {}
    return LVS_VERDICTS[check]({"count": int(recs["lvs"]["value"]), "errors": d.get("errors", []),
                                "property_errors": d.get("property_errors", 0)})


@functools.lru_cache(maxsize=None)
def _clean_passes(cell, check) -> bool:
    # the same tool on the same files gives the same count: the sign-off's, when it signed off
    # exactly this clean copy, is read instead of running Magic/KLayout/netgen on it again
    gds, sch, d = _write(_clean(cell), cell, f"clean_{check}")
    recs = _signed_off(cell, check, gds, sch)
    if recs is not None:
        caught, det = _verdict_of_records(check, recs)
        det = {**det, "from": "make signoff's record of this GDS and schematic"}
    elif check in LVS_VERDICTS:
        caught, det = LVS_VERDICTS[check](_clean_lvs(cell))
    else:
        caught, det = CHECKS[check](gds, sch, d, cell)
    LOG[(cell, f"clean_{check}")] = det
    return not caught


def _plant(t: BlockTargets, fault, check, edit):
    if not _clean_passes(t.cell, check):
        print(f"{t.cell}: the clean block fails the {check} check; the fault proves nothing")
        return False
    if edit is None:
        cv, what = _missized(t)
    else:
        cv = copy.deepcopy(_clean(t.cell))
        what = edit(cv)
    gds, sch, d = _write(cv, t.cell, fault)
    caught, det = CHECKS[check](gds, sch, d, t.cell)
    if check == "ring":      # for the record: what the two DRC decks say about the same fault
        det.update(_drc(gds, sch, d, t.cell)[1])
    LOG[(t.cell, fault)] = {"planted": what, "caught": caught, **det}
    print(f"  {t.cell} {fault}: {what}; {det}")
    # merged into the log of earlier runs (a `--only` run keeps the other faults' entries)
    log = WORK / "log.json"
    try:
        old = json.loads(log.read_text()) if log.is_file() else {}
    except ValueError:
        old = {}
    old.update({f"{c} {f}": v for (c, f), v in LOG.items()})
    log.write_text(json.dumps(old, indent=1))
    return caught


def _missized(t: BlockTargets):
    from .. import netlist
    sec, key, f = t.missize
    sz = copy.deepcopy(netlist.sizes())
    was = sz[sec][key]
    sz[sec][key] = round(was * f, 3)
    return _build(t.cell, sz=sz), f"{sec}.{key} drawn {sz[sec][key]:g} against the schematic's {was:g}"


def faults_for(t: BlockTargets) -> list:
    c = t.cell
    ring = lambda cv: drop_ring(cv, t.ring_box(cv))                         # noqa: E731
    sp = lambda cv: stub_towards(cv, *t.spacing, leave=_half_space(t.spacing[0]))  # noqa: E731
    sh = lambda cv: stub_towards(cv, *t.short, leave=-_into(t.short[0]))   # noqa: E731
    op = lambda cv: cut_net(cv, t.open_nets)                                # noqa: E731
    return [
        Fault(f"{c}_guard_ring_removed", "guard-ring check (axtrode.signoff.ringcheck)",
              lambda: _plant(t, "guard_ring_removed", "ring", ring),
              f"{c}: every tap rectangle of the {t.ring_what} deleted", reads_signoff=True),
        Fault(f"{c}_spacing_cut", "DRC (Magic drc(full) and KLayout sky130A_mr.drc)",
              lambda: _plant(t, "spacing_cut", "drc", sp),
              f"{c}: {t.spacing[0]} stub of {t.spacing[1]} drawn to half the spacing from {t.spacing[2]}",
              reads_signoff=True),
        Fault(f"{c}_net_short", "LVS (netgen, strict parse)",
              lambda: _plant(t, "net_short", "lvs", sh),
              f"{c}: {t.short[0]} stub of {t.short[1]} drawn into {t.short[2]}", reads_signoff=True),
        Fault(f"{c}_net_open", "LVS (netgen, strict parse)",
              lambda: _plant(t, "net_open", "lvs", op),
              f"{c}: one wire of {t.open_nets[0]} deleted (the net falls in two)", reads_signoff=True),
        Fault(f"{c}_device_missized", "LVS property check (netgen)",
              lambda: _plant(t, "device_missized", "lvsprop", None),
              f"{c}: {t.missize_what or '.'.join(map(str, t.missize[:2]))} x{t.missize[2]:g} in the layout only",
              reads_signoff=True),
    ]


def _half_space(layer):
    from ..layout.rules import R, snap
    return snap(R(f"{layer}.s") / 2)


def _into(layer):
    from ..layout.rules import R
    return R(f"{layer}.w")


# ---------------------------------------------------------------- the blocks
def _pixel_ota(cv):
    return cv.meta["boxes"]["ota"]


def _frontend_pixel_ota(cv):
    """The pixel's OTA-pair ring box, moved to where the front-end placed the pixel."""
    x1, y1, x2, y2 = _clean("isfet_pixel").meta["boxes"]["ota"]
    dx, dy = cv.meta["pixel_at"]
    return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)


TARGETS = [
    BlockTargets("isfet_pixel", ring_box=_pixel_ota, ring_what="p+ ring around the OTA input pair M1/M2",
                 spacing=("met1", "tail", "out"), short=("met1", "out", "vref"),
                 open_nets=("out", "o1", "d"), missize=("pixel", "ota_in_w", 0.5),
                 missize_what="OTA input pair W (ota_in_w)"),
]


def _has_generator(cell):
    from ..layout.blocks import _builder
    try:
        _builder(cell)
        return True
    except KeyError:
        return False


# the front-end (branch `frontend`): the same five faults in the pixel placed inside it
# (pixel nets not on a front-end pin carry the instance prefix Xpix/; its out is pix_out)
FRONTEND = BlockTargets("isfet_frontend", ring_box=_frontend_pixel_ota,
                        ring_what="p+ ring around the pixel's OTA input pair",
                        spacing=("met1", "Xpix/tail", "pix_out"), short=("met1", "pix_out", "vref"),
                        open_nets=("pix_out", "Xpix/o1", "Xpix/d"), missize=("pixel", "ota_in_w", 0.5),
                        missize_what="pixel OTA input pair W (ota_in_w)")
if _has_generator(FRONTEND.cell):
    TARGETS.append(FRONTEND)

FAULTS = [f for t in TARGETS for f in faults_for(t)]

# the brief's "one buffer output device undersized", drawn: the output nfet XMON at a quarter of
# its width in the layout only. (Undersized in schematic and layout alike, the nfet still meets
# every row: see buffer_faults.py, where the pfet -- the weak side -- is the bench-caught form.)
BUFFER = BlockTargets("classab_buffer", ring_box=None, ring_what="", spacing=None, short=None, open_nets=(),
                      missize=("buffer", "outn_w", 0.25), missize_what="output nfet XMON W (outn_w)")
FAULTS.append(Fault("classab_buffer_output_nfet_missized", "LVS property check (netgen)",
                    lambda: _plant(BUFFER, "device_missized", "lvsprop", None),
                    "classab_buffer: output nfet XMON W (outn_w) x0.25 in the layout only", reads_signoff=True))


# the column (issue 11): a shorted column line. Two neighbouring pixel-output busses of the
# strip (pix1, pix2: met2, side by side the whole height of row 1) joined by a met2 stub ->
# LVS. Only this one fault here: the column's pixels are the pixel's own canvas (its faults
# above), and its schematic faults (row open, two rows selected) are in column_faults.
def _column_short(cv):
    return stub_towards(cv, "met2", "pix1", "pix2", leave=-_into("met2"))


def _column_faults():
    t = "isfet_column"
    return [Fault(f"{t}_line_short", "LVS (netgen, strict parse)",
                  lambda: _column_plant(),
                  f"{t}: met2 stub of the column line pix1 drawn into its neighbour pix2", reads_signoff=True)]


def _column_plant():
    t = BlockTargets("isfet_column", ring_box=None, ring_what="", spacing=None,
                     short=("met2", "pix1", "pix2"), open_nets=(), missize=None)
    return _plant(t, "line_short", "lvs", _column_short)


if _has_generator("isfet_column"):
    FAULTS += _column_faults()
