"""The PEX gate (no tools run): a block's parasitic netlist is published only when every
sign-off count is zero; otherwise an old one is removed and the reason written."""
import json

from axtrode import results
from axtrode.signoff.flow import STEPS, block_pex, failing_counts, pex_summary

SCH = """.subckt blk a b fg out
X1 fg out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends blk
"""
PEX = """* extracted
.subckt blk out fg b a
X1 fg.t1 out.t2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
R0 fg fg.t1 1.5
R1 out out.t2 0.5
C0 fg.n1 out 0.25f
C1 fg VSUBS 1f
.ends
"""


def _recs(**bad):
    return [results.record("blk", p, "layout", "layout", bad.get(p, 0), "count",
                           **({"pex": "PEXFILE"} if p == "lvs" else {})) for p in STEPS]


def _run(tmp_path, recs):
    pex = tmp_path / "blk_pex.spice"
    pex.write_text(PEX)
    for r in recs:
        if r["parameter"] == "lvs":
            r.setdefault("detail", {})["pex"] = str(pex)
    sch = tmp_path / "blk.spice"
    sch.write_text(SCH)
    out = tmp_path / "pex"
    out.mkdir(exist_ok=True)
    (out / "blk.spice").write_text("stale")
    return block_pex("blk", recs, sch, out), out


def test_published_when_every_count_is_zero(tmp_path):
    p, out = _run(tmp_path, _recs())
    assert p and ".subckt blk a b fg out" in p.read_text() and "VSUBS" not in p.read_text()
    info = json.loads((out / "blk.json").read_text())
    assert info["published"] and info["C_fg_out_parasitic_fF"] == 0.25


def test_not_published_and_stale_removed_on_any_count(tmp_path):
    for step in ("drc_magic", "drc_klayout", "drc_pin_label", "drc_zeroarea", "antenna", "guard_ring", "lvs"):
        p, out = _run(tmp_path, _recs(**{step: 2}))
        assert p is None and not (out / "blk.spice").exists(), step
        assert any(step in w for w in json.loads((out / "blk.json").read_text())["why"])


def test_a_step_that_did_not_run_blocks_publication(tmp_path):
    recs = _recs()
    recs[0]["value"] = None
    recs[0]["error"] = "tool failed"
    assert failing_counts(recs)
    p, out = _run(tmp_path, recs)
    assert p is None and not (out / "blk.spice").exists()
    assert failing_counts([r for r in _recs() if r["parameter"] != "antenna"]) == ["antenna: not run"]


def test_extracted_cf_is_drawn_plus_parasitic():
    from axtrode.pdk import mim_cap_fF
    s = pex_summary(PEX)
    assert abs(s["C_fg_out_drawn_fF"] - round(mim_cap_fF(5, 5), 3)) < 1e-9
    assert s["C_fg_out_parasitic_fF"] == 0.25 and s["resistors"] == 2


def test_frontend_cf_is_taken_between_fg_and_the_pixel_output(tmp_path):
    """isfet_frontend's Cf lies between fg and pix_out (CF_NETS), not fg and out."""
    sch = tmp_path / "isfet_frontend.spice"
    sch.write_text(".subckt isfet_frontend fg pix_out out\nX1 fg pix_out sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n"
                   ".ends isfet_frontend\n")
    pex = tmp_path / "fe_pex.spice"
    pex.write_text(".subckt isfet_frontend out pix_out fg\nX1 fg.t1 pix_out sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n"
                   "R0 fg fg.t1 1.5\nC0 fg pix_out 0.5f\nC1 fg out 0.25f\n.ends\n")
    recs = [results.record("isfet_frontend", p, "layout", "layout", 0, "count",
                           **({"pex": str(pex)} if p == "lvs" else {})) for p in STEPS]
    out = tmp_path / "pex"
    assert block_pex("isfet_frontend", recs, sch, out)
    info = json.loads((out / "isfet_frontend.json").read_text())
    assert info["cf_nets"] == ["fg", "pix_out"] and info["cf_parasitic_fF"] == 0.5


def test_an_extraction_style_magic_did_not_take_is_an_error(tmp_path, monkeypatch):
    """issue 30: `extract style ngspice(hrhc)` that Magic ignores (a misspelt variant) must not
    give the default extraction under the variant's name."""
    import pytest
    from axtrode.signoff import tools
    monkeypatch.setattr(tools, "gds_bbox", lambda gds, cell: None)
    monkeypatch.setattr(tools, "_magic", lambda script, workdir, name, expect_bbox=None: "Extraction style is now \"ngspice()\"")
    with pytest.raises(tools.ToolError, match="did not take the extraction style"):
        tools.magic_extract(tmp_path / "x.gds", "c", tmp_path, style="hrhx")
