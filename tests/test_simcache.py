"""The ngspice run cache (axtrode/simcache.py): hits, invalidation by an included file, resume."""
import shutil

import pytest

from axtrode import ngspice, simcache

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")

DECK = """* divider
.include "{inc}"
v1 a 0 {v}
x1 a b div
.control
op
let vb = v(b)
print vb
wrdata vb.dat v(b)
.endc
.end
"""
DIV = ".subckt div a b\nr1 a b {r}\nr2 b 0 1k\n.ends div\n"


@pytest.fixture
def sandbox(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SIM", tmp_path / "sim")
    monkeypatch.setattr(simcache, "BUILD", tmp_path)            # the included file counts as ours
    monkeypatch.setenv("AXTRODE_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("AXTRODE_SIMCACHE", "1")
    monkeypatch.setitem(simcache.stats, "hit", 0)
    monkeypatch.setitem(simcache.stats, "miss", 0)
    inc = tmp_path / "div.spice"
    inc.write_text(DIV.format(r="1k"))
    return tmp_path, inc


def test_second_run_hits_and_restores_files(sandbox):
    tmp, inc = sandbox
    m1, _ = ngspice.run(DECK.format(inc=inc, v=2), "d")
    assert m1["vb"] == pytest.approx(1.0)
    (tmp / "sim" / "d" / "vb.dat").unlink()
    m2, _ = ngspice.run(DECK.format(inc=inc, v=2), "d")
    assert m2 == m1 and simcache.stats == dict(simcache.stats, hit=1, miss=1)
    assert (tmp / "sim" / "d" / "vb.dat").is_file()              # the waveform comes back too


def test_changed_include_invalidates(sandbox):
    tmp, inc = sandbox
    assert ngspice.run(DECK.format(inc=inc, v=2), "d")[0]["vb"] == pytest.approx(1.0)
    inc.write_text(DIV.format(r="3k"))                           # same deck text, new netlist
    assert ngspice.run(DECK.format(inc=inc, v=2), "d")[0]["vb"] == pytest.approx(0.5)
    assert simcache.stats["miss"] == 2 and simcache.stats["hit"] == 0


def test_interrupted_batch_resumes(sandbox, monkeypatch):
    tmp, inc = sandbox
    decks = [DECK.format(inc=inc, v=v) for v in (1, 2, 3, 4)]
    real = ngspice.run.uncached
    calls = []

    def dies_on_third(deck, name):
        calls.append(name)
        if len(calls) == 3:
            raise KeyboardInterrupt                              # the user's ^C mid-batch
        return real(deck, name)

    monkeypatch.setattr(ngspice, "run", simcache.cached(dies_on_third))
    with pytest.raises(KeyboardInterrupt):
        for i, d in enumerate(decks):
            ngspice.run(d, f"b{i}")
    assert simcache.stats["miss"] == 2
    calls.clear()
    monkeypatch.setattr(ngspice, "run", simcache.cached(real))
    got = [ngspice.run(d, f"b{i}")[0]["vb"] for i, d in enumerate(decks)]
    assert got == pytest.approx([0.5, 1.0, 1.5, 2.0])
    assert simcache.stats["hit"] == 2 and simcache.stats["miss"] == 4   # only decks 3 and 4 ran
