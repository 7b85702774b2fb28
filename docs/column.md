# isfet_column: eight pixels, one column line, one buffer (issue 11)

Netlist: `netlist/isfet_column.spice.in`, rendered by `axtrode.column.render()` behind the
rendered `isfet_pixel` and `classab_buffer` templates (the very subcircuits the pixel and buffer
benches simulate, instances checked against their pin names), so a change of the pixel
(branch pixdrift) or of the buffer sizes (branch bufbench) is followed without an edit here.
Sizes of the column's own devices: `spec/sizing.yaml` section `column`
(`axtrode/sizing/column.py`, docs/sizing.md). Benches: `axtrode/benchlib/column.py`.
Faults: `axtrode/faultlib/column_faults.py`. Tests: `tests/test_column.py`.

## Circuit

```
 fg1 -||- Xpix1 -- pix1 --[XRS1]--+
 ...                               |
 fg8 -||- Xpix8 -- pix8 --[XRS8]--+-- col -- Xbuf (classab_buffer) -- out (pad)
                                   selb1..8 <- 3-to-8 static decoder <- a0 a1 a2
```

| part | what | why |
|---|---|---|
| pixels | 8 x `isfet_pixel`, each its own plate `fg<k>`, Cf and reset switch; `ibias_pix` one diode node for all rows (8 x 100 nA into the pin, every row's mirrors on one gate) | the single pixel's bias exactly; mirror mismatch no worse |
| row switch `XRS<k>` | one pfet g5v0d10v5 W/L = 0.42/20, bulk vdd, gate on `selb<k>` | pixel outputs sit at 1.9..2.8 V: a pfet alone passes them (|Vgs| >= 1.9 V), no nfet half and no second select line. It is deliberately ~2 MOhm: with a 0.84/0.5 switch (~40 kOhm) the column line and the buffer's input capacitance hung on the pixel OTA's output and the pixel loop rang for ~1 ms after each row change (read errors up to 8 mV at tt). The long switch is the isolation resistor between the pixel loop and that load; the column still settles in microseconds (R x C ~ 2 us). |
| decoder | static CMOS: address inverters (a -> an -> ap) and one NAND3 a row (active-low `selb<k>` drives the pfet's gate), g5v0d10v5 at 3.3 V, L = 0.5 | no clock and no state: the selected row is a function of the pins, so power-up needs no reset (below); leakage only when idle |
| buffer | `classab_buffer`, input on `col`, output to the pad | the column's one buffer |
| supplies | `vdd` pixels and the switches' n-well, `vdd_dec` decoder, `vdd_buf` buffer (one source in the benches) | the decoder's switching current stays off the pixels' supply; the quiescent current splits by pin |

**Decoder, not shift register.** A shift register powers up in an unknown state (zero, one or
several ones) and needs a reset and a clock in the pitch; a static decoder selects exactly the
addressed row as soon as its supply is up, and a scan in Gray-code order changes one address
bit per slot, so no decoding hazard can select a third row during an address edge. The slow
select (three series nfets) against the fast deselect (one pfet) makes the edge break-before-make
in practice: the bench sees at most ~1 ns with two gates below VDD/2 (upper bound of the solver
grid).

**phi1 resets all rows at once (one global phi1/phi1b pair), not one row.** The pixel is a
continuous-time tracking front-end: its output follows pH for seconds after one reset
(hold drift <= 1 mV/s), and a readout is non-destructive (selecting a row does not touch its
floating gate), so there is nothing to reset per frame. A measurement is a difference from a
common start: resetting all rows together gives every row the same time origin for the reaction
(the scan's step recovery and the reference-pixel subtraction of phase 2a need that). A per-row
reset would need a gated phi1 per row (more devices and lines in the pitch) and would put a
reset transient on one row while its neighbours are being read. So `phi1` is a column (and
array) signal, as `vref`.

The reference pixel of phase 2a (branch refpixel) has not landed on main; the column has eight
sensing rows. A ninth row is one more `Xpix`/`XRS`/`XDEC` triple and a 4-bit address.

## Benches (schematic view, the four CI corners)

One scan deck per corner (`column_scan`, ~60 ms simulated, ~3.5 min a corner) and one short
supply-ramp deck (`column_powerup`). Scan: common reset (phi1 0..0.2 ms, all rows pH 7), frame F0
(baseline), +2 pH on row 4, frame F1 (crosstalk), every other row its own step (-2, +1, -1, -1.5,
+1.5, +0.5, -0.5 pH on rows 1, 2, 3, 5..8), frames F2 and F3, then each row dwelt on for 2 ms
(its settled output). 100 frames/s: 8 slots of 1.25 ms, Gray-code order (rows 1 2 4 3 7 8 6 5),
a row read at the buffer output (max_load) 10 us before its slot ends.

![column scan](img/column_scan.png)

Measured (schematic, 2026-12-16; `build/results/column_*__schematic.json`):

| row | tt_27C_3v3 | ss_85C_3v0 | ff_-40C_3v6 | ff_85C_3v6 | limit |
|---|---|---|---|---|---|
| scan_read_error (mV) | 0.0016 | 0.0022 | 0.0023 | 0.0052 | <= 1 |
| scan_step_error (%) | -0.008 | +0.029 | -0.007 | +0.072 | +-3 |
| crosstalk, rows 3/5 from row 4's +2 pH (mV) | 0.0007 | 0.0010 | 0.0007 | 0.0025 | <= 0.5 |
| unselected_drift (mV/s) | 0.075 | 0.097 | 0.113 | 0.259 | <= 1 |
| row_switch_injection (mV) | 0.0002 | 0.0002 | 0.00007 | 0.0004 | <= 1 |
| select_overlap_time (us) | 0.0009 | 0.0029 | 0.0005 | 0.0028 | <= 0.01 |
| pixels_quiescent_current (uA) | 1.782 | 1.778 | 1.787 | 1.787 | <= 3.2 |
| decoder_quiescent_current (uA) | 0.00002 | 0.00016 | 0.0000009 | 0.0015 | <= 0.1 |
| buffer_quiescent_current (uA) | 1.066 | 1.086 | 1.040 | 1.073 | <= 1.5 |
| total_quiescent_current (uA) | 2.847 | 2.864 | 2.827 | 2.862 | <= 4.8 |
| powerup_rows_selected | 1 | 1 | 1 | 1 | = 1 (the addressed row) |
| powerup_overlap | 1 | 1 | 1 | 1 | <= 1 |

Solver tolerances: the scan deck runs at ngspice's default tolerances with gear (~3.5 min a corner
on a shared machine, ~40 % less than at reltol 1e-4 / vntol 1e-7). The tight run gave the same
figures within 0.002 mV (read error), 0.1 mV/s (drift: 0.004 / 0.156 mV/s at tt / ff_85C against
0.075 / 0.259 here) and 2 ns (overlap): the drift row's resolution is ~0.1 mV/s, a tenth of its limit.

What the small figures mean: the step error and read error are at the 10-100 uV level because
the pixel outputs are static during the scan and the buffer reads them through a settled
~2 MOhm switch; the drift figure over ~25 ms resolves ~0.1 mV/s (its ff_85C value includes the
pixels' own junction leakage at 85 C). The schematic has no column-line wiring capacitance: the
extracted view (once laid out) is the real test of crosstalk and settling.

Planted faults (`make faults`, tt_27C_3v3; both CAUGHT, 2026-12-16):

| fault | substitution | check | faulted figure |
|---|---|---|---|
| `column_row_switch_open` | `XRS3 col selb3 pix3 vdd` -> `XRS3 col vdd pix3 vdd` | column_scan scan_read_error, scan_step_error | row 3 reads row 4's value: read error 51 mV, step error -291 % (crosstalk 102 mV too) |
| `column_two_rows_selected` | `XDEC4 ... ap0 ap1 an2 selb4` -> `... ap0 ap1 vdd_dec selb4` | column_powerup powerup_rows_selected | rows 4 and 8 selected at address 7: recorded unmeasured (FAIL) |
| shorted column line in layout | - | LVS | waits for the layout |

## Layout (work in progress, not signed off)

Generator: `axtrode/layout/blocks/column.py` (in `blocks.WIP`: built only on request,
`python -m axtrode.layout --cell isfet_column`; not in `make layout`, so CI is untouched).

| region (bottom up) | what |
|---|---|
| buffer | `classab_buffer` from its own generator (cached canvas), lower-left at the origin, `vdd` renamed `vdd_buf` |
| foot | three rings 4 um apart: decoder nfets (vss), decoder pfets (vdd_dec), row switches (vdd), two rows each; devices parsed from the rendered column template (`XIN/XIP/XDEC/XRS`), so the sizes follow spec/sizing.yaml |
| pixels | eight `isfet_pixel` canvases stacked at 70 um (the pixel is 56.4 x 69.6 um; two stacked at 70 um are Magic-DRC clean), x from 0 |
| strip | vertical busses right of the pixels: the six shared pixel nets (vdd, vss, vref, ibias_pix, phi1, phi1b) on met3 from 1.34 um off the pixels' capm (x ~54) to the plate edge, then the eight pixel outputs on met3 (5) and met2 (3) outside the plate (x 57-60), all inside the 60 um pitch; no digital line runs past a sense plate |
| routing | kit router (li..met3, capm keep-outs) from each pixel's terminal nearest the strip to its bus, and the foot's nets (decoder, selects, col to the buffer input, bus ends to switches and rings) |
| labels | `pix1..8` and `selb1..8` carry net labels (new `Canvas.labels`), so the extracted netlist keeps the names the scan bench probes |

State at the end of this session: a 2-row cut with the real buffer (`build(rows=2,
partial=True)`, 35 min) routed the whole foot (decoder, selects, col to the buffer input,
supplies and rings) and every bus, but five pixel stubs failed (pixel 1: vref, ibias_pix, phi1;
pixel 2: vss, ibias_pix): none of the four terminals nearest the strip reaches its bus through
the pixel's own li..met2 wiring. Magic drc(full) on that cut: 44, all latch-up (LU.2 20, LU.3 24:
diffusion farther than 15 um from a tap), not yet located. The full column was not generated,
signed off or extracted in time.

![isfet_column 2-row cut, WIP](img/layout_isfet_column_wip.png) Next steps:
dedicated pixel-side landing points for the six shared nets (a met2/met3 stub the pixel
generator draws to its right edge would make the join a straight wire), then the foot, then
sign-off (both DRC decks, LVS against `cv.meta['lvs']`, antenna, rings) and the extracted
scan (`PEX_NETS` already lists `isfet_column`: col and out get extresist). The planted
layout fault (a shorted column line -> LVS) needs the signed-off column first.

Width: the buffer is 93 um wide, so the column foot is wider than the 60 um pitch; the pixel
rows themselves keep the 60 x 70 um pitch.
