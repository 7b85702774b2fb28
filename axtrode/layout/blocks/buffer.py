"""classab_buffer, laid out with the kit from the rendered netlist (docs/layout_blocks.md).

Netlist-driven, so a template change is followed without editing this file: every device
line of build/netlist/classab_buffer.spice (rendered from the template with spec/sizing.yaml)
becomes kit MosCore rows. Series stacks (X<base>_1.._n, one gate net, drain of k = source of
k+1) are drawn as one diffusion per fold row with n gates (SeriesCore): the interior
diffusion columns are the stack's intermediate nets, so only fold ends are routed. The input
pairs (XMN1/XMN2, XMP1/XMP2) are common-centroid units with one-finger dummies at each row
end. The MIM caps sit on met3/met4 over the MOS rows. Wiring li/met1/met2 by the kit router.
"""
from __future__ import annotations

import re
from collections import defaultdict, OrderedDict

from ... import netlist
from ..canvas import Canvas
from ..prims import MIM, NFET, PFET, MosCore, cut_array
from ..route import RouteError
from ..rules import R, snap
from .common import (TW, BlockRouter, Group, bridge_pairs, cap_row, close_gaps, drop_close_cuts,
                     dummy_core, hvi_cover, stack_down, unit_gap)

CELL = "classab_buffer"
PAIRS = (("XMN1", "XMN2"), ("XMP1", "XMP2"))
_NOROUTE = False
_VERBOSE = False


# ------------------------------------------------------------------ netlist
def parse(text: str, cell=CELL):
    m = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text)
    if not m:
        raise ValueError(f"no .subckt {cell}")
    pins = m.group(1).split()
    devs = OrderedDict()
    for line in m.group(2).splitlines():
        if not line.startswith("X"):
            continue
        f = line.split()
        kv = {k.lower(): v for k, v in (t.split("=", 1) for t in f if "=" in t)}
        model = next(t for t in f if t.startswith("sky130_"))
        k = f.index(model)
        d = {"name": f[0], "nets": f[1:k], "model": model,
             "w": float(kv["w"]), "l": float(kv["l"]), "m": int(float(kv.get("m", 1)))}
        d["kind"] = "c" if model == MIM else ("n" if model == NFET else "p")
        devs[f[0]] = d
    return pins, devs


def chains(devs):
    """Series stacks: {base: [dev, ...]} in chain order, plus the chain's nodes."""
    groups = defaultdict(list)
    for n, d in devs.items():
        mm = re.match(r"^(X\w+?)_(\d+)$", n)
        if mm and d["kind"] != "c":
            groups[mm.group(1)].append((int(mm.group(2)), d))
    out = {}
    for base, lst in groups.items():
        lst = [d for _, d in sorted(lst, key=lambda t: t[0])]
        ok = len(lst) > 1 and all(
            a["nets"][1] == lst[0]["nets"][1] and (a["w"], a["l"], a["m"], a["kind"], a["nets"][3]) ==
            (lst[0]["w"], lst[0]["l"], lst[0]["m"], lst[0]["kind"], lst[0]["nets"][3])
            for a in lst) and all(a["nets"][0] == b["nets"][2] for a, b in zip(lst, lst[1:]))
        if ok:
            nodes = [lst[0]["nets"][2]] + [d["nets"][0] for d in lst]
            out[base] = (lst, nodes)
    return out


# ------------------------------------------------------------------ series core
class SeriesCore(MosCore):
    """n gates of (w, l) on one diffusion, all on gate net G. Column c is net N<c>; the two end
    columns get the usual met1 straps (N0 below as 'S', N<n> above as 'D'), interior columns
    only licon + li (they are the stack's internal nodes). One device per gate, drain on the
    higher column."""

    def __init__(self, kind, w, l, n):
        super().__init__(kind, w * n, l, nf=n)   # geometry of n fingers of width w
        self.n = n
        # no dummy gate pads below a stack: its end-column straps (both ends; they are far
        # apart in x) sit just below the diffusion, nothing above the gate bar
        self.sstrap_y2 = self.pad_y2
        self.sstrap_y1 = snap(self.sstrap_y2 - self.strap_h)
        self.ybot = self.sstrap_y1
        self.ytop = self.bar_y2

    def col_net(self, c):
        return f"N{c}"

    def draw(self, cv: Canvas, ring_y=None):
        k, wf, l, n = self.kind, self.wf, self.l, self.n
        cv.rect("diff", 0, 0, self.xmax, wf)
        e = R("impl.enc")
        cv.rect("nsdm" if k == "n" else "psdm", -e, -e, self.xmax + e, wf + e)
        lw, le, me, mw = R("licon.w"), R("li.licon.enc"), R("met1.mcon.enc"), R("mcon.w")
        ly1, ly2 = R("licon.diff.enc") - le, wf - R("licon.diff.enc") + le
        for c, (x1, x2) in enumerate(self.cols):
            cx = (x1 + x2) / 2
            net = f"N{c}"
            cut_array(cv, "licon", cx - lw / 2, R("licon.diff.enc"), cx + lw / 2, wf - R("licon.diff.enc"))
            cv.rect("li", cx - lw / 2 - le, ly1, cx + lw / 2 + le, ly2, net)
            if c in (0, n):
                cut_array(cv, "mcon", cx - mw / 2, ly1 + me, cx + mw / 2, ly2 - me, net=net)
                cv.rect("met1", cx - mw / 2 - me, self.sstrap_y1, cx + mw / 2 + me, ly2, net)
        ec = R("poly.endcap")
        for g, (x1, x2) in enumerate(self.gates):
            cv.rect("poly", x1, -ec, x2, self.bar_y1)
        gx1, gx2 = self.gates[0][0], self.gates[-1][1]
        cv.rect("poly", gx1, self.bar_y1, gx2, self.bar_y2)
        cy = (self.bar_y1 + self.bar_y2) / 2
        for g in range(n):
            cx = sum(self.gates[g]) / 2
            cv.rect("licon", cx - lw / 2, cy - lw / 2, cx + lw / 2, cy + lw / 2)
        cv.rect("npc", gx1, cy - lw / 2 - R("npc.enc"), gx2, cy + lw / 2 + R("npc.enc"))
        cv.rect("li", gx1, cy - lw / 2, gx2, cy + lw / 2 + le, "G")
        h = mw / 2 + me
        c0, cn = sum(self.cols[0]) / 2, sum(self.cols[n]) / 2
        cv.rect("met1", c0 - h, self.sstrap_y1, c0 + h, self.sstrap_y2, "N0")
        cv.rect("met1", cn - h, self.sstrap_y1, cn + h, self.sstrap_y2, f"N{n}")
        model = NFET if k == "n" else PFET
        for g in range(n):
            cv.device(f"M{g}", model, [f"N{g + 1}", "G", f"N{g}", "B"], {"w": wf, "l": l}, group="real")
        return {"G": ("li", (gx1, cy - lw / 2, gx2, cy + lw / 2 + le)),
                "N0": ("met1", (c0 - h, self.sstrap_y1, c0 + h, self.sstrap_y2)),
                f"N{n}": ("met1", (cn - h, self.sstrap_y1, cn + h, self.sstrap_y2))}


def _fits(w, l, nf):
    return snap(w / nf) * nf == w


# ------------------------------------------------------------------ build
def build(name=CELL, text=None) -> Canvas:
    text = text if text is not None else netlist.render(CELL).read_text()
    pins, devs = parse(text)
    gap = unit_gap()
    cv = Canvas(name)
    terms = defaultdict(list)
    units = defaultdict(list)        # (kind, bulk) -> [(uname, core, netmap)]
    used = set()
    # input pairs first: their common-centroid rows set the block width (wmax)
    pair_groups = []
    plans = []
    for a, b in PAIRS:
        if a not in devs or b not in devs:
            continue
        da, db = devs[a], devs[b]
        used |= {a, b}
        m = da["m"]
        half = m % 2 == 1
        uw = snap(da["w"] / 2) if half else da["w"]
        cnt = 2 * m if half else m                     # units per device (even)
        core = MosCore(da["kind"], uw, da["l"], 1)
        # rows of 6 (ABBAAB / BAABBA, an even number of rows) when that fills the rows
        # evenly, else rows of 4 (ABBA / BAAB): common centroid in x and y either way
        per = 6 if (2 * cnt) % 12 == 0 else 4
        nrows = 2 * cnt // per
        if per == 6:
            pats = ["ABBAAB" if r % 2 == 0 else "BAABBA" for r in range(nrows)]
        else:
            pats = ["ABBA" if (r % 4) in (0, 3) else "BAAB" for r in range(nrows)]
        plans.append((a, b, da, db, uw, core, pats))

    def row_w(core, per, dum):
        return per * core.xmax + 2 * dum.xmax + (per + 1) * gap
    # end dummies: a full unit (same W and L) where the row still fits the widest pair row
    # with short dummies; otherwise a dummy gate of the same W and L = plan.pair.dummy.l,
    # which gives the end unit the same neighbour (diffusion and poly edge at unit_gap) as
    # the inner units have, without a whole L=20 unit of dead gate at each row end
    short = {a: dummy_core(da["kind"], uw, min(da["l"], R("plan.pair.dummy.l")))
             for a, b, da, db, uw, core, pats in plans}
    wmax = max([R("plan.buffer.row.min")] +
               [row_w(core, len(pats[0]), short[a]) for a, b, da, db, uw, core, pats in plans])
    for a, b, da, db, uw, core, pats in plans:
        full = dummy_core(da["kind"], uw, da["l"])
        dum = full if row_w(core, len(pats[0]), full) <= wmax else short[a]
        na = {"D": da["nets"][0], "G": da["nets"][1], "S": da["nets"][2]}
        nb = {"D": db["nets"][0], "G": db["nets"][1], "S": db["nets"][2]}
        rows = []
        for r, p in enumerate(pats):
            row = [(f"{a[1:]}d{r}L", dum, {})]
            for j, ch in enumerate(p):
                row.append((f"{(a if ch == 'A' else b)[1:]}u{r}_{j}", core, na if ch == "A" else nb))
            row.append((f"{a[1:]}d{r}R", dum, {}))
            rows.append(row)
        pair_groups.append((a, da["kind"], da["nets"][3], rows))
    # series stacks, folded into rows of as many gates as fit
    for base, (lst, nodes) in chains(devs).items():
        d0 = lst[0]
        w = d0["w"] * d0["m"]
        pitch = d0["l"] + MosCore(d0["kind"], w, d0["l"]).sd
        per = max(1, int((wmax - 2 * 0.3) // pitch))
        n = len(lst)
        nrow = -(-n // per)
        sizes = [n // nrow + (1 if i < n % nrow else 0) for i in range(nrow)]
        k0 = 0
        for i, sz in enumerate(sizes):
            core = SeriesCore(d0["kind"], w, d0["l"], sz)
            nm = {f"N{j}": nodes[k0 + j] for j in range(sz + 1)}
            nm["G"] = d0["nets"][1]
            units[(d0["kind"], d0["nets"][3])].append((f"{base[1:]}r{i}", core, nm))
            k0 += sz
        used |= {d["name"] for d in lst}
    # every other MOS device: m fingers of w (or one finger of w*m if that does not fit)
    for n, d in devs.items():
        if n in used or d["kind"] == "c":
            continue
        k, w, l, m = d["kind"], d["w"], d["l"], d["m"]
        nm = {"D": d["nets"][0], "G": d["nets"][1], "S": d["nets"][2]}
        # fold into more fingers until a finger is no taller than the stack rows of its
        # well, so it fills the end of a stack row instead of making that row taller
        tall = max([u[1].wf for u in units[(k, d["nets"][3])]] + [R("diff.w")])
        nf = m
        while snap(w * m / nf) > tall or not _fits(w * m, l, nf):
            if snap(w * m / (nf + 1)) < R("diff.w") + 0.01 or nf > 16:
                break
            nf += 1
        if not _fits(w * m, l, nf) or snap(w * m / nf) < R("licon.w") + 2 * R("licon.diff.enc"):
            nf = m
        core = MosCore(k, w * m, l, nf=nf)
        if core.xmax > wmax:
            core = MosCore(k, w * m, l, nf=1)
        units[(k, d["nets"][3])].append((n[1:], core, nm))
    # rows: first fit, tallest first
    def pack(lst):
        lst = sorted(lst, key=lambda u: (-u[1].wf, -u[1].xmax))
        rows, widths = [], []
        for u in lst:
            for i, wd in enumerate(widths):
                if wd + gap + u[1].xmax <= wmax and \
                        isinstance(u[1], SeriesCore) == isinstance(rows[i][0][1], SeriesCore):
                    rows[i].append(u)
                    widths[i] += gap + u[1].xmax
                    break
            else:
                rows.append([u])
                widths.append(u[1].xmax)
        return rows

    groups = []          # (name, kind, bulk, rows)
    for (k, bulk), lst in sorted(units.items(), key=lambda t: (t[0][0], t[0][1])):
        rows = pack(lst)
        for i in range(0, len(rows), 2):
            groups.append((f"g{k}{bulk}{i // 2}", k, bulk, rows[i:i + 2]))
    for a, k, bulk, rows in pair_groups:
        for i in range(0, len(rows), 2):
            groups.append((f"pair{a[1:]}{i // 2}", k, bulk, rows[i:i + 2]))
    # order bottom-up: nfet vss, n pair, p pair (tp well), pfet vdd, with tap sides shared
    def key(g):
        nm, k, bulk, _ = g
        return (0 if (k == "n" and not nm.startswith("pair")) else
                1 if k == "n" else 2 if nm.startswith("pair") else 3)
    groups.sort(key=key)
    if _VERBOSE:
        for nm, k, bulk, rows in groups:
            for r in rows:
                print(nm, round(sum(c.xmax for _, c, _ in r) + gap * (len(r) - 1), 1),
                      [(u, round(c.xmax, 1), round(c.wf, 2)) for u, c, _ in r])
    y = R("plan.pixel.edge")
    boxes = {}
    prev = None
    ypad, chan = R("plan.buffer.ypad"), R("plan.buffer.chan")
    for nm, k, bulk, rows in groups:
        g = Group(nm, k, rows, bulk, width=wmax, ypad=ypad, chan=chan)
        if prev is not None:
            same = prev == (k, bulk)
            if same:
                y = snap(y - TW)
            else:
                y = snap(y + (R("nwell.s.mv") + 2 * R("nwell.enc.mv") if "p" in (k, prev[0]) else 1.0))
        boxes[nm] = g.place(cv, R("plan.pixel.edge"), y, terms)
        y = boxes[nm][3]
        prev = (k, bulk)
    top_mos = y
    cell_w = max(b[2] for b in boxes.values()) + R("plan.pixel.edge")

    # ------------------------------------------------ MIM caps over the MOS rows
    caps = [d for d in devs.values() if d["kind"] == "c"]
    hw4 = R("met4.pad")
    cy = 4.0
    cx = 2.0
    row_h = 0
    for c in caps:
        w, l = c["w"], c["l"]
        if w != l:
            raise ValueError(f"{c['name']}: only square MIM units are drawn")
        if cx + w + 4 > cell_w:
            cx, cy = 2.0, cy + row_h + 6.0
            row_h = 0
        top, bot = c["nets"]
        r = cap_row(cv, cx, cy, "A", w, top, bot, None, tag=c["name"][1:], comb=False)
        # rename the drawn unit to the netlist's device name
        cv.devices[-1].name = c["name"][1:]
        for x, yv in r["bot"]:
            terms[bot].append(stack_down(cv, x, yv, "met3", bot, n=3))
        t = r["top"][0]
        tx = snap((t[0] + t[2]) / 2)
        ty = snap(t[3] + R("capm.othermet3.s") + 0.6)
        cv.rect("met4", tx - hw4, t[3] - 0.5, tx + hw4, ty + hw4, top)
        terms[top].append(stack_down(cv, tx, ty, "met4", top, n=2))
        cx += w + 6.0
        row_h = max(row_h, w)

    # ------------------------------------------------ route, net by net in its own window
    nets = sorted(terms, key=lambda n: _span(terms[n]))
    cv.terms = terms
    if _NOROUTE:
        nets = []
    bb = cv.bbox()
    # met3 routes too (horizontal preferred); Magic keeps other met3 1.34 um from a capm:
    # temporary met3 blockers around every capm make the router keep that distance
    ko = R("capm.othermet3.s") - R("met3.s")
    blockers = [cv.rect("met3", r.x1 - ko, r.y1 - ko, r.x2 + ko, r.y2 + ko, "__capm_keepout__")
                for r in list(cv.rects) if r.layer == "capm"]
    # and wide met3 (the MIM bottom plates, incl. their via2 extension) keeps met3.s.wide
    kw = R("met3.s.wide") - R("met3.s")
    blockers += [cv.rect("met3", r.x1 - kw, r.y1 - kw, r.x2 + kw, r.y2 + kw, "__capm_keepout__")
                 for r in list(cv.rects)
                 if r.layer == "met3" and min(r.x2 - r.x1, r.y2 - r.y1) > R("met3.wide")]
    layers = ("li", "met1", "met2", "met3")
    base = list(cv.rects)
    for attempt in range(3):
        unrouted = _route_all(cv, nets, terms, bb, layers)
        if not unrouted:
            break
        # rip up and route again with the failed nets first (a long net routed last can find
        # every channel taken by the short ones)
        if _VERBOSE:
            print(f"pass {attempt}: unrouted {unrouted}; ripping up", flush=True)
        nets = unrouted + [n for n in nets if n not in unrouted]
        if attempt < 2:
            cv.rects = list(base)
    ids = {id(b) for b in blockers}
    cv.rects = [r for r in cv.rects if id(r) not in ids]
    drop_close_cuts(cv)
    bridge_pairs(cv, layers=("li", "met1", "met2", "met3"))
    close_gaps(cv, layers=("li", "met1", "met2", "met3"))
    hvi_cover(cv, list(boxes.values()))
    for p in pins:
        cand = sorted(terms[p], key=lambda t: ("met1", "met2", "li").index(t[0]) if t[0] in ("met1", "met2", "li") else 9)
        if not cand:
            raise ValueError(f"pin {p} has no terminal")
        cv.port(p, *cand[0])
    cv.meta = {"boxes": boxes, "groups": [g[0] for g in groups], "unrouted": unrouted}
    return cv


def _route_all(cv, nets, terms, bb, layers):
    """Route the nets in order (each in a window around its terminals, then the whole cell);
    return the nets that found no path."""
    import time as _t
    unrouted = []
    for net in nets:
        _t0 = _t.time()
        if len(terms[net]) < 2:
            continue
        x1, y1, x2, y2 = _bbox(terms[net])
        long = (x2 - x1) + (y2 - y1) > R("plan.buffer.coarse")
        ok = False
        why = ""
        tries = ([((x1, y1, x2, y2), 4.0, 0.1)] if long else []) + \
            [((x1, y1, x2, y2), 4.0, 0.05), (bb, 0.3, 0.05)]
        for region, margin, pitch in tries:
            rt = BlockRouter(cv, layers=layers, region=region, margin=margin, pitch=pitch)
            rt.max_pops = 3_000_000
            try:
                rt.route(net, terms[net])
                ok = True
                break
            except RouteError as e:
                why = str(e)
                continue
        if not ok:
            unrouted.append(net)
        if _VERBOSE:
            print(f"routed {net:10} {len(terms[net]):3} terminals {_t.time() - _t0:6.1f} s"
                  f"{'' if ok else ' FAILED ' + why}", flush=True)
    # last resort for the long nets that failed: the whole cell, coarse grid, bigger budget
    for net in list(unrouted):
        rt = BlockRouter(cv, layers=layers, region=bb, margin=0.3, pitch=0.1)
        rt.max_pops = 12_000_000
        try:
            rt.route(net, terms[net])
            unrouted.remove(net)
        except RouteError:
            pass
        if _VERBOSE:
            print(f"retry  {net:10} {'ok' if net not in unrouted else 'FAILED'}", flush=True)
    return unrouted


def _bbox(ts):
    return (min(b[0] for _, b in ts), min(b[1] for _, b in ts),
            max(b[2] for _, b in ts), max(b[3] for _, b in ts))


def _span(ts):
    x1, y1, x2, y2 = _bbox(ts)
    return (x2 - x1) + (y2 - y1)


if __name__ == "__main__":
    import time
    t = time.time()
    cv = build()
    print(cv.bbox(), time.time() - t)
