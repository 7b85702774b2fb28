"""MIM capacitors (sky130_fd_pr__cap_mim_m3_1: capm over met3, via3 to met4) and
common-centroid unit arrays on one shared met3 bottom plate.

Array wiring, by construction (no crossings): every row has a met4 track for group A in the
channel above it and one for group B in the channel below it; A units drop a stub up, B units
a stub down; all A tracks meet a bus on the left, all B tracks one on the right. Dummy units
tie their top plate to the bottom plate (via3 beside the capm on the shared met3), so each
dummy is a shorted capacitor, written the same way into the schematic.
"""
from __future__ import annotations

from .canvas import Canvas
from .prims import MIM, cut_array, via
from .rules import R, snap

UNIT_GAP = R("plan.cap.gap")   # capm edge to capm edge: two met4 tracks per channel


def _top_vias(cv, x1, y1, x2, y2, net):
    e = R("capm.via3.enc")
    cut_array(cv, "via3", x1 + e, y1 + e, x2 - e, y2 - e, net=net)
    pe = e - R("met4.via3.enc")
    return cv.rect("met4", x1 + pe, y1 + pe, x2 - pe, y2 - pe, net)


def _bottom_tap(cv, x, y, net):
    """via3 from the met3 plate up to a met4 pad (met4.4a area), centred at (x, y)."""
    v = via(cv, "via3", x, y, net)
    h = R("met4.pad") / 2
    v["met4"] = cv.rect("met4", x - h, y - h, x + h, y + h, net)
    return v


def mim_unit(name="cap_mim_unit", w=4.0, l=4.0) -> Canvas:
    """One cap_mim_m3_1, ports TOP (met4) and BOT (met4 over a via3 to the met3 plate)."""
    cv = Canvas(name)
    _check_size(w, l)
    cv.rect("capm", 0, 0, w, l)
    e3 = R("capm.met3.enc")
    pe = R("capm.via3.enc") - R("met4.via3.enc")
    vx = w - pe + R("met4.s.wide") + R("met4.pad") / 2
    cv.rect("met3", -e3, -e3, vx + R("met4.pad") / 2, l + e3, "BOT")
    top = _top_vias(cv, 0, 0, w, l, "TOP")
    bot = _bottom_tap(cv, vx, l / 2, "BOT")
    cv.device("C0", MIM, ["TOP", "BOT"], {"w": w, "l": l}, group="C")
    cv.port("TOP", "met4", top.box())
    cv.port("BOT", "met4", bot["met4"].box())
    return cv


def _check_size(w, l):
    if min(w, l) < R("capm.w"):
        raise ValueError(f"MIM side below capm.1 ({R('capm.w')} um)")
    if snap(w) != w or snap(l) != l:
        raise ValueError("MIM size off the 5 nm grid")


def cc_cap_array(name, pattern, w=2.0, l=2.0, gap=UNIT_GAP) -> Canvas:
    """Unit array from a pattern: list of strings, rows bottom-up; 'A'/'B' are the two
    capacitors, 'D' a dummy. Ports A, B (top plates, met4) and BOT (bottom plate, met4)."""
    _check_size(w, l)
    rows = [list(r) for r in pattern]
    if len({len(r) for r in rows}) != 1:
        raise ValueError("pattern rows differ in length")
    groups = sorted({c for r in rows for c in r} - {"D"})
    if not set(groups) <= {"A", "B"} or not groups:
        raise ValueError(f"pattern uses {groups}; only A, B and D are supported")
    cv = Canvas(name)
    px, py = w + gap, l + gap
    nr, nc = len(rows), len(rows[0])
    tw, ts = R("route.w.met4"), R("met4.s.wide")
    pe = R("capm.via3.enc") - R("met4.via3.enc")
    # track centres in a channel: lower (A of the row below) and upper (B of the row above)
    lo_off = pe + ts + tw / 2            # above a row's pad top
    hi_off = gap - pe - ts - tw / 2      # below the next row's capm bottom, from the row top
    assert hi_off - lo_off >= tw + ts - 1e-9, "channel too narrow for two tracks"
    e3 = R("capm.met3.enc")
    # shared bottom plate
    X2 = (nc - 1) * px + w
    Y2 = (nr - 1) * py + l
    tie_x = R("capm.via3.s") + R("via3.w") / 2            # dummy tie via, from a capm right edge
    port_x = X2 + tie_x + R("met4.pad") + ts              # bottom-plate port via centre
    xr = port_x + R("met4.pad") / 2
    cv.rect("met3", -e3, -e3, xr, Y2 + e3, "BOT")
    a_tracks, b_tracks = [], []
    for i, row in enumerate(rows):
        y0 = i * py
        xs_a = []
        xs_b = []
        for j, c in enumerate(row):
            x0 = j * px
            cv.rect("capm", x0, y0, x0 + w, y0 + l)
            net = c if c != "D" else "BOT"
            _top_vias(cv, x0, y0, x0 + w, y0 + l, net)
            cv.device(f"C{i}_{j}", MIM, [net, "BOT"], {"w": w, "l": l},
                      group=c if c != "D" else "dummy")
            cx = x0 + w / 2
            if c == "A":
                yt = y0 + l + lo_off
                cv.rect("met4", cx - tw / 2, y0 + l - pe, cx + tw / 2, yt + tw / 2, "A")
                xs_a.append(cx)
            elif c == "B":
                yt = y0 - lo_off
                cv.rect("met4", cx - tw / 2, yt - tw / 2, cx + tw / 2, y0 + pe, "B")
                xs_b.append(cx)
            else:  # dummy: top plate to the shared bottom plate beside the capm
                vx = x0 + w + tie_x
                v = _bottom_tap(cv, vx, y0 + l / 2, "BOT")
                h = R("met4.pad") / 2
                cv.rect("met4", x0 + w - pe - R("plan.overlap"),
                        y0 + l / 2 - h, v["met4"].x2, y0 + l / 2 + h, "BOT")
        if xs_a:
            yt = y0 + l + lo_off
            a_tracks.append(yt)
            cv.rect("met4", -gap / 2 - tw, yt - tw / 2, max(xs_a) + tw / 2, yt + tw / 2, "A")
        if xs_b:
            yt = y0 - lo_off
            b_tracks.append(yt)
            cv.rect("met4", min(xs_b) - tw / 2, yt - tw / 2, xr + gap / 2 + tw, yt + tw / 2, "B")
    ports = {}
    if a_tracks:
        bx = (-gap / 2 - tw, min(a_tracks) - tw / 2, -gap / 2, max(a_tracks) + tw / 2)
        cv.rect("met4", *bx, "A")
        ports["A"] = bx
    if b_tracks:
        bx = (xr + gap / 2, min(b_tracks) - tw / 2, xr + gap / 2 + tw, max(b_tracks) + tw / 2)
        cv.rect("met4", *bx, "B")
        ports["B"] = bx
    # bottom-plate port: via3 at the lower right corner of the plate
    v = _bottom_tap(cv, port_x, l / 2, "BOT")
    ports["BOT"] = v["met4"].box()
    for n, b in ports.items():
        cv.port(n, "met4", b)
    return cv


def cf_array(name, rows, cols, w=2.0, l=2.0, ring=1) -> Canvas:
    """Cf units (group A) in the middle of a rows x cols block, `ring` rows/cols of dummies
    around it."""
    pat = []
    for i in range(rows + 2 * ring):
        pat.append("".join("A" if ring <= i < rows + ring and ring <= j < cols + ring else "D"
                           for j in range(cols + 2 * ring)))
    return cc_cap_array(name, pat, w, l)
