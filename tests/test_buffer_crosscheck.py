"""Cross-checks of the buffer's loop and offset rows by other methods (issue 18).

Loop rows. The bench combines two AC runs of one deck by Tian's formula. Here:
- Middlebrook's double injection, each injection in its own deck: Tv = -v(out)/v(gates) with the
  series voltage source alone, Ti = (1 - i)/i with the shunt current alone (i: the part of the
  injected current that flows into the gate side), T = (Tv Ti - 1)/(Tv + Ti + 2). Exact for this
  break as Tian's is, so it must agree closely at every level, GM included.
- The closed loop, no probe at all: H = v(out)/v(in) of the real follower, T = H/(1 - H). It
  holds while the forward path from `in` equals that from the gates: UGF and PM agree to a few
  per cent / degrees (the crossover levels differ most: the common mode steers the tail currents),
  GM does not (H is tiny there and the gates' capacitance feeds forward), so GM is left to the first.
Each row's value must be the least over the levels by the other method too.

Offset row. The Monte Carlo's figure against the Pelgrom hand analysis of axtrode/sizing/buffer.py
(docs/sizing.md: the kit's A_Vt, gm measured at tt 27 C, pair + summing-circuit mirrors referred by
the gm ratio; predicted 3 sigma at the worst common-mode edge), at the corner that analysis is made
for: close enough to catch a factor of 2, and the mid level (both pairs on) reported for the worst.
"""
import numpy as np
import pytest

from axtrode import corners, ngspice, spec
from axtrode.benchlib import buffer as bb
from axtrode.paths import BUILD

PINS = ["vdd", "vss", "ibias", "in", "out", "fb"]
ROW_OF = {"phase_margin_min_load": ("mn", "pm"), "phase_margin_max_load": ("mx", "pm"),
          "gain_margin_min_load": ("mn", "gm"), "gain_margin_max_load": ("mx", "gm"),
          "unity_gain_frequency": ("mx", "ugf")}


def _levels_control(levels, per_level):
    ctl = ["set wr_singlescale", "set wr_vecnames"]
    for j, (_, vin) in enumerate(levels):
        ctl += [f"alter vin dc={vin:g}", "ac dec 25 1 100meg", per_level(j)]
    return ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def _middlebrook_deck(c, lgfile, levels, mode):
    """The open-loop copies of the bench with one injection only: mode v (series source) or i (shunt)."""
    inst = f"Vin in 0 {levels[0][1]:g}\n"
    for tag, which in bb.LOADS:
        conn = dict(vdd="vdd", vss="0", ibias=f"ib_{tag}", out=f"o_{tag}", fb=f"fb_{tag}", **{"in": "in"})
        inst += (f"Ib_{tag} vdd ib_{tag} {bb.ibias_A():g}\nX{tag} {' '.join(conn[p] for p in PINS)} {bb.CELL}_lg\n"
                 f"Vi_{tag} o_{tag} fb_{tag} dc 0 ac {1 if mode == 'v' else 0}\n"
                 f"Ii_{tag} 0 o_{tag} dc 0 ac {1 if mode == 'i' else 0}\n" + bb.load_text(tag, f"o_{tag}", which))
    vecs = " ".join(f"v(o_{t}) v(fb_{t}) i(vi_{t})" for t, _ in bb.LOADS)
    return bb.header(c, lgfile) + inst + _levels_control(levels, lambda j: f"wrdata m{mode}{j}.dat {vecs}")


def _closed_loop_deck(c, net, levels):
    inst = f"Vin in 0 dc {levels[0][1]:g} ac 1\n"
    for tag, which in bb.LOADS:
        inst += (f"Ib_{tag} vdd ib_{tag} {bb.ibias_A():g}\nX{tag} vdd 0 ib_{tag} in o_{tag} {bb.CELL}\n"
                 + bb.load_text(tag, f"o_{tag}", which))
    return bb.header(c, net) + inst + _levels_control(
        levels, lambda j: f"wrdata cl{j}.dat " + " ".join(f"v(o_{t})" for t, _ in bb.LOADS))


def _cx(a, k):
    return a[:, 1 + 2 * k] + 1j * a[:, 2 + 2 * k]


def _figures(f, t):
    fg = bb.loop_figures(f, t)
    return {"pm": fg["pm"], "gm": fg["gm"], "ugf": fg["ugf"] / 1e3}


@pytest.mark.parametrize("corner", ["sf_-40C_3v0", "ff_85C_3v0"])     # least GM, least UGF (45-corner sweep)
def test_loop_rows_agree_with_middlebrook_and_the_closed_loop(corner):
    rows = [r for r in spec.load() if r.bench == "buffer_loopgain"]
    assert all(corner in r.required_corners("ci") for r in rows)      # the rows' own corners (spec/spec.yaml)
    c = corners.by_name(corner)
    lg = BUILD / "netlist" / "classab_buffer_lg_crosscheck.spice"
    lg.parent.mkdir(parents=True, exist_ok=True)
    text, pins = bb.open_loop_subckt(bb.dut_netlist("schematic"))
    lg.write_text(text)
    assert pins == PINS
    recs, _ = bb._loopgain_one(c, lg, pins, "xcheck_tian")
    assert all(r["value"] is not None for r in recs), [r.get("error") for r in recs]
    levels = bb.input_levels(c)
    for mode in "vi":
        ngspice.run(_middlebrook_deck(c, lg, levels, mode), f"xcheck_mb_{mode}_{corner}")
    ngspice.run(_closed_loop_deck(c, bb.dut_netlist("schematic"), levels), f"xcheck_cl_{corner}")
    mb, cl = {}, {}
    for j, (lab, _) in enumerate(levels):
        v = bb.read_wr(bb.simdir(f"xcheck_mb_v_{corner}") / f"mv{j}.dat", 13)
        i = bb.read_wr(bb.simdir(f"xcheck_mb_i_{corner}") / f"mi{j}.dat", 13)
        h = bb.read_wr(bb.simdir(f"xcheck_cl_{corner}") / f"cl{j}.dat", 5)
        for k, (tag, _) in enumerate(bb.LOADS):
            tv = -_cx(v, 3 * k) / _cx(v, 3 * k + 1)
            iy = _cx(i, 3 * k + 2)
            ti = (1 - iy) / iy
            mb[(lab, tag)] = _figures(v[:, 0], (tv * ti - 1) / (tv + ti + 2))
            hh = _cx(h, k)
            cl[(lab, tag)] = _figures(h[:, 0], hh / (1 - hh))
    tian = recs[0]["detail"]["per_input_level"]
    # Middlebrook: deg, dB, relative. GM within 1.5 dB: its -180 deg crossing lies at MHz, where the
    # part of the shunt current that reaches the gates is small (0.9 dB apart at ff 85 C, Vin 0.2 V,
    # 20 dB of margin); a factor of 2 is 6 dB
    tol = {"pm": 0.5, "gm": 1.5, "ugf": 0.01}
    for r in recs:
        tag, key = ROW_OF[r["parameter"]]
        for lab, _ in levels:
            got, want = tian[lab][r["parameter"]], mb[(lab, tag)][key]
            assert got == pytest.approx(want, rel=tol[key]) if key == "ugf" else got == pytest.approx(want, abs=tol[key]), \
                (r["parameter"], lab, got, want)
            if key == "pm":
                assert got == pytest.approx(cl[(lab, tag)]["pm"], abs=4.0), (r["parameter"], lab)
            if key == "ugf":
                assert got == pytest.approx(cl[(lab, tag)]["ugf"], rel=0.15), (r["parameter"], lab)
        least = min(mb[(lab, tag)][key] for lab, _ in levels)
        assert r["value"] == (pytest.approx(least, rel=tol[key]) if key == "ugf" else pytest.approx(least, abs=tol[key]))


def test_offset_spread_against_the_pelgrom_hand_analysis():
    from axtrode.sizing import buffer as sizing_buffer
    sized = sizing_buffer.size(spec.load(), {})
    pred = next(p["value"] for p in sized.predictions if p["parameter"] == "offset_3sigma")   # worst CM edge
    mc = corners.monte_carlo()
    c = corners.by_name(mc["corner"])                 # tt 27 C 3.3 V: the hand analysis's corner
    x = bb.offset_samples(c, bb.dut_netlist("schematic"), int(mc["offset_ci_samples"]), int(mc["seed"]),
                          "xcheck_offset_tt")
    val, worst, det = bb.offset_figure(x, bb.input_levels(c))
    assert 0.75 * pred <= val <= 1.33 * pred, (val, pred, worst)
    mid = next(d for d in det.values() if d["level"] == "mid")
    assert mid["abs_mean_plus_3sigma_mV"] < 0.75 * val      # both pairs on: the least spread, never the figure
