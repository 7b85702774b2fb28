"""A flat, net-annotated drawing: rectangles, pins and schematic devices, written to klayout.db.

Generators draw into a Canvas (coordinates in um, snapped to the 5 nm grid). Every routing
shape may carry the net it belongs to, so the router knows what it may touch, and every
device drawn is recorded with its terminals, so the schematic netlist for LVS is written from
the same source as the geometry.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from .rules import DBU, LAYERS, label_layer, pin_layer, snap


@dataclass
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    net: str | None = None

    def box(self):
        return (self.x1, self.y1, self.x2, self.y2)


@dataclass
class Device:
    name: str
    model: str
    terms: list          # nets in the model's pin order
    params: dict
    group: str = ""      # matching group (A, B, dummy ...) for centroid reports


@dataclass
class Port:
    name: str
    layer: str
    box: tuple
    net: str


@dataclass
class Canvas:
    name: str
    rects: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)

    # ---------------------------------------------------------------- drawing
    def rect(self, layer, x1, y1, x2, y2, net=None):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer!r}")
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{self.name}: empty {layer} rectangle {(x1, y1, x2, y2)}")
        r = Rect(layer, x1, y1, x2, y2, net)
        self.rects.append(r)
        return r

    def port(self, name, layer, box, net=None):
        box = tuple(snap(v) for v in box)
        self.ports[name] = Port(name, layer, box, net or name)
        return self.ports[name]

    def device(self, name, model, terms, params, group=""):
        self.devices.append(Device(name, model, list(terms), dict(params), group))

    def bbox(self, layers=None):
        rs = [r for r in self.rects if layers is None or r.layer in layers]
        if not rs:
            return (0.0, 0.0, 0.0, 0.0)
        return (min(r.x1 for r in rs), min(r.y1 for r in rs),
                max(r.x2 for r in rs), max(r.y2 for r in rs))

    # ------------------------------------------------------------- placement
    def place(self, other: "Canvas", dx=0.0, dy=0.0, mirror_x=False, netmap=None, prefix=None,
              keep_ports=False, mirror_y=False):
        """Copy another canvas in at (dx, dy), optionally mirrored about x=0 first.

        Nets are renamed through netmap; nets not in it get `prefix/` (default the
        canvas name) so that two placed copies never merge by accident.
        """
        netmap = dict(netmap or {})
        prefix = other.name if prefix is None else prefix

        def n(net):
            if net is None:
                return None
            return netmap.get(net, f"{prefix}/{net}")

        def tx(x):
            return -x if mirror_x else x

        def ty(y):
            return -y if mirror_y else y

        for r in other.rects:
            xa, xb = sorted((tx(r.x1), tx(r.x2)))
            ya, yb = sorted((ty(r.y1), ty(r.y2)))
            self.rects.append(Rect(r.layer, snap(xa + dx), snap(ya + dy), snap(xb + dx),
                                   snap(yb + dy), n(r.net)))
        for d in other.devices:
            self.devices.append(Device(f"{prefix}_{d.name}".replace("/", "_"), d.model,
                                       [n(t) for t in d.terms], d.params, d.group))
        placed = {}
        for p in other.ports.values():
            xa, xb = sorted((tx(p.box[0]), tx(p.box[2])))
            ya, yb = sorted((ty(p.box[1]), ty(p.box[3])))
            placed[p.name] = Port(p.name, p.layer, (snap(xa + dx), snap(ya + dy),
                                                    snap(xb + dx), snap(yb + dy)), n(p.net))
            if keep_ports:
                self.ports[p.name] = placed[p.name]
        return placed

    def rename_net(self, old, new):
        for r in self.rects:
            if r.net == old:
                r.net = new
        for d in self.devices:
            d.terms = [new if t == old else t for t in d.terms]
        for p in self.ports.values():
            if p.net == old:
                p.net = new

    # ---------------------------------------------------------------- output
    def to_layout(self, layout: kdb.Layout = None):
        ly = layout or kdb.Layout()
        ly.dbu = DBU
        top = ly.create_cell(self.name)
        idx = {}

        def li(spec):
            if spec not in idx:
                idx[spec] = ly.layer(*spec)
            return idx[spec]

        for r in self.rects:
            top.shapes(li(LAYERS[r.layer])).insert(kdb.DBox(r.x1, r.y1, r.x2, r.y2))
        # net labels without a pin (internal nets a bench probes by name in the extracted view)
        for name, layer, (x, y) in getattr(self, "labels", []):
            top.shapes(li(label_layer(layer))).insert(kdb.DText(name, kdb.DTrans(snap(x), snap(y))))
        for p in self.ports.values():
            x1, y1, x2, y2 = p.box = self._pin_on_drawing(p)
            top.shapes(li(pin_layer(p.layer))).insert(kdb.DBox(*p.box))
            top.shapes(li(pin_layer(p.layer))).insert(
                kdb.DText(p.name, kdb.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))
            top.shapes(li(label_layer(p.layer))).insert(
                kdb.DText(p.name, kdb.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))
        return ly, top

    def _pin_on_drawing(self, p: Port) -> tuple:
        """The pin box clipped to the drawn shapes of its layer (the kit's pin-label deck
        flags pin area outside the drawing; a terminal box may poke a grid step past its
        metal). Kept whole when the drawing covers it, or when nothing drawn overlaps it."""
        def ib(b):
            return kdb.Box(*(int(round(v / DBU)) for v in b))
        pin = kdb.Region(ib(p.box))
        drawn = kdb.Region([ib(r.box()) for r in self.rects if r.layer == p.layer
                            and r.x1 < p.box[2] and r.x2 > p.box[0] and r.y1 < p.box[3] and r.y2 > p.box[1]])
        inside = (pin & drawn).merged()
        if inside.is_empty() or (pin - drawn).is_empty():
            return p.box
        # the largest rectangle of the clipped pin (for a terminal box: the box minus its sliver)
        best = max((t.bbox() for q in inside.each() for t in q.decompose_trapezoids(0)),
                   key=lambda b: b.area())
        return tuple(snap(v * DBU) for v in (best.left, best.bottom, best.right, best.top))

    def pin_box(self, p: Port):
        """The port's box clipped to the drawn shape of its layer that overlaps it most, so
        the pin lies inside its drawing (the kit deck pin_label_purposes_overlapping_drawing
        flags a pin poking out; a terminal box and the metal it came from can differ by a
        grid step after placement snapping)."""
        x1, y1, x2, y2 = p.box
        best, area = None, 0.0
        for r in self.rects:
            if r.layer != p.layer:
                continue
            ix1, iy1, ix2, iy2 = max(x1, r.x1), max(y1, r.y1), min(x2, r.x2), min(y2, r.y2)
            a = (ix2 - ix1) * (iy2 - iy1) if ix2 > ix1 and iy2 > iy1 else 0.0
            if a > area:
                best, area = (ix1, iy1, ix2, iy2), a
        if best is None:
            raise ValueError(f"{self.name}: pin {p.name} has no {p.layer} drawing under it")
        return best

    def write_gds(self, path):
        ly, top = self.to_layout()
        ly.write(str(path))
        return path

    def schematic(self) -> str:
        """SPICE subcircuit of the devices drawn, ports in sorted order."""
        ports = sorted(self.ports)
        lines = [f"* schematic of {self.name}, written by axtrode.layout from the drawn devices",
                 f".subckt {self.name} {' '.join(ports)}"]
        for d in self.devices:
            ps = " ".join(f"{k}={v:g}" if isinstance(v, float) else f"{k}={v}"
                          for k, v in d.params.items())
            lines.append(f"X{d.name} {' '.join(_spice_net(t) for t in d.terms)} {d.model} {ps}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def _spice_net(n):
    return n.replace("/", "_")
