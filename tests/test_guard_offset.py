"""Issue 43's guard-offset study (axtrode/benchlib/guard_offset.py): the netlist surgery of each
variant, the decks it writes, and errors that name the netlist and what is missing on a garbled
netlist. No simulation here."""
import math
import re

import pytest

from axtrode import pdk
from axtrode.benchlib import guard_offset as G
from axtrode.benchlib import pixel as px
from axtrode.corners import by_name

TEXT, WHERE = G.base_text()


def _dev(text, name):
    m = re.search(rf"(?m)^X{name} (.*)$", text)
    assert m, f"no X{name} in the variant"
    return m.group(1)


def _p(line, key):
    return float(re.search(rf"(?:^|\s){key}=(\S+)", line).group(1))


def _others_unchanged(out, changed):
    """Every device line of the rendered netlist not in `changed` is in the variant as it was."""
    for line in re.findall(r"(?m)^X\S+ .*$", TEXT):
        if not any(line.startswith(f"X{c}") for c in changed):
            assert line in out, f"changed a device it should not: {line}"


@pytest.mark.parametrize("name", list(G.VARIANTS) + G.COMBOS)
def test_every_variant_builds_and_keeps_the_storage_node(name):
    out = G.build(TEXT, name, WHERE)
    assert out.count(".subckt isfet_pixel") == 1 and out.count(".ends isfet_pixel") == 1
    assert px.storage_nodes(out) == ("vxg", "vx")          # the sense decks still find vxg
    assert G.devices(out)                                     # every MOS line still parses


@pytest.mark.parametrize("name,l", [("tail100", 8.8), ("tail120", 7.335), ("tail160", 5.5), ("tail200", 4.4)])
def test_tail_variants_shorten_mnr_only(name, l):
    out = G.build(TEXT, name, WHERE)
    line = _dev(out, "MNR")
    assert _p(line, "l") == l and _p(line, "w") == _p(_dev(TEXT, "MNR"), "w") and _p(line, "m") == 4
    assert _p(line, "ad") == _p(_dev(TEXT, "MNR"), "ad")      # W unchanged: the drawn diffusion too
    _others_unchanged(out, ["MNR"])


def test_u25_reassigns_the_mirror_slots():
    out = G.build(TEXT, "u25", WHERE)
    want = {"MNB": 4, "MN0": 4, "MNR": 6, "MNT": 1, "MNA": 1}
    for d, n in want.items():
        assert _p(_dev(out, d), "m") == n and _p(_dev(out, d), "mult") == n
    assert sum(want.values()) == sum(_p(_dev(TEXT, d), "m") for d in want) == 16      # the 16 slots
    out = G.build(TEXT, "u25k", WHERE)
    for d in ("MNT", "MNA"):
        assert _p(_dev(out, d), "w") == 1.6 and _p(_dev(out, d), "ad") < _p(_dev(TEXT, d), "ad")


@pytest.mark.parametrize("name,segs", [("l17", [(1, 17)] * 3), ("l4x12", [(1, 12)] * 4),
                                       ("ldrain", [(1, 14), (1, 14), (1, 20)]), ("ltop", [(0.5, 16), (0.5, 16), (1, 16)])])
def test_load_variants_rebuild_both_chains(name, segs):
    out = G.build(TEXT, name, WHERE)
    for side, drain in (("a", "o2"), ("b", "vx")):
        lines = re.findall(rf"(?m)^XMGL{side}(\d+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__pfet_g5v0d10v5 (.*)$", out)
        assert len(lines) == len(segs)
        prev = "vdd"
        for (k, d, g, s, b, rest), (w, l) in zip(lines, segs):
            assert (g, s, b) == ("o2", prev, "vdd") and _p(rest, "w") == w and _p(rest, "l") == l
            prev = d
        assert prev == drain                                     # the chain ends on its drain
    _others_unchanged(out, ["MGL"])


def test_pair_variants():
    out = G.build(TEXT, "pairL11", WHERE)
    assert _p(_dev(out, "MG5"), "l") == 11 and _p(_dev(out, "MG6"), "l") == 11
    assert _p(_dev(out, "MG6"), "w") == _p(_dev(TEXT, "MG6"), "w")
    out = G.build(TEXT, "pairW22", WHERE)
    assert _p(_dev(out, "MG5"), "w") == 22 and _p(_dev(out, "MG6"), "w") == 21.82
    assert _p(_dev(out, "MG5"), "ad") > _p(_dev(TEXT, "MG5"), "ad")
    _others_unchanged(out, ["MG5", "MG6"])


def test_combination_applies_every_part_and_null_is_left_to_the_run():
    out = G.build(TEXT, "tail200+ltop+null", WHERE)
    assert _p(_dev(out, "MNR"), "l") == 4.4 and _p(_dev(out, "MGLa1"), "w") == 0.5
    assert _dev(out, "MG6") == _dev(TEXT, "MG6")                  # null moves MG6 only in its second pass
    assert "MG6's width only" in G.area_note("base+null")


def test_null_shift_moves_mg6_against_the_mean():
    w6 = _p(_dev(TEXT, "MG6"), "w")
    up, w_up = G.null_shift(TEXT, [+0.2, +0.1], 40.0, WHERE)       # E rises with W6: a positive mean -> narrower
    down, w_down = G.null_shift(TEXT, [-0.2, -0.1], 40.0, WHERE)
    assert w_up < w6 < w_down
    assert math.isclose(w_up, round(w6 * math.exp(-0.15 / 40) / 0.01) * 0.01, abs_tol=1e-9)
    assert _p(_dev(up, "MG6"), "w") == w_up and _p(_dev(up, "MG6"), "ad") < _p(_dev(TEXT, "MG6"), "ad")


def test_devices_carry_the_kits_mismatch():
    devs = {n: (k, s) for n, k, s in G.devices(TEXT)}
    assert devs["mg5"] == ("n", pytest.approx(pdk.avt_mV_um("nfet_g5v0d10v5") * 1e-3 / math.sqrt(20 * 10)))
    assert devs["mnb"][1] == pytest.approx(pdk.avt_mV_um("nfet_g5v0d10v5") * 1e-3 / math.sqrt(2 * 11 * 5))
    assert devs["mgla1"] == ("p", pytest.approx(pdk.avt_mV_um("pfet_g5v0d10v5") * 1e-3 / math.sqrt(16)))
    assert {G.group_of(n) for n in devs} == {"pair", "loads", "tail", "other"}


def test_decks():
    c = by_name("tt_85C_3v3")
    net = G.publish("test_deck", TEXT)
    mc = G.mc_deck(c, net, range(3, 6), 20261216)
    assert [int(s) for s in re.findall(r"(?m)^setseed (\d+)$", mc)] == [20261219, 20261220, 20261221]
    assert mc.count("mc_source") == 3 and mc.count("remcirc") == 3 and "_mm" in mc
    sd = G.sens_deck(c, net, G.devices(TEXT))
    assert "_mm" not in sd and sd.count("[delvto] = $bp_s") == len(G.devices(TEXT))
    assert "iprobe_o2" in sd


@pytest.mark.parametrize("garble,name,msg", [
    (lambda t: re.sub(r"(?m)^XMGL.*\n", "", t), "ltop", r"here: no guard load lines 'XMGL"),
    (lambda t: re.sub(r"(?m)^XMNR .*\n", "", t), "tail200", r"here: no device line 'XMNR d g s b"),
    (lambda t: re.sub(r"(?m)^XMG6 .*\n", "", t), "pairL11", r"here: no device line 'XMG6"),
    (lambda t: re.sub(r"(?m)^(XMG5 .*) l=10 ", r"\1 l=ten ", t), "pairW22", r"here: XMG5 l='ten' is not a number"),
    (lambda t: re.sub(r"(?m)^(XMGLb2 .*\n)((?:.*\n)*?)(XMS1 )", r"\2\1\3", t), "l17",
     r"here: the guard load lines 'XMGL\*' are not one block"),
    (lambda t: t, "nope", r"here: unknown variant 'nope'"),
])
def test_garbled_netlist_fails_with_a_clear_error(garble, name, msg):
    bad = garble(TEXT)
    assert bad != TEXT or name == "nope"
    with pytest.raises(G.GuardOffsetError, match=msg):
        G.build(bad, name, "here")


def test_garbled_probe_and_device_list():
    with pytest.raises(G.GuardOffsetError, match=r"here: no '.ends isfet_pixel'"):
        G.with_probe(TEXT.replace(".ends isfet_pixel", ".ends"), "here")
    with pytest.raises(G.GuardOffsetError, match="no sky130 g5v0d10v5 MOS lines"):
        G.devices(re.sub(r"(?m)^X.*g5v0d10v5.*\n", "", TEXT))
