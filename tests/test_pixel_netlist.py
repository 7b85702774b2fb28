"""The pixel netlist renders only from a complete, well-formed sizing: a missing or malformed
size is an error naming the template and the field."""
from pathlib import Path

import pytest
import yaml

from axtrode import netlist

CASES = Path(__file__).parent / "cases" / "pixel"


def _tree():
    return netlist.sizes()


def test_pixel_renders(tmp_path):
    out = netlist.render("isfet_pixel", out_dir=tmp_path)
    text = out.read_text()
    assert ".subckt isfet_pixel" in text and "${" not in text
    assert text.count("XCf_") == _tree()["pixel"]["cf_units"]


@pytest.mark.parametrize("case", sorted(p.name for p in CASES.glob("*.yaml")))
def test_pixel_bad_size_is_named(case, tmp_path):
    c = yaml.safe_load((CASES / case).read_text())
    tree = _tree()
    if c["value"] == "DELETE":
        del tree["pixel"][c["field"]]
    else:
        tree["pixel"][c["field"]] = c["value"]
    with pytest.raises(netlist.NetlistError) as e:
        netlist.render("isfet_pixel", tree=tree, out_dir=tmp_path)
    msg = str(e.value)
    assert "isfet_pixel.spice.in" in msg and f"pixel.{c['field']}" in msg, msg


def test_sense_netlist_gives_vxg_its_reset_dc_point(tmp_path):
    """Sense-phase decks tie the guard buffer's offset-storage node to its output at DC only
    (issues 9, 17), found by connectivity on the rendered and, when present, the extracted netlist."""
    from axtrode.benchlib import pixel as P
    nets = [netlist.render("isfet_pixel")] + ([P.PEX] if P.PEX.is_file() else [])
    for net in nets:
        vxg, vx = P.storage_nodes(net.read_text())
        out = P.sense_netlist(net, tmp_path / net.parent.name).read_text()
        assert f"lsense_vxg {vxg} {vx} 1e19" in out
    assert P.storage_nodes(nets[0].read_text()) == ("vxg", "vx")
