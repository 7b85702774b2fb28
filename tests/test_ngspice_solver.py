"""Every deck runs under KLU (.spiceinit), which ngspice 45 cannot use for a noise analysis or an
.ic on a node without its own matrix diagonal: a deck with `noise` or `.ic` must carry
ngspice.SPARSE_SOLVER, or ngspice.run refuses it before running."""
import pytest

from axtrode import ngspice

DECK = """* noise of an RC
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1n
{solver}.control
noise v(b) v1 dec 5 1 1k
setplot noise2
let vno = onoise_total
print vno
.endc
.end
"""


def test_the_spiceinit_selects_klu():
    assert "option klu" in ngspice.SPICEINIT


def test_a_noise_deck_without_the_sparse_solver_is_refused():
    with pytest.raises(ngspice.SimError, match="SPARSE_SOLVER"):
        ngspice.run.uncached(DECK.format(solver=""), "test_noise_klu_refused")


def test_a_noise_deck_with_the_sparse_solver_runs():
    m, out = ngspice.run.uncached(DECK.format(solver=ngspice.SPARSE_SOLVER), "test_noise_sparse")
    assert ngspice.get(m, "vno") > 0 and "SPARSE" in out


IC_DECK = """* an RC charged from an .ic
r1 a 0 1k
c1 a 0 1n
.ic v(a)=1
{solver}.control
tran 1u 2u uic
meas tran va find v(a) at=1u
.endc
.end
"""


def test_an_ic_deck_without_the_sparse_solver_is_refused():
    with pytest.raises(ngspice.SimError, match="SPARSE_SOLVER"):
        ngspice.run.uncached(IC_DECK.format(solver=""), "test_ic_klu_refused")


def test_an_ic_deck_with_the_sparse_solver_runs():
    m, _ = ngspice.run.uncached(IC_DECK.format(solver=ngspice.SPARSE_SOLVER), "test_ic_sparse")
    assert ngspice.get(m, "va") == pytest.approx(0.3679, rel=0.02)       # e^-1 after one RC
