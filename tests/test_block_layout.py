"""The laid-out blocks through the real sign-off harness (`python -m axtrode.signoff`): zero on
Magic drc(full), KLayout sky130A_mr.drc, netgen LVS (unique match, properties, pins), Magic
antenna and our guard-ring check; inside the spec's size rows; the PEX netlist published with
the schematic's subckt name and pin order. A block is listed here only once it signs off clean."""
import json
import re
import subprocess
import sys

import pytest

from axtrode import netlist, spec
from axtrode.layout.blocks import generate
from axtrode.layout.kit import LAYOUT_DIR
from axtrode.paths import BUILD, RESULTS, ROOT

CLEAN_BLOCKS = ["isfet_pixel"]
COUNTS = ("drc_magic", "drc_klayout", "drc_pin_label", "drc_zeroarea", "lvs", "antenna", "guard_ring")


@pytest.fixture(scope="module")
def signed_off():
    out = {}
    for cell in CLEAN_BLOCKS:
        for p in (RESULTS / f"signoff_{cell}.json", BUILD / "pex" / f"{cell}.spice"):
            if p.exists():
                p.unlink()
        generate(only=[cell])
        subprocess.run([sys.executable, "-m", "axtrode.signoff", "--cell", cell], cwd=ROOT)   # no limit in seconds
        p = RESULTS / f"signoff_{cell}.json"
        assert p.exists(), f"sign-off wrote no results for {cell}"
        out[cell] = {r["parameter"]: r for r in json.loads(p.read_text())}
    return out


@pytest.mark.parametrize("cell", CLEAN_BLOCKS)
def test_block_signs_off_clean(signed_off, cell):
    recs = signed_off[cell]
    for p in COUNTS:
        r = recs[p]
        assert r["block"] == cell and r["view"] == "layout" and r["corner"] == "layout"
        assert r["value"] == 0, f"{cell} {p}: {r.get('error') or r.get('detail')}"


@pytest.mark.parametrize("cell", CLEAN_BLOCKS)
def test_block_meets_its_size_rows(signed_off, cell):
    rows = [r for r in spec.load() if r.block == cell and "layout" in r.views
            and r.parameter in ("area", "pixel_width", "pixel_height")]
    assert rows, f"no size rows for {cell} in spec/spec.yaml"
    recs = signed_off[cell]
    for r in rows:
        v = recs[r.parameter]["value"]
        assert recs[r.parameter]["unit"] == r.unit
        assert v is not None and 0 < v <= r.limit_max, f"{cell} {r.parameter} = {v} (max {r.limit_max})"


@pytest.mark.parametrize("cell", CLEAN_BLOCKS)
def test_lvs_is_against_the_rendered_template(signed_off, cell):
    """The LVS schematic is the rendered template (every device line of it) plus dummies."""
    rendered = netlist.render(cell).read_text()
    lvs_sch = (LAYOUT_DIR / f"{cell}.spice").read_text()
    devs = [l for l in rendered.splitlines() if l.startswith("X")]
    assert devs and all(l in lvs_sch for l in devs)
    extra = [l for l in lvs_sch.splitlines() if l.startswith("X") and l not in devs]
    assert all(l.startswith("XLVSDUM_") for l in extra)


@pytest.mark.parametrize("cell", CLEAN_BLOCKS)
def test_pex_netlist_for_the_benches(signed_off, cell):
    pex = (BUILD / "pex" / f"{cell}.spice").read_text()
    sch = netlist.render(cell).read_text()
    pat = rf"(?im)^\.subckt\s+{cell}\s+(.*)$"
    assert re.search(pat, pex).group(1).split() == re.search(pat, sch).group(1).split()
    caps = [l for l in pex.splitlines() if re.match(r"C\d+\s", l)]
    assert caps, "no parasitic capacitors"
    assert "VSUBS" not in pex


@pytest.mark.parametrize("cell", CLEAN_BLOCKS)
def test_pex_has_wiring_r_on_the_named_nets(signed_off, cell):
    from axtrode.signoff.flow import PEX_NETS
    pex = (BUILD / "pex" / f"{cell}.spice").read_text()
    for net in PEX_NETS.get(cell, ()):
        assert re.search(rf"(?m)^R\S*\s+{net}\.[nt]\d+\s", pex) or \
            re.search(rf"(?m)^R\S*\s+\S+\s+{net}\.[nt]\d+\s", pex), f"no extresist R on {net}"
    info = json.loads((BUILD / "pex" / f"{cell}.json").read_text())
    assert info["published"] is True
