"""The digests that tie a record to its tree (axtrode/digest.py, issue 42): the design digest moves
with every design input and with nothing CI alone reads; a row's digest with its full form only;
the CI digest with every committed file but the records and prose."""
import shutil

import pytest
import yaml

from axtrode import digest
from axtrode.paths import ROOT


@pytest.fixture()
def tree(tmp_path):
    for rel in list(digest.DESIGN_INPUTS) + ["spec/spec.yaml", "spec/corners.yaml"]:
        src, dst = ROOT / rel, tmp_path / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        (shutil.copytree if src.is_dir() else shutil.copy)(src, dst)
    return tmp_path


def _edit_yaml(path, fn):
    data = yaml.safe_load(path.read_text())
    fn(data)
    path.write_text(yaml.safe_dump(data, sort_keys=False))


def test_the_copy_has_the_trees_design_digest(tree):
    assert digest.design(tree) == digest.design() and len(digest.design()) == digest.DIGITS


@pytest.mark.parametrize("edit", ["netlist", "kit", "sizing", "layout", "corners_full", "mc_full", "spec_shared"])
def test_each_design_input_moves_the_design_digest(tree, edit):
    before = digest.design(tree)
    if edit == "netlist":
        p = tree / "netlist" / "isfet_pixel.spice.in"
        p.write_text(p.read_text() + "\n* one more line\n")
    elif edit == "kit":
        p = sorted((tree / "netlist" / "kit").glob("*.spice"))[0]
        p.write_text(p.read_text().replace("w=", "w= ", 1) + " ")
    elif edit == "sizing":
        p = tree / "spec" / "sizing.yaml"
        p.write_text(p.read_text() + "\n# edited\n")
    elif edit == "layout":
        p = tree / "axtrode" / "layout" / "rules.py"
        p.write_text(p.read_text() + "\n# edited\n")
    elif edit == "corners_full":
        _edit_yaml(tree / "spec" / "corners.yaml", lambda d: d.update(temperature_C=[-40, 27, 86]))
    elif edit == "mc_full":
        _edit_yaml(tree / "spec" / "corners.yaml", lambda d: d["monte_carlo"].update(full_samples=199))
    elif edit == "spec_shared":
        _edit_yaml(tree / "spec" / "spec.yaml", lambda d: d["loads"]["pad"].update(C_pF=12.5))
    assert digest.design(tree) != before


@pytest.mark.parametrize("edit", ["ci_corners", "ci_samples", "offset_ci", "mismatch_ci", "row_limit"])
def test_what_ci_alone_reads_and_a_rows_own_fields_leave_the_design_digest(tree, edit):
    before = digest.design(tree)
    c = tree / "spec" / "corners.yaml"
    if edit == "ci_corners":
        _edit_yaml(c, lambda d: d["ci"].pop("ff_85C_3v6"))
    elif edit == "ci_samples":
        _edit_yaml(c, lambda d: d["monte_carlo"].update(ci_samples=31))
    elif edit == "offset_ci":
        _edit_yaml(c, lambda d: d["monte_carlo"].update(offset_ci_samples=61))
    elif edit == "mismatch_ci":
        _edit_yaml(c, lambda d: d["monte_carlo"].update(mismatch_ci=["tt_-40C_3v0"]))
    else:       # a row's limit is the row's digest (below), not the design's
        _edit_yaml(tree / "spec" / "spec.yaml", lambda d: d["parameters"][0]["limit"].update(max=111))
    assert digest.design(tree) == before


def test_a_row_digest_moves_with_its_full_form_and_not_with_its_ci_form():
    raw = {"block": "b", "parameter": "p", "limit": {"max": 1.0}, "conditions": "c", "corners": ["ci"],
           "views": ["schematic"]}
    d0 = digest.row(raw)
    for k, v in [("ci", {"corners": ["ff_85C_3v6"], "why": "w"}), ("ci_views", ["schematic"]), ("modes", ["full"])]:
        assert digest.row(dict(raw, **{k: v})) == d0
    for k, v in [("limit", {"max": 1.01}), ("limit", {"min": 0, "max": 1.0}), ("conditions", "c2"),
                 ("corners", ["ci", "mc"]), ("views", ["schematic", "extracted"])]:
        assert digest.row(dict(raw, **{k: v})) != d0


def test_the_ci_digest_leaves_out_records_and_prose_only():
    files = digest.committed()
    d0 = digest.ci(files=files)
    assert d0 == digest.ci()
    for f in ("spec/ci_runs.yaml", "spec/characterization.yaml", "spec/unmet.yaml", "README.md", "docs/column.md",
              "docs/img/x.png"):
        assert digest.ci(files=[x for x in files if x[0] != f] + [(f, "0" * 40)]) == d0
    for f in ("axtrode/unmet.py", "spec/spec.yaml", "Makefile", ".ci/run", "tests/test_unmet.py"):
        moved = [(p, "0" * 40 if p == f else b) for p, b in files]
        assert f in dict(files) and digest.ci(files=moved) != d0
    with pytest.raises(digest.DigestError, match="no committed file"):
        digest.ci(files=[("README.md", "0" * 40)])


def test_a_missing_design_input_or_bad_revision_is_an_error_naming_it(tree):
    shutil.rmtree(tree / "axtrode" / "layout")
    with pytest.raises(digest.DigestError, match="axtrode/layout"):
        digest.design(tree)
    with pytest.raises(digest.DigestError, match="nosuchrev"):
        digest.committed(rev="nosuchrev")


def test_the_datasheet_reset_moves_the_rows_that_read_it_only(tree):
    """spec pixel_reset (issue 43) is part of the full form of the rows that name it in `reads`: a new
    reset length leaves their records behind and every other row's, and the design digest, standing."""
    spec_file = tree / "spec" / "spec.yaml"
    design, rows = digest.design(tree), digest.rows(spec_file)
    _edit_yaml(spec_file, lambda d: d["pixel_reset"].update(powerup_ms=d["pixel_reset"]["powerup_ms"] * 2))
    moved = {k for k, v in digest.rows(spec_file).items() if v != rows[k]}
    assert moved == {("isfet_pixel", "powerup_drift_mc_datasheet_reset"),
                     ("isfet_pixel", "reset_after_hold_drift_mc_datasheet_reset")}
    assert digest.design(tree) == design
