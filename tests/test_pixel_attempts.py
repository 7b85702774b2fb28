"""Issue 17's attempts and the guard buffer's storage-node search: the netlist changes each
attempt makes, and errors that name the netlist and what is missing (no simulation here)."""
import re
from pathlib import Path

import pytest

from axtrode.benchlib import pixel as P
from axtrode.benchlib import pixel_attempts as A

REPLICA = (Path(__file__).parent / "cases" / "pixel_attempts" / "replica_pixel.spice").read_text()


def _devs(text, prefix):
    return re.findall(rf"(?im)^({prefix}\S*)\s", text)


def test_cs_x2_doubles_cs_only():
    out = A.variant(REPLICA, "cs_x2")
    assert len(_devs(out, "XCs_")) == 2 * len(_devs(REPLICA, "XCs_")) == 6
    assert _devs(out, "XMR") == ["XMR"]


@pytest.mark.parametrize("name", ["guard_20", "guard_30", "guard_20_cs_x2", "guard_30_cs_x2"])
def test_guard_replaces_the_replica(name):
    out = A.variant(REPLICA, name)
    assert not _devs(out, "XMR ") and re.search(r"(?m)^XMNR gt ibias ", out)
    w, l = A.ATTEMPTS[name]["pair"]
    assert re.search(rf"(?m)^XMG5 o2 fg gt vss \S+ w={w:g} l={l:g} ", out)
    assert re.search(rf"(?m)^XMG6 vx vxg gt vss \S+ w={w:g} l={l:g} ", out)
    assert len(_devs(out, "XMGL")) == 2 * A.LOAD_SERIES
    assert len(_devs(out, "XCs_")) == (A.ATTEMPTS[name]["cs_units"] or 3)
    # the attempt's storage node is found where the sense decks look for it
    assert P.storage_nodes(out) == ("vxg", "vx")


def test_unknown_attempt_and_missing_device_are_named():
    with pytest.raises(A.AttemptError, match=r"here: unknown attempt 'nope'"):
        A.variant(REPLICA, "nope", "here")
    with pytest.raises(A.AttemptError, match=r"here: no offset-storage units"):
        A.variant(re.sub(r"(?m)^XCs_.*\n", "", REPLICA), "cs_x2", "here")
    landed = P.netlist.render(P.CELL).read_text()
    with pytest.raises(A.AttemptError, match=r"here: no replica"):
        A.variant(landed, "guard_20", "here")


def test_base_revision_that_does_not_exist_is_an_error():
    with pytest.raises(A.AttemptError, match="--base nokit-rev: cannot read the pixel template"):
        A.base_text("nokit-rev")


def test_unity_ties_one_of_many():
    """Only the switch that closes the buffer's own loop is a storage tie: a pfet between a MIM
    plate and a net the plate's gated device does not drive is not one, nor one on fg."""
    landed = P.netlist.render(P.CELL).read_text()
    assert P.unity_ties(landed) == [("vxg", "vx")]
    decoy = landed.replace(".ends isfet_pixel",
                           "XDEC vxg phi1b o1 mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1\n"
                           "XDEC2 fg phi1b o2 mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1\n.ends isfet_pixel")
    assert P.unity_ties(decoy) == [("vxg", "vx")]
    two = landed.replace(".ends isfet_pixel", "XDEC vxg phi1b gt mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1\n.ends isfet_pixel")
    with pytest.raises(P.ngspice.SimError, match="offset-storage node"):
        P.storage_nodes(two)
    gone = re.sub(r"(?m)^XMS4 .*\n", "", landed)
    with pytest.raises(P.ngspice.SimError, match=r"offset-storage node.*\[\]"):
        P.storage_nodes(gone)
