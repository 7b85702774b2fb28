"""A planted layout fault's clean check reads `make signoff`'s count only when the sign-off was made
from the same GDS (dates aside) and LVS schematic; any other record (another layout, another
schematic, an old record without digests, a step that did not run, a garbled file) and the fault
runs the tool itself. The verdict read from the records is the one the tools' counts give."""
import json

import pytest

from axtrode import paths
from axtrode.faultlib import block_faults as bf
from axtrode.layout.prims import mos
from axtrode.signoff import tools

CELL = "flt_reuse"


def _gds(tmp_path, tag, w=1.0):
    d = tmp_path / tag
    d.mkdir()
    return mos(CELL, "n", w, 0.5).write_gds(d / f"{CELL}.gds")


def _dated(src, dst, year):
    """A copy of src with another date in its BGNLIB record (the first date short)."""
    b = bytearray(src.read_bytes())
    i = 0
    while b[i + 2] != 0x01:
        i += (b[i] << 8) | b[i + 1]
    b[i + 4:i + 6] = year.to_bytes(2, "big")
    dst.write_bytes(bytes(b))
    return dst


def test_gds_digest_leaves_out_the_dates_and_sees_a_shape(tmp_path):
    a = _gds(tmp_path, "a")
    assert tools.gds_digest(_dated(a, tmp_path / "old.gds", 1999)) == tools.gds_digest(a)
    assert (tmp_path / "old.gds").read_bytes() != a.read_bytes()
    assert tools.gds_digest(_gds(tmp_path, "b", w=1.5)) != tools.gds_digest(a)


def test_gds_digest_refuses_a_truncated_stream(tmp_path):
    a = _gds(tmp_path, "a")
    bad = tmp_path / "cut.gds"
    bad.write_bytes(a.read_bytes()[: len(a.read_bytes()) // 2])
    with pytest.raises(tools.ToolError):
        tools.gds_digest(bad)
    bad.write_bytes(b"\x00\x02\x00\x02" * 4)                  # records shorter than their header
    with pytest.raises(tools.ToolError):
        tools.gds_digest(bad)


def _records(gds, sch, counts, made_from=None):
    mf = made_from or {"gds": tools.gds_digest(gds), "schematic": tools.file_digest(sch)}
    out = []
    for p, v in counts.items():
        det = {"made_from": mf}
        if p == "lvs":
            det.update(errors=["no unique match"] if v else [], property_errors=0)
        out.append({"block": CELL, "parameter": p, "view": "layout", "corner": "layout", "value": v,
                    "unit": "count", "detail": det})
    return out


@pytest.fixture
def signed(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "RESULTS", tmp_path / "results")
    (tmp_path / "results").mkdir()
    gds = _gds(tmp_path, "layout")
    sch = tmp_path / f"{CELL}.spice"
    sch.write_text(f".subckt {CELL} D G S B\n.ends\n")
    write = lambda recs: (tmp_path / "results" / f"signoff_{CELL}.json").write_text(json.dumps(recs))  # noqa: E731
    write(_records(gds, sch, {"drc_magic": 0, "drc_klayout": 0, "lvs": 0, "guard_ring": 0}))
    return gds, sch, write


def test_the_record_of_the_same_files_is_read(signed, tmp_path):
    gds, sch, _ = signed
    copy = _dated(gds, tmp_path / "copy.gds", 2001)           # the fault's clean copy, written later
    for check in ("ring", "drc", "lvs", "lvsprop"):
        recs = bf._signed_off(CELL, check, copy, sch)
        assert recs is not None and set(recs) == set(bf.SIGNOFF_STEPS[check])
        assert bf._verdict_of_records(check, recs)[0] is False


def test_another_layout_or_schematic_or_record_is_not_read(signed, tmp_path):
    gds, sch, write = signed
    other = _gds(tmp_path, "other", w=1.5)
    assert bf._signed_off(CELL, "drc", other, sch) is None                  # another layout
    sch2 = tmp_path / "other.spice"
    sch2.write_text(sch.read_text() + "* one more line\n")
    assert bf._signed_off(CELL, "lvs", gds, sch2) is None                   # another schematic
    recs = _records(gds, sch, {"drc_magic": 0, "drc_klayout": None, "lvs": 0, "guard_ring": 0})
    write(recs)
    assert bf._signed_off(CELL, "drc", gds, sch) is None                    # a step that did not run
    assert bf._signed_off(CELL, "lvs", gds, sch) is not None
    for r in recs:
        del r["detail"]["made_from"]
    write(recs)
    assert bf._signed_off(CELL, "lvs", gds, sch) is None                    # a record without digests
    for garbled in ("{not json", "[1, 2]", '{"a": 1}', ""):
        (paths.RESULTS / f"signoff_{CELL}.json").write_text(garbled)
        assert bf._signed_off(CELL, "lvs", gds, sch) is None, garbled
    (paths.RESULTS / f"signoff_{CELL}.json").unlink()
    assert bf._signed_off(CELL, "ring", gds, sch) is None                   # no record


@pytest.mark.parametrize("check,counts,caught", [
    ("ring", {"guard_ring": 3}, True),
    ("drc", {"drc_magic": 2, "drc_klayout": 1}, True),
    ("drc", {"drc_magic": 2, "drc_klayout": 0}, False),      # caught only if BOTH decks flag it
    ("lvs", {"lvs": 1}, True),
    ("lvsprop", {"lvs": 1}, False),                          # an LVS error that is no property error
])
def test_the_verdict_from_records_is_the_checks_rule(signed, check, counts, caught):
    gds, sch, _ = signed
    recs = {r["parameter"]: r for r in _records(gds, sch, counts)}
    assert bf._verdict_of_records(check, recs)[0] is caught
