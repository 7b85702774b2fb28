"""axtrode/compare.py: two runs' figures agree within 1 % of each figure's margin, same verdict."""
import json

import pytest

from axtrode import compare


def _fig(value, margin=1.0, ok=True, corner="tt_27C_3v3", parameter="gain_error"):
    return {"block": "isfet_pixel", "parameter": parameter, "view": "schematic", "corner": corner,
            "value": value, "margin": margin, "pass": ok, "limit_min": None, "limit_max": None}


def _files(tmp_path, old, new):
    a, b = tmp_path / "old.json", tmp_path / "new.json"
    a.write_text(json.dumps(old))
    b.write_text(json.dumps(new))
    return str(a), str(b)


@pytest.mark.parametrize("moved,agrees", [(0.0, True), (0.01, True), (0.0101, False), (-0.0101, False)])
def test_a_figure_may_move_one_percent_of_its_margin_and_no_more(tmp_path, moved, agrees):
    rc = compare.main(list(_files(tmp_path, [_fig(2.0, margin=1.0)], [_fig(2.0 + moved, margin=1.0)])))
    assert rc == (0 if agrees else 1)


def test_one_figure_of_many_just_past_fails(tmp_path):
    old = [_fig(2.0, corner=c) for c in ("a", "b", "c")]
    new = [_fig(2.0, corner="a"), _fig(2.0101, corner="b"), _fig(2.0, corner="c")]
    bad, good = compare.compare(compare.load(_files(tmp_path, old, new)[0]), compare.load(_files(tmp_path, old, new)[1]))
    assert [k[3] for k, *_ in bad] == ["b"] and len(good) == 2


@pytest.mark.parametrize("old,new", [
    ([_fig(2.0, ok=True)], [_fig(2.0, ok=False)]),                   # verdict changed
    ([_fig(2.0)], [_fig(None)]),                                     # unmeasured in one run
    ([_fig(None)], [_fig(2.0)]),
    ([_fig(2.0), _fig(1.0, corner="x")], [_fig(2.0)]),               # held by one run only
    ([_fig(2.0)], [_fig(2.0), _fig(1.0, corner="x")]),
])
def test_a_changed_verdict_or_a_lost_figure_differs(tmp_path, old, new):
    assert compare.main(list(_files(tmp_path, old, new))) == 1


def test_a_figure_without_margin_holds_its_printed_digits(tmp_path):
    assert compare.main(list(_files(tmp_path, [_fig(5.0, margin=None)], [_fig(5.0 * (1 + 1e-7), margin=None)]))) == 0
    assert compare.main(list(_files(tmp_path, [_fig(5.0, margin=None)], [_fig(5.0 * (1 + 1e-5), margin=None)]))) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_the_closest_call_is_the_largest_share_in_either_order(tmp_path, capsys, order):
    figs = [(_fig(2.0, corner="a"), _fig(2.002, corner="a")), (_fig(2.0, corner="b"), _fig(2.009, corner="b"))]
    figs = figs[::-1] if order else figs
    assert compare.main(list(_files(tmp_path, [f[0] for f in figs], [f[1] for f in figs]))) == 0
    assert "gain_error/schematic/b: 2.0 -> 2.009" in capsys.readouterr().out


@pytest.mark.parametrize("text,field", [("", "cannot read"), ("[]", "non-empty"), ("{\"a\": 1}", "non-empty"),
                                        ('[{"block": "x"}]', "field 'parameter' missing")])
def test_garbled_summary_names_the_file(tmp_path, text, field):
    bad = tmp_path / "summary.json"
    bad.write_text(text)
    good = _files(tmp_path, [_fig(1.0)], [_fig(1.0)])[0]
    assert compare.main([str(bad), good]) == 2
    assert compare.main([good, str(bad)]) == 2
    with pytest.raises(compare.CompareError, match=rf"summary.json: .*{field}"):
        compare.load(bad)
