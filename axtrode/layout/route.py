"""Our own Manhattan maze router (A* on a grid, li/met1-met3, with vias).

Every shape of another net on a layer blocks the grid points where a wire (or a via pad) of
this layer would come closer than the layer's minimum spacing, so a route never touches or
crosses a different net on the same layer. A net that cannot be completed raises RouteError
naming the net; nothing is drawn for it. Nets may be routed mirror-symmetric about a
vertical axis (matched pairs).
"""
from __future__ import annotations

import heapq
import math

import numpy as np

from .canvas import Canvas
from .prims import _CUT_RULES, via
from .rules import CUT_ABOVE, R, snap


class RouteError(RuntimeError):
    def __init__(self, net, why):
        super().__init__(f"net {net!r} is unroutable: {why}")
        self.net = net


def _pad_half(cut, layer):
    lo, elo, hi, ehi = _CUT_RULES[cut]
    e = R(elo) if layer == lo else R(ehi)
    w = R(f"{cut}.w")
    return max(w / 2 + e, R(f"{layer}.w") / 2)


# cost per grid step: (along x, along y)
DIR_COST = {"li": (4, 4), "met1": (1, 1.5), "met2": (2, 1), "met3": (1, 2.5), "met4": (2.5, 1)}
VIA_COST = 6


class Router:
    def __init__(self, cv: Canvas, layers=("li", "met1", "met2"), pitch=0.05, margin=1.0,
                 region=None, axis=None):
        self.cv = cv
        self.layers = list(layers)
        self.p = pitch
        x1, y1, x2, y2 = region or cv.bbox()
        x1, y1, x2, y2 = x1 - margin, y1 - margin, x2 + margin, y2 + margin
        if axis is not None:   # grid symmetric about the axis
            half = max(axis - x1, x2 - axis)
            n = math.ceil(half / pitch)
            self.x0 = snap(axis - n * pitch)
            self.nx = 2 * n + 1
        else:
            self.x0 = snap(math.floor(x1 / pitch) * pitch)
            self.nx = int(math.ceil((x2 - self.x0) / pitch)) + 1
        self.y0 = snap(math.floor(y1 / pitch) * pitch)
        self.ny = int(math.ceil((y2 - self.y0) / pitch)) + 1
        self.hw = {L: R(f"route.w.{L}") / 2 for L in self.layers}

    # ----------------------------------------------------------- masks
    def _block(self, mask, box, clear):
        x1, y1, x2, y2 = box
        i0 = max(0, math.ceil((x1 - clear + 1e-6 - self.x0) / self.p))
        i1 = min(self.nx - 1, math.floor((x2 + clear - 1e-6 - self.x0) / self.p))
        j0 = max(0, math.ceil((y1 - clear + 1e-6 - self.y0) / self.p))
        j1 = min(self.ny - 1, math.floor((y2 + clear - 1e-6 - self.y0) / self.p))
        if i1 >= i0 and j1 >= j0:
            mask[i0:i1 + 1, j0:j1 + 1] = True

    def _masks(self, net):
        """wire[L]: centre of a wire on L not allowed; via[k]: via between layers k, k+1."""
        foreign = {L: [r.box() for r in self.cv.rects if r.layer == L and r.net != net]
                   for L in self.layers}
        wire, pad_dn, pad_up = {}, {}, {}
        for k, L in enumerate(self.layers):
            s = R(f"{L}.s")
            m = np.zeros((self.nx, self.ny), bool)
            for b in foreign[L]:
                self._block(m, b, s + self.hw[L])
            wire[L] = m
            if k + 1 < len(self.layers):
                cut = CUT_ABOVE[L]
                m = np.zeros((self.nx, self.ny), bool)
                for b in foreign[L]:
                    self._block(m, b, s + _pad_half(cut, L))
                pad_up[L] = m
            if k > 0:
                cut = CUT_ABOVE[self.layers[k - 1]]
                m = np.zeros((self.nx, self.ny), bool)
                for b in foreign[L]:
                    self._block(m, b, s + _pad_half(cut, L))
                pad_dn[L] = m
        vias = []
        for k in range(len(self.layers) - 1):
            a, b = self.layers[k], self.layers[k + 1]
            cut = CUT_ABOVE[a]
            m = pad_up[a] | pad_dn[b] | wire[a] | wire[b]
            # any existing cut (own net too) closer than the cut spacing blocks a new cut
            cm = np.zeros((self.nx, self.ny), bool)
            for r in self.cv.rects:
                if r.layer == cut:
                    self._block(cm, r.box(), R(f"{cut}.s") + R(f"{cut}.w") / 2)
            vias.append(m | cm)
        return wire, vias

    def _fill_gaps(self, net):
        """Bridge same-net shapes closer than the layer spacing (notches, parallel runs):
        extra metal between two shapes of one net never comes nearer another net than they do."""
        for L in self.layers:
            s = R(f"{L}.s")
            rs = [r for r in self.cv.rects if r.layer == L and r.net == net]
            add = []
            for i, a in enumerate(rs):
                for b in rs[i + 1:]:
                    dx = max(b.x1 - a.x2, a.x1 - b.x2)
                    dy = max(b.y1 - a.y2, a.y1 - b.y2)
                    if 0 < dx < s - 1e-9 and dy < 0:
                        x1, x2 = (a.x2, b.x1) if b.x1 >= a.x2 else (b.x2, a.x1)
                        add.append((x1, max(a.y1, b.y1), x2, min(a.y2, b.y2)))
                    elif 0 < dy < s - 1e-9 and dx < 0:
                        y1, y2 = (a.y2, b.y1) if b.y1 >= a.y2 else (b.y2, a.y1)
                        add.append((max(a.x1, b.x1), y1, min(a.x2, b.x2), y2))
                    elif dx > 0 and dy > 0 and dx * dx + dy * dy < s * s:
                        # corner to corner: a block overlapping both corners
                        lo, hi = (a, b) if a.y2 <= b.y1 else (b, a)
                        ey = min(lo.y2 - lo.y1, hi.y2 - hi.y1, s)
                        if hi.x1 >= lo.x2:
                            ex = min(lo.x2 - lo.x1, hi.x2 - hi.x1, s)
                            add.append((lo.x2 - ex, lo.y2 - ey, hi.x1 + ex, hi.y1 + ey))
                        else:
                            ex = min(lo.x2 - lo.x1, hi.x2 - hi.x1, s)
                            add.append((hi.x2 - ex, lo.y2 - ey, lo.x1 + ex, hi.y1 + ey))
            for x1, y1, x2, y2 in add:
                if x2 > x1 and y2 > y1:
                    self.cv.rect(L, x1, y1, x2, y2, net)

    def _points(self, layer, box, wire):
        """Free grid points of `layer` inside box."""
        if layer not in self.layers:
            raise RouteError("?", f"terminal on {layer}, router layers are {self.layers}")
        k = self.layers.index(layer)
        # the wire (or via pad) at a terminal point lies wholly inside the terminal shape,
        # so joining it leaves no sliver or notch
        hw = max([self.hw[layer]] + [_pad_half(c, layer) for c in _CUT_RULES
                                     if layer in (_CUT_RULES[c][0], _CUT_RULES[c][2])
                                     and _CUT_RULES[c][0] in self.layers
                                     and _CUT_RULES[c][2] in self.layers])
        x1, y1, x2, y2 = box
        if x2 - x1 >= 2 * hw and y2 - y1 >= 2 * hw:
            x1, y1, x2, y2 = x1 + hw, y1 + hw, x2 - hw, y2 - hw
        i0 = max(0, math.ceil((x1 - self.x0) / self.p - 1e-9))
        i1 = min(self.nx - 1, math.floor((x2 - self.x0) / self.p + 1e-9))
        j0 = max(0, math.ceil((y1 - self.y0) / self.p - 1e-9))
        j1 = min(self.ny - 1, math.floor((y2 - self.y0) / self.p + 1e-9))
        return {(k, i, j) for i in range(i0, i1 + 1) for j in range(j0, j1 + 1)
                if not wire[layer][i, j]}

    # ----------------------------------------------------------- search
    def _astar(self, sources, targets, wire, vias, imax=None):
        tk = {t for t in targets}
        if not tk:
            return None
        ti = [t[1] for t in tk]
        tj = [t[2] for t in tk]
        bx = (min(ti), max(ti), min(tj), max(tj))

        def h(i, j):
            dx = max(bx[0] - i, 0, i - bx[1])
            dy = max(bx[2] - j, 0, j - bx[3])
            return dx + dy

        dist = {}
        prev = {}
        heap = []
        for s in sources:
            dist[s] = 0
            heapq.heappush(heap, (h(s[1], s[2]), 0, s))
        nl = len(self.layers)
        # flat byte views of the masks: indexing bytes is ~10x cheaper than a numpy element
        ny = self.ny
        wb = [np.ascontiguousarray(wire[L_]).tobytes() for L_ in self.layers]
        vb = [np.ascontiguousarray(v).tobytes() for v in vias]
        while heap:
            f, g, s = heapq.heappop(heap)
            if g > dist.get(s, 1e18):
                continue
            if s in tk:
                path = [s]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            k, i, j = s
            L = self.layers[k]
            cx, cy = DIR_COST[L]
            nbrs = []
            for di, dj, c in ((1, 0, cx), (-1, 0, cx), (0, 1, cy), (0, -1, cy)):
                ii, jj = i + di, j + dj
                if 0 <= ii < self.nx and 0 <= jj < self.ny and not wb[k][ii * ny + jj]:
                    if imax is not None and ii > imax:
                        continue
                    nbrs.append(((k, ii, jj), c))
            if k + 1 < nl and not vb[k][i * ny + j]:
                nbrs.append(((k + 1, i, j), VIA_COST))
            if k > 0 and not vb[k - 1][i * ny + j]:
                nbrs.append(((k - 1, i, j), VIA_COST))
            for t, c in nbrs:
                ng = g + c
                if ng < dist.get(t, 1e18):
                    dist[t] = ng
                    prev[t] = s
                    heapq.heappush(heap, (ng + h(t[1], t[2]), ng, t))
        return None

    # ----------------------------------------------------------- drawing
    def _xy(self, i, j):
        return snap(self.x0 + i * self.p), snap(self.y0 + j * self.p)

    def _draw(self, path, net, mirror_i=None):
        def m(s):
            if mirror_i is None:
                return s
            return (s[0], 2 * mirror_i - s[1], s[2])

        path = [m(s) for s in path]
        run = [path[0]]
        for s in path[1:] + [None]:
            if s is not None and s[0] == run[-1][0] and (
                    len(run) == 1 or (s[1] - run[-1][1], s[2] - run[-1][2]) ==
                    (run[-1][1] - run[-2][1], run[-1][2] - run[-2][2])):
                run.append(s)
                continue
            self._seg(run, net)
            if s is not None:
                if s[0] != run[-1][0]:
                    lo = min(s[0], run[-1][0])
                    x, y = self._xy(s[1], s[2])
                    via(self.cv, CUT_ABOVE[self.layers[lo]], x, y, net)
                    run = [s]
                else:
                    run = [run[-1], s]

    def _seg(self, run, net):
        if len(run) < 2:
            return
        L = self.layers[run[0][0]]
        xs = [self._xy(s[1], s[2]) for s in run]
        hw = self.hw[L]
        self.cv.rect(L, min(x for x, _ in xs) - hw, min(y for _, y in xs) - hw,
                     max(x for x, _ in xs) + hw, max(y for _, y in xs) + hw, net)

    # ----------------------------------------------------------- API
    def route(self, net, terminals, axis=None):
        """Connect terminals [(layer, box), ...] of `net`. With axis (x in um), the net is
        routed on the left half and mirrored; terminals must be mirror-symmetric."""
        if len(terminals) < 2:
            return
        wire, vias = self._masks(net)
        pts = []
        for layer, box in terminals:
            p = self._points(layer, box, wire)
            if not p:
                raise RouteError(net, f"terminal {layer} {box} has no free grid point")
            pts.append(p)
        imax = None
        if axis is not None:
            ia = round((axis - self.x0) / self.p)
            if abs(self.x0 + ia * self.p - axis) > 1e-6:
                raise RouteError(net, "symmetry axis is not on the routing grid")
            imax = ia
            for k in range(len(vias)):
                cut = CUT_ABOVE[self.layers[k]]
                near = int(math.ceil((R(f"{cut}.w") + R(f"{cut}.s")) / 2 / self.p))
                for d in range(1, near):
                    if 0 <= ia - d:
                        vias[k][ia - d, :] = True
            left = [p for p in pts if any(q[1] <= ia for q in p)]
            pts = [{q for q in p if q[1] <= ia} for p in left]
            straddle = [p for p in pts if any(q[1] == ia for q in p)]
            if not straddle:
                pts.append({(k, ia, j) for k in range(len(self.layers)) for j in range(self.ny)
                            if not wire[self.layers[k]][ia, j]})
        tree = set(pts[0])
        rest = pts[1:]
        paths = []
        while rest:
            # nearest terminal first
            rest.sort(key=lambda p: min(abs(a[1] - b[1]) + abs(a[2] - b[2])
                                        for a in list(p)[:50] for b in list(tree)[:50]))
            tgt = rest.pop(0)
            if tgt & tree:
                continue
            path = self._astar(tree, tgt, wire, vias, imax)
            if path is None:
                raise RouteError(net, "no path between its terminals without a spacing or "
                                      "crossing conflict")
            paths.append(path)
            tree |= set(path)
        if axis is not None:
            for path in paths:
                for s in path:
                    ms = (s[0], 2 * imax - s[1], s[2])
                    if wire[self.layers[s[0]]][ms[1], ms[2]]:
                        raise RouteError(net, "mirror image of the route collides")
                for a, b in zip(path, path[1:]):
                    if a[0] != b[0] and vias[min(a[0], b[0])][2 * imax - a[1], a[2]]:
                        raise RouteError(net, "mirror image of a via collides")
        for path in paths:
            self._draw(path, net)
            if axis is not None:
                self._draw(path, net, mirror_i=imax)
        self._fill_gaps(net)
        return paths
