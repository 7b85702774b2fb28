# Layout kit and sign-off harness (issue 5)

Everything is drawn by our own `klayout.db` code (`axtrode/layout/`); no kit PCell, Magic
device generator or macro is used. Only sky130A under `$PDK_ROOT`.

| module | what |
|---|---|
| `layout/rules.py` | the ONE table: GDS layer numbers, every rule value (widths, spacings, enclosures, extensions, areas) and the generators' plan choices (strap heights, gaps, channels). Generators call `R("name")`. |
| `layout/canvas.py` | flat, net-annotated drawing (5 nm grid); records devices as drawn, writes GDS + the schematic netlist from the same source. |
| `layout/prims.py` | cut arrays, via / via stacks li→met5 (pads sized for area rules), `met5_plate`, 5 V `MosCore` (W, L, nf, m, dummy fingers each end tied to bulk; S/D licon columns, gate bar contact), `guard_ring` (p+ around nfets, n+ in nwell around pfets, any size, licon/li/mcon/met1 strap), `mos()` = core + ring + HVI/nwell. |
| `layout/caps.py` | `mim_unit` (cap_mim_m3_1: capm over met3, via3 to met4), `cc_cap_array` from a pattern (A/B/D), `cf_array` (Cf units inside a ring of dummies). Shared met3 bottom plate; A tracks above rows / B tracks below rows on met4, buses left/right: no crossings by construction. Dummies are shorted caps (top tied to the bottom plate) and written so in the schematic. |
| `layout/place.py` | `cc_pattern`, `cc_mos_pair` (ABBA.. rows, 2-D ABBA/BAAB cross-coupled; dummy units at row ends; right-half units mirrored so the cell is mirror-symmetric; one ring), `centroids()` (reads the GDS, extracts connectivity with `LayoutToNetlist`, groups gate areas / capm areas by the named net they belong to) and `centroid_mismatch`. |
| `layout/route.py` | our maze router (A*, 50 nm grid, li/met1/met2(/met3)), blocks every grid point where a wire or via pad of another net would come closer than the layer spacing, never crosses another net on a layer; existing cuts block new cuts closer than cut spacing; same-net gaps below spacing are bridged; `axis=` routes a net on the left half and mirrors it (matched pairs). Raises `RouteError` naming the net when it cannot finish, drawing nothing for it. |
| `layout/kit.py` | the sweep (10 cells in CI, 19 with `--full`), `sense_cell` (sense nfet + reset switch, routed, li→met5 stack, 12×12 µm met5 plate). |
| `layout/render.py` | PNGs with `klayout.lay.LayoutView`. |
| `signoff/tools.py` | Magic drc(full) count + rule list; KLayout `sky130A_mr.drc` (feol, beol, offgrid, floating_met) count per rule from the .lyrdb; Magic extraction (LVS netlist, parasitic netlist with coupling/ground C, R by `extresist` on the cell's PEX_NETS, `--resist all|none` to change); the kit's `pin_label_purposes_overlapping_drawing.rb.drc` and `zeroarea.rb.drc`; netgen LVS parsed strictly (text AND JSON); Magic antennacheck. Magic runs fail loudly when the cell did not load. |
| `signoff/ringcheck.py` | every gate (poly∧diff) of an nfet lies in the hole of a closed p+ tap ring, every pfet gate in the hole of an n+ ring in nwell; lists each device that does not. |
| `signoff/flow.py`, `__main__.py` | one cell through all steps → result records (`view=layout, corner=layout`: drc_magic, drc_klayout, drc_pin_label, drc_zeroarea, lvs, antenna, guard_ring counts; area µm²); a block's PEX netlist published only when every count is zero (`build/pex/<cell>.json` says why not). A tool failure is a record with value None and the error. |

## Commands

    python -m axtrode.layout [--full] [--cell NAME]      # -> build/layout/<cell>.gds/.spice/.json
    python -m axtrode.signoff [--cell NAME] [--gds F --schematic S] [--jobs N] [--resist default|all|none]
    python -m axtrode.faults --only layout               # the five planted layout faults

Kit cells (`kit_*`) write to `build/kit_results/signoff_<cell>.json` (not in the spec table);
other cells to `build/results/`. `AXTRODE_LAYOUT_FULL=1 pytest tests/test_layout_signoff.py`
signs off the long sweep.

## Findings that shaped the harness (measured here)

- `gds flatglob *` before `gds read` empties a flat top cell: Magic then reports 0 DRC errors
  and extracts nothing. Our GDS is flat, so we do not use it; every Magic run prints the
  loaded box and the wrapper refuses a cell that did not load (`couldn't be read`, or a box
  far smaller than the GDS bbox).
- Magic wants 0.235 µm from a poly contact to p-diffusion (licon.9 + psdm.5a), KLayout only
  0.19: the table holds 0.235.
- met4 wider than 3 µm (a MIM top plate) needs 0.4 µm spacing (met4.5b); landing pads need
  0.24 µm² (met4.4a). li/met1 enclosures are "two adjacent edges" rules: we enclose on all
  sides.
- netgen treats the g5v0d10v5 / cap_mim subcircuits as black-box devices but still compares
  w/l after parallel merging: a W error ends with "Circuits match uniquely." followed by
  "Property errors were found". The parser fails on either sign in the text or in the JSON
  (badnets, badelements, properties, pins, device/net counts), and fails when the JSON is
  missing.
- The canvas's own schematic writes one instance per finger (`w=W/nf l=L`), as Magic extracts
  them; dummies are `D=<end column> G=S=B=bulk`. It is NOT the kit cells' LVS reference: that
  is `netlist/kit/<cell>.spice`, written by hand from each cell's definition (one device of
  the total W per side; netgen adds parallel fingers), because the generator's record of what
  it drew matches a mis-drawn primitive (fault `kit_primitive_missized`: kit_nfet_w1_l0p5
  drawn at W=1.2 matches its record, fails the hand reference with a property error).
- Antenna: the 12×12 µm met5 plate on a 0.5/0.5 gate gives ratio 683 > 400 without a
  diffusion on the net (test `test_antenna_check_fails_a_plate_on_a_bare_gate`); the reset
  switch drain on the plate net clears it (`kit_sense`).
- hvntm is not drawn: sky130A's Magic and KLayout decks read a g5v0d10v5 device from
  diff+poly+HVI with nsdm/psdm; hvntm belongs to the 10 V drain-extended devices.

## Planted faults (`axtrode/faultlib/layout_faults.py`)

Base cell `mos("flt_nfet", "n", W=4, L=0.5, nf=4, dummies=1)` against its hand-written
reference `tests/cases/layout/flt_nfet.spice`; each check must pass the clean cell and fail
the edited one. The same five faults are planted in the real blocks by
`axtrode/faultlib/block_faults.py` (generic over a cell and named targets: isfet_pixel and
isfet_frontend, where they hit the pixel's OTA pair ring and the front-end's pix_out); see
docs/signoff.md for what each planted and counted. In the pixel, the p+ ring around the OTA pair deleted leaves Magic and KLayout DRC
at 0: only the ring check catches it.

| fault | edit | check |
|---|---|---|
| layout_missing_guard_ring | every tap rectangle removed | ring check |
| layout_spacing_cut | source met1 strap pulled to 0.07 µm from the ring met1 | Magic AND KLayout DRC (m1.2) |
| layout_net_short | met1 bar from an interior source column into the drain strap | LVS |
| layout_net_open | met1 of the rightmost drain column deleted | LVS |
| layout_device_missized | drawn W=6 against the W=4 reference | LVS property error |
| kit_primitive_missized | kit_nfet_w1_l0p5 drawn W=1.2 | LVS vs netlist/kit/ (property error; passes vs the generator record) |

![common-centroid pair](img/kit_cc_pair.png)

`kit_pair_p_abba2d`: pfet pair, ABBA/BAAB, dummy units at the row ends, n+ ring in nwell,
gates/drains/source routed mirror-symmetric by our router.

![Cf array](img/kit_cf_array.png)

`kit_cf_2x2_ring`: four Cf units (top plates on the met4 A tracks) inside a ring of twelve
dummy units on one met3 bottom plate.
