# Block layouts (issue 6): isfet_pixel, classab_buffer

Drawn with the layout kit only (`axtrode/layout/`, see docs/layout_kit.md): kit `MosCore`
finger rows, `guard_ring`, `wells`, `via`, `met5_plate`, the kit router. The block code is in
`axtrode/layout/blocks/`. Sizes are read from spec/sizing.yaml through `axtrode.netlist.sizes()`
(nothing retyped); nets and devices follow the templates in netlist/.

    python -m axtrode.layout [--cell isfet_pixel]    # kit sweep + blocks -> build/layout/
    python -m axtrode.signoff --cell isfet_pixel     # -> build/results/signoff_isfet_pixel.json
                                                     #    + build/pex/isfet_pixel.spice
    python -m axtrode.bench --view extracted         # the designers' benches on the PEX netlist

`make layout` and `make signoff` run these: the pixel and the buffer (~10 min to generate,
cached by source hash) are generated and signed off together with the kit sweep, and their
PEX netlists are written. Test: tests/test_block_layout.py (the pixel; ~50-85 s on 2 cores).

## LVS schematic

LVS compares against the rendered template (`axtrode.netlist.render(cell)`), with the
dummies the layout carries appended before `.ends` (`XLVSDUM_*` lines), written to
build/layout/<cell>.spice; the template is not touched. MOS dummies are written the kit's way
(D = end-column net, G = S = B = bulk); the MIM dummies are shorted units on `vss`.
`m=`/`mult=` need no handling: netgen's sky130A setup deletes `mult` and merges parallel
devices (W added), so a schematic `w=1 m=10` matches ten 1-finger devices, and `w=4` matches
two `w=2` halves of a cross-coupled pair. The test checks every device line of the rendered
template is in the LVS schematic and that everything extra is a dummy.

## isfet_pixel

![isfet_pixel](img/layout_isfet_pixel.png)

Floorplan (x right, y up; 56.4 x 68.8 um bounding box; issue 17 redrew it around the guard buffer):

| region | what |
|---|---|
| y 0.2 - 22.5 | nfet current mirror MNB/MN0/MNR/MNT/MNA: 16 one-finger W=2 L=11 units (20 nA each), interleaved, four per row, 4 rows in two stacked p+ ring pairs (neighbouring rings share their tap side; each row's bulk stubs run to the nearest ring side). No spare slot: every row is full. MNR is the guard buffer's tail (net `gt`, 4 units), MNA the Cs multiplier's (net `ta`, 1 unit; issue 36 took it from MNR). |
| y 23.3 - 32.6 | guard buffer loads: six pfets W=1 L=16, three in series a side (MGLa1-3 to `o2`, MGLb1-3 to `vx`), interleaved a/b in two rows, one nwell, n+ ring on vdd (0.6 um left of centre, so the n-well stays inside the plate's 57 um edge) |
| y 32.2 - 37.3 | (issue 36) the Cs multiplier's pfets MA3 (1/8), MA4 (0.85/8), MA51/MA52 (0.42/15 in series) in one row, their own n-well and n+ ring on vdd, stacked on the loads' ring (the two share their tap side, so the ring is drawn as wide as the loads') |
| y 38.1 - 52.1 | guard buffer pair: MG5 (gate fg) / MG6 (gate vxg), each W=20 as two one-finger 10/10 units (MG6 9.92) in one ABBA row, a short (L 1.5) dummy at each row end, p+ ring (W=30 as 15/10 units until issue 36) |
| y 53.8 - 68.2, left | OTA input pair M1/M2 cross-coupled (rows AB / BA, each W=4 device as two W=2 halves) with a same-size neighbour on both sides of every input finger (issue 8): at each row's left end the Cs multiplier's pair MA1 (gate mid) / MA2 (gate vxg), the OTA's half unit (issue 36, where dummies stood), at its right end a one-finger W=2 dummy (gate, source, drain on vss); MQ (nfet 0.42/0.5, gate vxg, drain and source phi1) at the end of row 1; p+ ring |
| y 54.2 - 68.5, middle | one nwell, n+ ring on vdd: ISFET MP0 (W=10 as 2 x 5 fingers, L=5) and switches MS2/MS3 in row 1; loads M3/M4 in row 2 |
| y 54.2 - 65, right | MS1 and MS4 (L 0.75) in their own nwell, n+ ring on `mid` (their bulk) |
| met3/met4, y 2.5 - 10 | Cf row D A A A A D (5.815 um units): top plates (fg) tapped by a 2x2 via3 cluster at the capm's top edge, met4 bus above the row; shared met3 bottom plate (out); dummies are shorted units on their own met3 islands tied to vss. Below the met5 plate's lower edge. |
| met3/met4, y ~13 - 23 | Cc row A A A (9.85 um units, 600 fF; D A A D at 400 fF until issue 36: Cc sets no ratio and three units with dummies do not fit beside the fg riser) over the mirror (no fg device under its out plate): top plates d, a d-net met4 shield over the whole out bottom plate; the d strap rises from its first unit to a stack above the row |
| met3/met4, y ~27 - 62 | Cs: two rows of three 15.66 um units over the guard, vxg on top; the lower row's bottom plate is mid, the upper row's y (the multiplier's output, issue 36); each row with a vxg met4 shield over its bottom plate, the rows' top plates joined on met4 at their left end; vxg stack above the upper row |
| met4 | fg riser: Cf bus -> left cell edge (x = 4) -> stack in the gap below the top band (via2/via3 down to met2, via4 up to the plate); the Cs rows keep 1.34 um of capm off its met3 |
| met5 | the 54 x 54 um sense plate on fg (x 3 - 57, y 14.5 - 68.5), pin `fg` |

MOS wiring is li/met1/met2 by the kit's maze router (`BlockRouter`: the kit router without
its per-net rectangle gap fill; after all nets, `bridge_pairs` joins same-net shapes closer
than the spacing with bridges that overlap each shape by the layer width, and `close_gaps`
fills sub-spacing notches per net; redundant stacked cuts of one path are dropped). Pins are
labels/pins on the first router terminal of each net (met1 where there is one), fg on met5.

Antenna: the plate (2916 um^2 met5) sits on the ISFET gate (50 um^2) and MS1's drain
diffusion, which is the antenna diode: Magic antennacheck clean.

### Sign-off (build/results/signoff_isfet_pixel.json)

Re-run 2026-12-16 07:07 UTC on branch `pixdrift` after the OTA pair dummies were added:

| check | result |
|---|---|
| Magic drc(full) | 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid, floating_met) | 0 |
| netgen LVS | 0 (unique match, no property errors, 8/8 pins) |
| Magic antenna | 0 |
| guard-ring check | 0 (every gate, the four OTA dummies included, in a ring of the right type) |
| width x height | 56.4 x 69.6 um (spec <= 60 x 70) |
| area | 3922 um^2 (spec <= 4200) |

### PEX and fg-out coupling

build/pex/isfet_pixel.spice: Magic extraction with coupling and ground C (`cthresh 0`),
subckt `isfet_pixel` with the schematic's pin order, Magic's substrate node VSUBS mapped to
vss. The extracted fg-out capacitance is 4.5 fF (+1.6 % on Cf = 284.65 fF); the designers'
gain bench on the extracted view gives gain_error -1.60 % (tt) .. -1.71 % (mc) against
-0.007 % on the schematic (spec +-3 %).

Where it comes from and what was done:
- MIM top-plate metal: Magic counts met4 over met3 inside a MIM (area 84 aF/um^2 and a 70 aF/um
  edge fringe) as top-to-bottom parasitic, although the capm in between screens it; with the
  kit's full met4 top plate this alone was ~12 fF fg-out. The Cf units are therefore
  contacted by a 2x2 via3 cluster at the capm's top edge with the met4 bus off the capm
  (~1 fF left).
- The out bottom plate of Cc under the fg plate is covered by a d-net met4 shield (it adds
  to Cc instead: d-out 24.6 fF, +6 % on Cc = 400 fF, not to Cf). Cf lies outside the plate.
  The price is d-fg 23 fF (Cc top plate under the plate): a capacitance from fg to the
  OTA input node, which the loop holds, so it loads fg but does not set the gain (the
  extracted gain error matches the fg-out figure alone).
- No fg wire runs under an out plate (Cc moved over the mirror; the fg riser on met4 runs
  up the cell edge to a stack beside the ISFET gate).
- What is left (~2.4 fF): out wiring on met1/met2 under the plate (M2/M4/MS2 drains to the
  Cc and Cf bottom plates), edge fringe to met5. A further step would be to run the out
  trunk in the 3 um strip outside the plate or under a vss met3/met4 shield; or the sizing
  can absorb the measured +1.6 % in Cf.

Stability bench on the extracted view: the loop is broken by connectivity, not by device name
(`benchlib/pixel.probe_netlist`): every nfet whose gate is on the ISFET drain net (the OTA input
device, all fingers, whatever Magic calls them) gets its gate moved to the probe node, so the same
bench runs on the rendered and on the extracted netlist.

## classab_buffer: signed off (all counts zero), area 22 735 um^2 (row <= 24 000)

![classab_buffer](img/layout_classab_buffer.png)

`axtrode/layout/blocks/buffer.py` builds the buffer from the rendered netlist itself (device
lines parsed; no device list in the code), so template and sizing changes are followed
(sizes in spec/sizing.yaml; at this run pairs n 6 x 15/10, p 8 x 15/20 per device):

| region (bottom up, 92.7 um wide) | height (um) | what |
|---|---|---|
| nfet groups (vss rings) | 58.0 | series stacks MNS1/MNS2 (15 x 5/16, five gates a fold row: three rows each) and MVCN drawn as one diffusion per fold row (`SeriesCore`: the interior diffusion columns are the stack's intermediate nets, contacted but unrouted; only fold ends are routed), bias mirrors, cascodes, class-AB and output nfets; rows packed first-fit, tallest first |
| n input pair MN1/MN2 | 36.5 | 12 units of 15/10, rows ABBAAB / BAABBA (common centroid in x and y), a full-size one-finger dummy at each row end, vss ring, tap strip in the channel |
| p input pair MP1/MP2 | 72.6 | 16 units of 15/20 per device, rows ABBA / BAAB / BAAB / ABBA, short (L=1.5) one-finger dummies at row ends, own nwell and n+ ring on tp (their bulk), tap strip in each group's channel |
| pfet groups (vdd ring) | 72.0 | stacks MPS1/MPS2 (12 x L=20 at W = 3 x 2.0 drawn as one 6 um finger, four gates a row), MPB2 (3 x 0.5/20), MVCP, bias, cascodes, class-AB, output pfet; MFP in its own nwell ring on x1 at the top |
| met3/met4 over the nfet rows and the n pair | - | CCP, CCN (Ahuja compensation, 48 x 48) and CMP, CMN (Miller): square MIM units with the met4 top plate tied down by a met4 strap to a via3/via2 stack; bottom plate via2 rows |

**Latch-up tap strip** (`Group(mid_tap=None)` = automatic): in a two-row group whose facing
diffusion edges would sit within 2 um of `lu.tap.dist` (15 um, Magic LU.2/LU.3) from the ring,
a TW-tall tap strip (licons + li, no met1) runs across the channel from ring side to ring side.
The 20 um tall pair units needed it (Magic: 44 LU.2/LU.3 errors without it); the pixel's groups
do not trigger it (pixel layout unchanged). Test: tests/test_group_tap_strip.py (geometric
diff-to-tap distance; the strip switched off is caught).

Routing: li/met1/met2/met3 by the kit router, one net at a time in a window around its
terminals (0.1 um grid for nets spanning more than 60 um), with an expansion cap and a
last-resort whole-cell pass; temporary met3 blockers keep routed met3 1.34 um from every
capm (Magic's rule) and 0.4 um from wide met3. Generating the buffer takes ~10 min on one
core (cached by source hash in build/layout/.cache); `make layout` builds it (it is in
`BLOCKS`), `make signoff` signs it off and publishes build/pex/classab_buffer.spice.

Status (2026-12-16 10:35 UTC, branch buflay, build/results/signoff_classab_buffer.json):

| check | result |
|---|---|
| Magic drc(full) | 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid, floating_met) | 0 |
| kit pin-label / zero-area decks | 0 / 0 |
| netgen LVS | 0 (match uniquely, pin lists equivalent, no property errors; 96 devices, 79 nets after netgen's parallel merge) |
| Magic antenna | 0 |
| guard-ring check | 0 (141 gates) |
| width x height | 92.7 x 245.3 um |
| area | **22 735 um^2 (spec <= 24 000): PASS, margin 1 265 um^2 (5.3 %)** |

How the area came down from 27 393 um^2 (30 242 um^2 with the 5/20 bottom mirror of the offset
fix): by sizing, not floorplan. The generator is unchanged; what changed is the gate area it
draws (12 360 um^2, was 17 650) where that area bought little offset, measured with the offset
bench (docs/buffer.md, "Area against offset"):
* MPB2, the top sources' diode, 12 x 3.3/20 -> 3 x 0.5/20 (same W/L as one MPS column): its
  threshold is common to MPS1 and MPS2, so its area buys no offset; two fold rows fewer.
* MPS1/MPS2 units 3.3 -> 2.0 um wide: each of the six fold rows 3.9 um lower.
* Bottom mirror units 5/20 -> 5/16 (same 15 units): at L = 16 five gates fit a fold row, so each
  stack takes three rows instead of four.
* Pair units 20 -> 15 um wide (same count, same common-centroid pattern): four p rows and two n
  rows, each 5 um lower.
The density is now 54 % gate (68 % of the row was gate before); the floorplan reserve that is
left (MFP alone in a full-width nwell ring, MVCN/MVCP each in a full-width group, the 3-gate
fold rows) is about 1 500 um^2 if the area must come down further.

## isfet_frontend: pixel + isolation pfet + buffer as one cell

![isfet_frontend](img/layout_isfet_frontend.png)

`axtrode/layout/blocks/frontend.py` copies the two blocks in flat from their own generators
(the pixel from `pixel.py`, the buffer's canvas from its cache, both built from the same
rendered netlists the benches simulate), their internal nets kept apart by the prefixes
`Xpix/`, `Xbuf/`. Floorplan: the buffer at the bottom, the pixel above it (`plan.frontend.gap`
= 3 um between the blocks' rings, > nwell.s.mv), its `out` pin over the buffer's `in`; the
isolation pfet XMISO (kit `mos`, W=0.42 L=20, its own n+ ring and nwell) beside the pixel,
above the buffer. The kit router joins vdd and vss of the blocks and the four terminals of
XMISO (pix_out = pixel out -> drain, buf_in = source -> buffer in, gate -> vss, ring -> vdd) on
li..met3, with temporary met3 blockers keeping 1.34 um from every capm and met3.s.wide from
every met3 wider than 3 um (met3.3d / m3.3cd).

Why XMISO (axtrode/sizing/frontend.py, docs/sizing.md): the buffer's input conductance is
negative near 30 kHz (about -0.5 uS: the follower's bootstrap of its large input pairs' Cgs
lags); with the buffer input straight on the pixel output the front-end sat in a ~37 kHz,
20..40 mVpp limit cycle in the sense phase below the reset level (end-to-end pH sensitivity
+6 %, linearity 6..19 mV at the CI corners) although each block alone is stable. A series
0.2..0.3 MOhm stops it; the always-on pfet gives 0.68..2.3 MOhm over the CI corners and the
pixel output range. Fault `frontend_no_isolation` (XMISO removed) was caught by the pH
linearity row on the first buffer; the buffer re-sized since (smaller input pairs) no longer
sustains the cycle without XMISO (pH linearity <= 0.003 mV at tt 27, ff -40, ss 85, ff 85), so
XMISO is margin now and the front-end's planted fault is its gate tied to vdd
(`frontend_iso_gate_on_vdd`, caught by the pH sensitivity row; axtrode/faultlib/frontend_faults.py).

LVS compares against `build/layout/isfet_frontend.spice`: the rendered pixel and buffer
subcircuits, each with the dummies its layout carries, and the top cell of
`netlist/isfet_frontend.spice.in` (no black boxes). Sign-off counts, area and extracted Cf:
docs/signoff.md. Size: the buffer below (92.7 x 245.3 um) plus the pixel strip above it (93 x 72.6 um); the
height row is the pixel's 70 um + gap + the buffer's 24 000 um^2 budget over its drawn 93 um
width (331 um; the draft 260 um assumed a 127 um wide buffer); the area row (30 000 um^2) holds
the total. Measured figures: docs/signoff.md.

### Front-end benches: the first pH step starts from a settled reset

`frontend_ph_step` (pH 5, 6, 8, 9 steps at the buffer output, max load) gives each step a 4 ms
slot that opens with a 0.2 ms reset. On the extracted front-end at ff -40 C 3.6 V the DC operating
point does not converge (dynamic and true gmin stepping and source stepping fail, with one ngspice
thread as the benches run it) and ngspice falls back to a transient op; that end state is not the
reset equilibrium: the first slot's baseline read 2.4812 V where every later reset returns to
2.4968 V, and the first step (2 pH, -104.4 mV expected) read -79.5 mV, failing ph_sensitivity_error
(-10.9 %) and ph_linearity_error (9.96 mV) at that corner only (CI run of 2026-12-16; the other
three extracted corners and all schematic ones read -104.4 mV). The bench now opens with one
extra 4 ms slot (reset, no step; `frontend.PH_LEAD`) before the four measured ones: the figure is
the pixel-and-buffer step response, not the simulator's start-up. The other three slots were
already right (the 6, 8, 9 steps read -52.15, +52.26, +104.47 mV at that corner).

Later the same day the cause itself was removed. The front-end benches had every extracted resistor
(145: 69 on `out`, 60 on `pix_out`, 16 on `fg`) in branch form (`axtrode/ngspice.py`), four elements
each. The form is for the floating `fg`, which must keep its charge. `out` and `pix_out` are driven
nets. At these decks' default abstol, their sub-ohm straps (down to 3 mOhm) do not stall Newton as
they do at the pixel benches' 1e-18. With `fg` alone in branch form (`frontend.BRANCH_NETS`), the DC
operating point converges at all four CI corners by dynamic gmin stepping:

| corner | tone deck, before | tone deck, fg only | pH deck, before | pH deck, fg only |
|---|---|---|---|---|
| tt 27 °C | 57 s | 26 s | 1.8 min | 38 s |
| ss 85 °C | 2.0 min | 27 s | 4.5 min | 40 s |
| ff 85 °C (source stepping before) | 4.6 min | 25 s | 8.3 min | 40 s |
| ff -40 °C (transient op before) | 7.8 min | 28 s | 11.6 min | 40 s |

The "fg only" decks ran eight at once, with the load at 8 on 8 cores. The figures are the same:
gain error −1.5737 / −1.5779 / −1.5755 / −1.5684 % (before −1.5737 / −1.5779 / −1.5755 / −1.5683).
The pH sensitivity is equal to the last digit. The pH linearity at the ff corners is 0.004 / 0.006 mV,
where it was 0.045 / 0.039 mV before: the start-up the lead-in slot hid is gone too. The lead-in slot
stays. It costs one 4 ms window, and it keeps the figure independent of how any corner of
`make characterize` starts up.
