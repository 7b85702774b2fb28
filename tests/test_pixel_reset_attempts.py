"""Issue 43: the reset attempts' netlist surgery and the hold rows' planted faults (text only, no
simulation): each variant or fault changes what it says and nothing else, and a netlist without the
device it changes is refused with a message naming it."""
import re

import pytest

from axtrode import netlist
from axtrode.benchlib import pixel_reset_attempts as ra
from axtrode.faultlib import pixel_hold_faults as hf


@pytest.fixture(scope="module")
def text():
    return netlist.render("isfet_pixel").read_text()


def _lines(t):
    return [l for l in t.splitlines() if l and not l.startswith("*")]


def test_landed_is_the_netlist(text):
    assert ra.variant(text, "landed") == text


@pytest.mark.parametrize("name", [n for n in ra.NAMES if n != "landed"])
def test_each_attempt_changes_the_netlist(text, name):
    v = ra.variant(text, name)
    assert v != text
    assert v.count(".subckt isfet_pixel") == 1 and v.count(".ends isfet_pixel") == 1


def test_no_multiplier_removes_y_and_gives_its_unit_to_the_guard(text):
    v = ra.variant(text, "no_multiplier")
    assert not re.search(r"(?m)^XMA\d", v) and not re.search(r"(?m)^XMNA ", v)
    assert not re.search(r"(?m)^XCs_\d+ vxg y ", v)
    m = lambda t: int(re.search(r"(?m)^XMNR .* m=(\d+) ", t).group(1))
    assert m(v) == m(text) + 1


def test_mult_tail_x2_keeps_the_slot_count(text):
    v = ra.variant(text, "mult_tail_x2")
    units = lambda t: sum(int(x) for x in re.findall(r"(?m)^XMN[0BTRA] .* m=(\d+) mult=", t))
    assert units(v) == units(text)


def test_y_follower_drives_the_multiplied_units(text):
    v = ra.variant(text, "y_follower")
    assert re.search(r"(?m)^XMF vdd y yf vss ", v) and re.search(r"(?m)^XMNF yf ibias ", v)
    assert re.findall(r"(?m)^XCs_\d+ vxg yf ", v) and not re.findall(r"(?m)^XCs_\d+ vxg y ", v)


def test_unknown_attempt_and_garbled_netlist_are_refused(text):
    with pytest.raises(ra.AttemptError, match="unknown attempt"):
        ra.variant(text, "nope")
    garbled = re.sub(r"(?m)^XMNA .*\n", "", text)
    with pytest.raises(ra.AttemptError, match="XMNA"):
        ra.variant(garbled, "y_follower", "garbled.spice")
    with pytest.raises(ra.AttemptError, match="garbled.spice"):
        ra.variant(re.sub(r"(?m)^XMA4 .*\n", "", text), "beta_070", "garbled.spice")


def test_faults_change_one_device_each(text):
    for fn, dev in ((hf.tail_starved, "XMNR"), (hf.switch_missized, "XMS1"), (hf.amp_tail_missized, "XMNA")):
        a, b = _lines(text), _lines(fn(text))
        diff = [(x, y) for x, y in zip(a, b) if x != y]
        assert len(a) == len(b) and len(diff) == 1 and diff[0][1].startswith(dev), (fn.__name__, diff)
    assert re.search(rf"(?m)^XMNR .* m={hf.TAIL_KEPT} mult={hf.TAIL_KEPT}$", hf.tail_starved(text))
    w1 = float(re.search(r"(?m)^XMS1 .*\bw=(\S+)", text).group(1))
    line = re.search(r"(?m)^XMS1 .*$", hf.switch_missized(text)).group(0)
    assert float(re.search(r"\bw=(\S+)", line).group(1)) == pytest.approx(hf.MS1_W_TIMES * w1, abs=1e-3)
    assert float(re.search(r"\bad=(\S+)", line).group(1)) == pytest.approx(hf.MS1_W_TIMES * w1 * hf.DIFF_LEN, abs=1e-3)


def test_faults_refuse_a_netlist_without_their_device(text):
    for fn, dev in ((hf.tail_starved, "XMNR"), (hf.switch_missized, "XMS1"), (hf.amp_tail_missized, "XMNA")):
        with pytest.raises(ValueError, match="pixel netlist"):
            fn(re.sub(rf"(?m)^{dev} .*\n", "", text))
