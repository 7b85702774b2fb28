"""axtrode/budget.py: the README's cost table from a CI log and its build folder."""
import json

import pytest

from axtrode import budget

LOG = """[make test +00:00] on 2 core(s): layout -> sign-off -> extracted benches
[make test +05:58] layout done
bench buffer_quiescent         schematic     4 records, 0 unmeasured,   13.8 s
bench buffer_offset            extracted     5 records, 1 unmeasured,  742.5 s
fault pixel_cf_halved                          check pixel_gain gain_error          CAUGHT  [16 s]
fault buffer_output_pfet_w_div4                check buffer steps vs spec (peak_source_current) CAUGHT  [120 s]
151.45s call     tests/test_buffer_benches.py::test_offset
0.5s setup    tests/test_x.py::test_y
[make test +39:10] end
make test: PASSED
"""


def _entry(root, name, wall, cpu):
    d = root / "sim" / name[:2] / name
    d.mkdir(parents=True)
    (d / "result.json").write_text(json.dumps({"name": name, "sim_s": wall, "cpu_s": cpu, "meas": {}, "out": ""}))


def test_the_table_names_the_run_and_sorts_longest_first(tmp_path):
    (tmp_path / "ci.log").write_text(LOG)
    for name, wall, cpu in (("deck_short", 3.0, 2.9), ("deck_long", 30.0, 29.0), ("deck_mid", 10.0, 9.5)):
        _entry(tmp_path / "cache", name, wall, cpu)
    _entry(tmp_path / "pytest" / "cache", "unit_deck", 1.0, 1.0)
    out = tmp_path / "budget.md"
    assert budget.main([str(tmp_path / "ci.log"), "--run", "taskset -c 0,1 bash .ci/run, abc1234, 2026-12-18",
                        "--out", str(out)]) == 0
    text = out.read_text()
    assert "abc1234" in text and "| 39:10 | end |" in text and "make test: PASSED" in text
    assert text.index("| deck_long |") < text.index("| deck_mid |") < text.index("| deck_short |")
    assert text.index("| buffer_offset |") < text.index("| buffer_quiescent |")
    assert text.index("| buffer_output_pfet_w_div4 |") < text.index("| pixel_cf_halved |")
    assert text.index("test_offset") < text.index("test_y")
    assert "| unit_deck | 1.0 | 1.0 |" in text


@pytest.mark.parametrize("order", [0, 1])
def test_decks_longest_first_in_either_order(tmp_path, order):
    names = [("a", 1.0), ("b", 5.0)]
    for n, w in (names[::-1] if order else names):
        _entry(tmp_path, n, w, w)
    assert [d["name"] for d in budget.decks(tmp_path)] == ["b", "a"]


@pytest.mark.parametrize("text", ["", "bench x schematic 1 records, 0 unmeasured, 1.0 s\n",
                                  "[make test +00:00] start\n"])
def test_a_log_that_is_not_a_whole_run_names_the_file(tmp_path, text):
    (tmp_path / "ci.log").write_text(text)
    _entry(tmp_path / "cache", "d", 1.0, 1.0)
    assert budget.main([str(tmp_path / "ci.log"), "--run", "x", "--out", str(tmp_path / "o.md")]) == 2
    with pytest.raises(budget.BudgetError, match="ci.log: no"):
        budget.parse_log(text, str(tmp_path / "ci.log"))


def test_a_garbled_cache_entry_or_no_deck_fails(tmp_path):
    (tmp_path / "ci.log").write_text(LOG)
    args = [str(tmp_path / "ci.log"), "--run", "x", "--out", str(tmp_path / "o.md")]
    assert budget.main(args) == 2                       # no deck at all
    d = tmp_path / "cache" / "sim" / "ab" / "abc"
    d.mkdir(parents=True)
    (d / "result.json").write_text("{")
    assert budget.main(args) == 2
    with pytest.raises(budget.BudgetError, match="result.json: unreadable"):
        budget.decks(tmp_path / "cache")
