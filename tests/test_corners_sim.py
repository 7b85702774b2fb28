"""Each model corner is what its name says, checked by simulation (the kit's sf/fs are
named opposite to some headers): drain current of a 5 V nfet and pfet at fixed bias."""
import pytest

from axtrode import ngspice
from axtrode.corners import Corner

DECK = """* corner probe
{header}
Vd d 0 3.3
Vg g 0 1.5
Xn d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
Vdp dp 0 0
Vgp gp 0 1.8
Vs s 0 3.3
Xp dp gp s s sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1
.control
op
let idn = -i(Vd)
let idp = i(Vdp)
print idn idp
.endc
.end
"""


@pytest.fixture(scope="module")
def currents():
    out = {}
    for p in ("tt", "ss", "ff", "sf", "fs"):
        m, _ = ngspice.run(DECK.format(header=ngspice.corner_header(Corner(p, 27, 3.3))), f"corner_probe_{p}")
        assert ngspice.get(m, "idn") is not None and ngspice.get(m, "idp") is not None, p
        out[p] = (m["idn"], abs(m["idp"]))
    return out


def test_ss_ff_bracket_tt(currents):
    for dev in (0, 1):
        assert currents["ss"][dev] < currents["tt"][dev] < currents["ff"][dev]


def test_sf_is_fast_n_slow_p(currents):
    # as measured in ../shared/notes/sky130-facts.md: sf = fast nfet, slow pfet in this kit
    assert currents["sf"][0] > currents["tt"][0] and currents["sf"][1] < currents["tt"][1]
    assert currents["fs"][0] < currents["tt"][0] and currents["fs"][1] > currents["tt"][1]
