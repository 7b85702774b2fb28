"""No wall-clock limit decides a figure (issues 19 and 42): every ngspice analysis is bounded by a
count of points (spec/sim_bounds.yaml max_time_points, `stop after` in the deck), a deck past it
is a tool error (figure None, `make check` FAILs it), a deck at it passes, a garbled or missing
bound is an error naming the file and field, and nothing in the tree limits a run in seconds."""
import inspect
import re
import shutil
from pathlib import Path

import pytest

from axtrode import check, ngspice, simcache, spec
from axtrode.paths import ROOT

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")

# 1 kHz sine into an RC; the transient's point count is fixed by the deck (1 us max step over 1 ms)
DECK = """* RC, counted
v1 in 0 sin(0 1 1k)
r1 in out 1k
c1 out 0 1u
.control
{pre}tran 1u 1m
let npts = length(time)
print npts
meas tran vmax max v(out)
.endc
.end
"""


@pytest.fixture
def sandbox(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SIM", tmp_path / "sim")
    monkeypatch.setenv("AXTRODE_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("AXTRODE_SIMCACHE", "1")

    def set_bound(text):
        f = tmp_path / "sim_bounds.yaml"
        f.write_text(text)
        monkeypatch.setattr(ngspice, "BOUNDS_FILE", f)
        return f
    return set_bound


def _points(sandbox) -> int:
    sandbox("max_time_points: 1000000\n")
    m, _ = ngspice.run(DECK.format(pre=""), "cb_count")
    return int(m["npts"])


def test_a_deck_at_the_bound_passes_and_one_point_more_is_a_tool_error(sandbox):
    n = _points(sandbox)
    assert n > 100
    sandbox(f"max_time_points: {n}\n")
    m, _ = ngspice.run(DECK.format(pre=""), "cb_at")
    assert int(m["npts"]) == n and m["vmax"] > 0                 # at the bound: the figure
    sandbox(f"max_time_points: {n - 1}\n")
    with pytest.raises(ngspice.SimError) as e:
        ngspice.run(DECK.format(pre=""), "cb_past")
    msg = str(e.value)
    assert msg.startswith("tool error:") and "cb_past.cir" in msg           # names the deck,
    assert f"reached {n} points" in msg and f"bound of {n - 1}" in msg       # the count, the bound
    assert "max_time_points" in msg


def test_the_bound_is_set_again_after_mc_source(sandbox):
    """A breakpoint belongs to the loaded circuit: mc_source loads a new one."""
    n = _points(sandbox)
    sandbox(f"max_time_points: {n - 1}\n")
    deck = DECK.format(pre="op\nsetseed 1\nmc_source\n")
    assert ngspice.bounded(deck).count(f"stop after {n}") == 2
    with pytest.raises(ngspice.SimError, match="tool error"):
        ngspice.run(deck, "cb_mc")


def test_a_past_bound_deck_is_not_cached_and_the_key_holds_the_bound(sandbox):
    n = _points(sandbox)
    sandbox(f"max_time_points: {n - 1}\n")
    with pytest.raises(ngspice.SimError):
        ngspice.run(DECK.format(pre=""), "cb_key")
    sandbox(f"max_time_points: {n}\n")                       # the same deck under a new bound runs
    m, _ = ngspice.run(DECK.format(pre=""), "cb_key")
    assert int(m["npts"]) == n
    d = ngspice.SIM / "cb_key"
    k = {b: simcache.key(ngspice.bounded(DECK.format(pre=""), bound=b), d, ngspice.SPICEINIT) for b in (n, n + 1)}
    assert k[n] != k[n + 1]
    assert f"stop after {n + 1}" in (d / "cb_key.cir").read_text()   # the bound is in the deck run


@pytest.mark.parametrize("text, what", [
    (None, "cannot read"),
    ("other: 3\n", "missing"),
    ("max_time_points: lots\n", "not a whole count"),
    ("max_time_points: 0\n", "not a whole count"),
    ("max_time_points: 2.5e5\n", "not a whole count"),
    ("max_time_points: true\n", "not a whole count"),
    ("max_time_points: [1\n", "not valid YAML"),
])
def test_a_garbled_or_missing_bound_names_the_file_and_field(sandbox, tmp_path, monkeypatch, text, what):
    f = sandbox(text or "")
    if text is None:
        f.unlink()
    with pytest.raises(ngspice.SimError) as e:
        ngspice.run(DECK.format(pre=""), "cb_garbled")
    assert str(f) in str(e.value) and "max_time_points" in str(e.value) and what in str(e.value)


def test_the_committed_bound_reads():
    assert ngspice.time_point_bound() >= 100000


@pytest.mark.parametrize("deck, what", [
    (DECK.format(pre="stop after 5\n"), "its own breakpoint"),
    (DECK.format(pre="").replace("tran 1u 1m", "tran 1u 1m 0.5m"), "start time"),
    ("* no control\nv1 a 0 1\nr1 a 0 1k\n.tran 1u 1m\n.end\n", "no .control block"),
])
def test_decks_the_bound_could_not_hold_are_refused(sandbox, deck, what):
    sandbox("max_time_points: 1000\n")
    with pytest.raises(ngspice.SimError, match=what):
        ngspice.run(deck, "cb_refused")


def test_a_bench_past_the_bound_records_none_and_check_fails_it(sandbox):
    """The column's power-up bench (schematic, one CI corner) under a bound its transient
    (0.4 ms at a 1 us max step) cannot meet: every figure None with the tool error, and
    `make check`'s collation FAILs both rows."""
    from axtrode.benchlib import column as cb
    from axtrode.corners import ci_corners
    sandbox("max_time_points: 50\n")
    c = ci_corners()[0]
    recs = cb.bench_powerup("ci", "schematic", corners=[c])
    assert {r["parameter"] for r in recs} == {p for p, _ in cb.U_PARAMS}
    for r in recs:
        assert r["value"] is None and "tool error" in r["error"] and "bound of 50" in r["error"]
    summ = [s for s in check.collate(spec.load(), recs, views=["schematic"])
            if s["corner"] == c.name and s["parameter"] in {p for p, _ in cb.U_PARAMS}]
    assert len(summ) == 2 and not any(s["pass"] for s in summ)


def test_run_has_no_time_limit_parameter():
    """A loaded machine cannot change a verdict: nothing a caller passes limits a run in seconds."""
    assert list(inspect.signature(ngspice.run).parameters) == ["deck", "name"]
    assert list(inspect.signature(ngspice.run.uncached).parameters) == ["deck", "name"]
    assert list(inspect.signature(ngspice._cached_run).parameters) == ["deck", "name"]
    for gone in ("TIMEOUT", "MC_SAMPLE_TIMEOUT"):
        assert not hasattr(ngspice, gone)
    from axtrode.signoff import tools
    for f in (tools._run, tools._magic):
        assert "timeout" not in inspect.signature(f).parameters


# a limit in seconds on a run, in Python (subprocess/threading/signal/resource) or a shell
_WALL = re.compile(r"timeout\s*=|threading\.Timer|TimeoutExpired|signal\.alarm|setitimer|RLIMIT_CPU|"
                   r"(?m:^\s*timeout\s+\d)|--timeout|pytest[-_]timeout|\.wait\(\s*\d")


def test_no_wall_clock_limit_in_the_tree():
    me = Path(__file__).resolve()
    files = [p for d in ("axtrode", "tests") for p in (ROOT / d).rglob("*.py") if p.resolve() != me]
    files += [ROOT / "Makefile", ROOT / ".ci" / "run", ROOT / "pyproject.toml"]
    hits = [f"{p.relative_to(ROOT)}:{i}: {l.strip()}" for p in files if p.is_file()
            for i, l in enumerate(p.read_text(errors="replace").splitlines(), 1) if _WALL.search(l)]
    assert not hits, "limits in seconds:\n" + "\n".join(hits)
