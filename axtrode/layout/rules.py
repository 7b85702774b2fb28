"""The ONE rules table of the layout kit: GDS layer numbers and every rule value (um).

Values are the sky130A rules as enforced by the two sign-off decks (Magic sky130A.tech drc
section and KLayout sky130A_mr.drc); names follow the rule names of the decks. Generators
look values up here through R(...) and never write a rule literal of their own.
Where a deck has a directional ("one direction" / "2 adjacent edges") enclosure we use the
larger value on every side, which satisfies both forms.
"""
from __future__ import annotations

GRID = 0.005          # manufacturing grid (um)
DBU = 0.001           # database unit of our layouts (um)

# name: (layer, datatype); labels and pins of routing layers are derived (/5 and /16)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "hvi": (75, 20), "hvntm": (125, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "capm": (89, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
LABEL_DT, PIN_DT = 5, 16
ROUTING = ("li", "met1", "met2", "met3", "met4", "met5")
# the cut between a routing layer and the next one up
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}


def label_layer(metal):
    return (LAYERS[metal][0], LAYERS[metal][1] if metal == "poly" else LABEL_DT)


def pin_layer(metal):
    return (LAYERS[metal][0], PIN_DT)


RULES = {
    # --- MV (5 V, inside HVI) front end
    "diff.w": 0.29,            # diff/tap.14 MV diff width
    "diff.s": 0.30,            # diff/tap.15a MV diff spacing
    "tap.w": 0.15,             # diff/tap.1
    "diff.tap.s": 0.37,        # MV ndiff to p-tap (Magic)
    "gate.l.min": 0.50,        # poly.13 / MV gate length
    "poly.w": 0.15,            # poly.1a
    "poly.s": 0.21,            # poly.2
    "poly.endcap": 0.13,       # poly.8 poly extension past diff
    "diff.ext": 0.25,          # poly.7 diff extension past gate
    "poly.diff.s": 0.075,      # poly.4
    "licon.w": 0.17,           # licon.1
    "licon.s": 0.17,           # licon.2
    "licon.diff.enc": 0.06,    # licon.5a/c (0.04 + 0.06 directional)
    "licon.tap.enc": 0.12,     # licon.7 (directional, used all round)
    "licon.gate.s": 0.055,     # licon.11
    "licon.poly.enc": 0.08,    # licon.8/8a
    "polycon.diff.s": 0.235,   # licon.14 (0.19) / Magic licon.9+psdm.5a to p-diff (0.235)
    "npc.enc": 0.10,           # licon.15 npc enclosure of poly licon
    "npc.w": 0.27,             # npc.1
    "impl.enc": 0.125,         # nsd/psd.5 implant enclosure of diff/tap
    "impl.w": 0.38,            # nsd/psd.1
    "nwell.enc.mv": 0.33,      # diff/tap.17/18 MV nwell enclosure of pdiff / n-tap
    "nwell.ndiff.s": 0.34,     # MV ndiff to nwell
    "ptap.nwell.s": 0.13,      # p-tap to nwell
    "nwell.w": 0.84,           # nwell.1
    "nwell.s.mv": 2.0,         # nwell.8
    "hvi.enc": 0.18,           # hvi enclosure of MV content (margin)
    "hvi.w": 0.6,              # hvi.1
    "lu.tap.dist": 15.0,       # LU.2/LU.3 (Magic): every diff closer than this to a tap
    # --- back end
    "li.w": 0.17, "li.s": 0.17, "li.licon.enc": 0.08,
    "mcon.w": 0.17, "mcon.s": 0.19, "li.mcon.enc": 0.0,
    "met1.w": 0.14, "met1.s": 0.14, "met1.mcon.enc": 0.06, "met1.area": 0.083,
    "via.w": 0.15, "via.s": 0.17, "met1.via.enc": 0.085, "met2.via.enc": 0.085,
    "met2.w": 0.14, "met2.s": 0.14, "met2.area": 0.0676,
    "via2.w": 0.20, "via2.s": 0.20, "met2.via2.enc": 0.085, "met3.via2.enc": 0.085,
    "met3.w": 0.30, "met3.s": 0.30, "met3.area": 0.24,
    "met3.wide": 3.0,          # met3.3d: met3 wider than this (a MIM bottom plate) ...
    "met3.s.wide": 0.40,       # ... keeps this far from other met3 (Magic met3.3d, KLayout m3.3cd)
    "via3.w": 0.20, "via3.s": 0.20, "met3.via3.enc": 0.09, "met4.via3.enc": 0.065,
    "met4.w": 0.30, "met4.s": 0.30, "met4.s.wide": 0.40, "met4.area": 0.24,
    "met4.pad": 0.50,          # met4 landing pad side (meets met4.4a area)
    "via4.w": 0.80, "via4.s": 0.80, "met4.via4.enc": 0.19, "met5.via4.enc": 0.31,
    "met5.w": 1.60, "met5.s": 1.60, "met5.area": 4.0,
    # --- MIM (cap_mim_m3_1)
    "capm.w": 1.0,             # capm.1
    "capm.s": 0.84,            # capm.2a
    "capm.met3.enc": 0.14,     # capm.3
    "capm.via3.enc": 0.14,     # capm.4
    "capm.via3.s": 0.14,       # capm.5
    "capm.met3.s": 0.50,       # capm.11 (Magic wants 1.34 from other met3; see below)
    "capm.othermet3.s": 1.34,  # Magic: met3 not under the capm
    "botplate.s": 1.2,         # capm.2b
    # --- layout plan choices of the generators (not process rules, but kept here too so no
    #     generator carries a literal): straps, gaps, channels
    "plan.bar.gap": 0.15,      # diff to gate-contact bar (>= poly.diff.s and licon rules)
    "plan.strap.h": 0.30,      # met1 source/drain strap height
    "plan.strap.gap": 0.20,    # gate bar to drain strap
    "plan.pad.strap.gap": 0.25,  # dummy gate pads to source strap
    "plan.npc.ext": 0.02,      # npc beyond a dummy gate pad
    "plan.ring.gap.x": 0.40,   # content to ring, sideways
    "plan.ring.gap.y": 0.30,   # content to ring, above/below
    "plan.ring.cut.gap": 0.40, # ring side cuts kept off the corners
    "plan.unit.gap": 0.70,     # diff to diff between placed MOS units
    "plan.row.chan": 2.0,      # routing channel between two rows of a 2-D pair
    "plan.route.margin": 1.2,  # extra room inside a ring for routes
    "plan.cap.gap": 2.0,       # capm to capm in an array (two met4 tracks: >= 1.95)
    "plan.overlap": 0.01,      # overlap of abutting same-net shapes
    "plan.pixel.w": 60.0,      # blocks: isfet_pixel cell width budget (spec pixel_width)
    "plan.pixel.edge": 0.2,    # blocks: ring to cell edge
    "plan.pixel.ypad": -0.9,   # blocks: pixel rings hug their rows (route room above/below)
    "plan.pixel.chan": 1.2,    # blocks: channel between the two rows of a pixel ring
    "plan.pixel.group.gap": 0.8,  # blocks: mirror rings to the OTA/pfet groups
    "plan.pixel.cf.y": 2.5,    # blocks: Cf row capm bottom edge (below the plate)
    "plan.pixel.cc.top": 3.0,  # blocks: Cc row capm top below the mirror's top
    "plan.pixel.fg.x": 4.0,    # blocks: x of the fg met4 riser at the pixel's left edge
    "plan.pixel.fg.dy": 0.45,  # blocks: fg stack centre below the pfet group's ring
    "plan.pixel.clk.dy": 1.3,  # blocks: the clock pins' rows above MS1's ring (and apart)
    "plan.pixel.clk.len": 1.0, # blocks: a clock pin (li) runs this far left of MS1's well box...
    "plan.pixel.clk.out": 0.3, # blocks: ...and this far right of it (past the n-well's edge)
    "plan.column.clk.shield.over": 0.45,  # blocks: the vss met1 over a clock stub reaches this far past its li (the two strips stay apart: together they would pass met1's 3 um wide-metal width, m1.3b)
    "plan.stack.pad": 0.8,     # blocks: met2 landing pad height under a cap/plate stack
    "plan.buffer.coarse": 60.0,  # blocks: buffer nets spanning more route on a 0.1 um grid
    "plan.buffer.row.min": 40.0,  # blocks: classab_buffer row width floor (else the pair rows set it)
    "plan.buffer.ypad": -1.1,  # blocks: buffer rings hug their rows (ring gap y 0.4 um)
    "plan.buffer.chan": 0.8,   # blocks: channel between the two rows of a buffer ring
    "plan.pair.dummy.l": 1.5,  # blocks: L of a short end dummy of a long-L input-pair row
    "plan.cap.bus": 2.0,       # blocks: capm top edge to the top of a unit-row met4 bus
    "plan.frontend.gap": 3.0,  # blocks: buffer ring to pixel ring in isfet_frontend (> nwell.s.mv)
    # --- routing defaults (wider than minimum so wires are robust)
    "route.w.li": 0.17, "route.w.met1": 0.20, "route.w.met2": 0.20,
    "route.w.met3": 0.30, "route.w.met4": 0.30,
}


def R(name: str) -> float:
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"rule {name!r} is not in axtrode.layout.rules.RULES") from None


def snap(x: float) -> float:
    """Snap a coordinate (um) to the 5 nm grid."""
    return round(round(x / GRID) * GRID, 6)


def snap_up(x: float) -> float:
    import math
    return round(math.ceil(x / GRID - 1e-9) * GRID, 6)
