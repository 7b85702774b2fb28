"""The kit sweep through the real sign-off tools: every cell zero on both DRC decks, LVS
clean with sizes and pins, antenna clean, inside its guard rings; plus the checks shown to
fail where they must (antenna on a bare-gate plate, a cell that does not load)."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from axtrode.paths import BUILD, ROOT
from axtrode.layout.kit import LAYOUT_DIR, generate, sense_cell, sweep_names, write_cell
from axtrode.signoff import tools
from axtrode.signoff.__main__ import KIT_RESULTS

FULL = os.environ.get("AXTRODE_LAYOUT_FULL") == "1"
PARAMS = ("drc_magic", "drc_klayout", "drc_pin_label", "drc_zeroarea", "lvs", "antenna", "guard_ring")


@pytest.fixture(scope="module")
def signoff_records():
    names = sweep_names(full=FULL)
    for n in names:
        p = KIT_RESULTS / f"signoff_{n}.json"
        if p.exists():
            p.unlink()
    generate(full=FULL)
    args = [sys.executable, "-m", "axtrode.signoff", "--jobs", "2"]
    for n in names:
        args += ["--cell", n]
    subprocess.run(args, cwd=ROOT)       # exit status checked via the records; no limit in seconds
    recs = {}
    for n in names:
        p = KIT_RESULTS / f"signoff_{n}.json"
        assert p.exists(), f"sign-off wrote no results for {n}"
        recs[n] = {r["parameter"]: r for r in json.loads(p.read_text())}
    return recs


@pytest.mark.parametrize("cell", sweep_names(full=FULL))
def test_kit_cell_signs_off_clean(signoff_records, cell):
    recs = signoff_records[cell]
    for p in PARAMS:
        r = recs[p]
        assert r["view"] == "layout" and r["corner"] == "layout" and r["unit"] == "count"
        assert r["value"] == 0, f"{cell} {p}: {r.get('error') or r.get('detail')}"
    assert recs["area"]["value"] > 0 and recs["area"]["unit"] == "um2"


def test_sweep_covers_the_kit(signoff_records):
    names = set(signoff_records)
    assert {n for n in names if "nfet" in n} and {n for n in names if "pfet" in n}
    assert any("_d" in n for n in names if "fet" in n)                # with dummies
    assert any("mim" in n for n in names) and any("cf_" in n for n in names)
    assert any("abba2d" in n for n in names) and any(n.endswith("_abba") for n in names)
    assert "kit_sense" in names                                       # routed, met5 plate


def test_parasitic_netlist_has_coupling_caps(signoff_records):
    pex = Path(signoff_records["kit_pair_n_abba"]["lvs"]["detail"]["pex"])
    caps = [l for l in pex.read_text().splitlines() if l.startswith("C")]
    assert caps, "no capacitors in the parasitic netlist"


def test_antenna_check_fails_a_plate_on_a_bare_gate(tmp_path):
    bad = write_cell(sense_cell("ant_bad", reset_switch=False), tmp_path)
    r = tools.magic_antenna(bad, "ant_bad", tmp_path / "a")
    assert r["count"] > 0 and "ratio" in r["violations"][0]


def test_magic_refuses_a_cell_that_does_not_load(tmp_path):
    gds = write_cell(sense_cell("ant_bad", reset_switch=False), tmp_path)
    with pytest.raises(tools.ToolError):
        tools.magic_drc(gds, "no_such_cell", tmp_path / "d")


def test_signoff_records_a_tool_failure_as_none(tmp_path):
    from axtrode.signoff.flow import signoff_cell
    recs = signoff_cell("kit_missing", tmp_path / "missing.gds", tmp_path / "x.spice", tmp_path / "w")
    assert recs and all(r["value"] is None and r["error"] for r in recs)


@pytest.mark.parametrize("cell", [n for n in sweep_names(full=FULL)
                                  if "pair" in n or "cap_ab" in n or "cf_" in n])
def test_kit_matched_groups_share_a_centroid(signoff_records, cell):
    from axtrode.layout.place import centroid_mismatch, centroids
    meta = json.loads((LAYOUT_DIR / f"{cell}.json").read_text())
    c = centroids(LAYOUT_DIR / f"{cell}.gds", cell, what="cap" if meta["kind"] == "cap" else "mos")
    groups = meta["groups"]
    if len(groups) == 2:
        assert centroid_mismatch(c, tuple(groups)) < 1e-3, c
    else:   # a Cf block inside its dummy ring: Cf centroid at the array centre
        dummies = c["BOT"]
        assert abs(c[groups[0]][0] - dummies[0]) < 1e-3 and abs(c[groups[0]][1] - dummies[1]) < 1e-3


@pytest.mark.parametrize("cell", sweep_names(full=True))
def test_kit_lvs_reference_is_written_by_hand(cell):
    """Every kit cell has a hand-written LVS reference (netlist/kit/), not the generator's record."""
    from axtrode.layout.kit import KIT_REFS, build, lvs_reference
    assert (KIT_REFS / f"{cell}.spice").is_file()
    text, source = lvs_reference(build(cell))
    assert source == "hand" and "written by axtrode.layout" not in text
