"""Hand sizing of the isfet_column's own devices (netlist/isfet_column.spice.in): the pfet
row-select switches and the static 3-to-8 decoder (inverters + NAND3), g5v0d10v5 at 3.3 V.
The pixels and the buffer keep their own sections.

Row switch: one pfet, bulk on vdd, gate on the decoder's active-low output. The pixel output
sits at 1.9..2.8 V (its reset level over the corners plus +-2 pH steps), so with the gate on
vss the switch has |Vgs| >= 1.9 V against |Vt| ~ 1 V (with body effect): a pfet alone passes
the whole range and no complementary nfet (second select line, second injection) is needed.
Its on-resistance must NOT be small: a 0.84/0.5 switch (~40 kOhm) hung the column line and the
buffer's input capacitance straight on the pixel OTA's output, and the pixel loop rang for
~1 ms after every row change (read errors of up to 8 mV at tt, column bench). A ~2 MOhm
switch isolates that load from the pixel loop (the isolation resistor of any amplifier driving
a capacitive load) while the column line still settles in microseconds (R x C ~ 2 us for
~1 pF). Its charge injection lands on the pixel output (held by the pixel loop, not on the
floating gate) and on the column line (re-driven by the next row), so the smallest switch
that settles the column line inside a slot is the best one.
Decoder: static CMOS (no clock, no state): after the supply ramps the selected row is a pure
function of the address pins, so power-up needs no reset, and nothing draws current but
leakage between address changes.
"""
from __future__ import annotations

from .__main__ import Sized

SECTION = "column"

ROWS = 8
FIXED = dict(
    sw_w=0.42, sw_l=20.0,        # row switch: a long, narrow pfet: also the isolation resistor (below)
    logic_l=0.5,                 # decoder: minimum MV length
    inv_n_w=0.42, inv_p_w=0.84,
    nand_n_w=0.84, nand_p_w=0.84,  # three nfets in series: twice the inverter's nfet
)
# kit-level figures for the estimate below (g5v0d10v5 long-channel, order of magnitude only;
# the benches measure the real thing)
KP_P_UA_V2 = 25.0      # mu_p Cox
COX_FF_UM2 = 3.0       # eps_ox / t_ox at the ~11.5 nm MV gate oxide; only the injection estimate uses it
VT_P_V = 1.0


def size(rows, earlier):
    v = dict(FIXED, rows=ROWS)
    vov = 1.9 - VT_P_V
    ron_k = 1e3 / (KP_P_UA_V2 * v["sw_w"] / v["sw_l"] * vov)   # kOhm
    qch_fC = COX_FF_UM2 * v["sw_w"] * v["sw_l"] * 3.3 / 2    # half the channel charge at full swing
    rep = f"""## isfet_column (row switches and decoder)

| device | W/L (um) | why |
|---|---|---|
| row switch XRS<k> (pfet, bulk vdd) | {v['sw_w']}/{v['sw_l']} | passes 1.9..2.8 V with the gate on vss; on-resistance ~{ron_k / 1e3:.1f} MOhm (1/(kp W/L Vov), Vov ~{vov:.1f} V): isolates the column line's and buffer input's capacitance from the pixel loop (a 0.84/0.5 switch rang the pixel loop for ~1 ms a row change), while R x C ~{ron_k / 1e3:.0f} us for ~1 pF stays far below the 1.25 ms slot |
| decoder inverters | n {v['inv_n_w']}/{v['logic_l']}, p {v['inv_p_w']}/{v['logic_l']} | address complement and true literals, one inverter load on each address pin |
| decoder NAND3 | n {v['nand_n_w']}/{v['logic_l']} (x3 series), p {v['nand_p_w']}/{v['logic_l']} (x3 parallel) | active-low row select; the slow select (3 series nfets) against the fast deselect (one pfet) breaks before it makes |

Charge injection estimate: half the switch's channel charge, ~{qch_fC:.1f} fC, on the pixel output
(held by the pixel's loop, recovered in microseconds) and on the column line (re-driven by the
selected row); the benches measure what reaches the reading and the unselected rows' hold.
"""
    return Sized(v, rep, [])
