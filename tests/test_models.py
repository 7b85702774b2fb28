"""The library the decks load (axtrode.paths.model_lib): the kit's sections on its continuous
model files only. It must simulate exactly what the kit's own library does (same figures, same
Monte Carlo draws), fail loudly on what it does not hold, and name the kit file on bad input."""
import re

import pytest

from axtrode import ngspice, paths
from axtrode.corners import Corner

# a mismatch op of both 5 V fets and a MIM cap's charge: the three devices of every axtrode netlist
DECK = """* library equivalence probe
.lib "{lib}" {section}
.temp {temp}
Vd d 0 3.3
Vg g 0 1.5
Xn d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1
Vdp dp 0 0
Vgp gp 0 1.8
Vs s 0 3.3
Xp dp gp s s sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
Vc c 0 dc 0 ac 1
Xc c 0 sky130_fd_pr__cap_mim_m3_1 W=5.815 L=5.815
.option gmin=1e-22 abstol=1e-20 reltol=1e-6
.control
setseed 20261216
mc_source
op
let idn = -i(Vd)
let idp = i(Vdp)
print idn idp
setseed 20261217
mc_source
op
let idn2 = -i(Vd)
let idp2 = i(Vdp)
print idn2 idp2
ac lin 1 100 100
let cmim = imag(i(Vc)) / (2 * pi * 100)
print cmim
.endc
.end
"""


def _values(lib, section, temp, name):
    m, out = ngspice.run.uncached(DECK.format(lib=lib, section=section, temp=temp), name)
    vals = {k: m.get(k) for k in ("idn", "idp", "idn2", "idp2", "cmim")}
    assert None not in vals.values(), out[-2000:]
    return vals


@pytest.mark.parametrize("section,temp", [("ff_mm", 85), ("ss_mm", -40)])
def test_derived_library_simulates_what_the_kit_library_does(section, temp):
    """Same printed digits for the fets' currents over two Monte Carlo draws (the mismatch
    samples are the kit's) and for the MIM cap: nothing the decks use comes from the legacy files."""
    kit = _values(paths.kit_model_lib(), section, temp, f"models_kit_{section}")
    ours = _values(paths.model_lib(), section, temp, f"models_ours_{section}")
    assert ours == kit
    assert kit["idn"] != kit["idn2"]           # the two draws differ: mismatch is on


def test_derived_library_keeps_every_section_and_no_legacy_file():
    text = paths.model_lib().read_text()
    kit = paths.kit_model_lib().read_text()
    sections = re.findall(r"(?m)^\.lib\s+(\S+)\s*$", kit)
    assert sections and re.findall(r"(?m)^\.lib\s+(\S+)\s*$", text) == sections
    incs = re.findall(r'(?m)^\.include\s+"([^"]+)"', text)
    fets = str(paths.model_lib().with_name(paths.FET_MODELS_OURS))
    assert incs and all("/continuous/" in p or p == fets for p in incs)
    assert fets in incs and not any(p.endswith("/continuous/models_fet.spice") for p in incs)
    assert not re.search(r"(?m)^\.include\s+(corners|rescap|parameters)/", text)


def test_a_device_outside_the_continuous_files_fails_loudly():
    """A legacy device (here the RF nfet) is unknown to the derived library: the deck errors, it
    never simulates another model."""
    deck = (f'* legacy device\n.lib "{paths.model_lib()}" tt\nVd d 0 1\n'
            "Xr d d 0 0 sky130_fd_pr__rf_nfet_g5v0d10v5_bM04W5p00L0p50\n.op\n.end\n")
    with pytest.raises(ngspice.SimError):
        ngspice.run.uncached(deck, "models_legacy_device")


def test_a_fet_axtrode_does_not_draw_fails_loudly():
    """The kit's 1.8 V nfet is left out of the derived fet models (paths.FETS): unknown, an error."""
    deck = (f'* other fet\n.lib "{paths.model_lib()}" tt\nVd d 0 1\n'
            "Xn d d 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.op\n.end\n")
    with pytest.raises(ngspice.SimError):
        ngspice.run.uncached(deck, "models_other_fet")


def test_fet_models_keep_the_named_subcircuits_and_the_lines_outside(tmp_path):
    src = tmp_path / "models_fet.spice"
    src.write_text("* head\n.subckt a d g s b\nm1 d g s b a_model\n.ends a\n"
                   ".subckt B d g s b\nm1 d g s b b_model\n.ends B\n* tail\n")
    got = paths.fet_models_text(src, ("b",)).splitlines()[1:]
    assert got == ["* head", ".subckt B d g s b", "m1 d g s b b_model", ".ends B", "* tail"]


@pytest.mark.parametrize("text,match", [
    (".subckt a d\n.ends a\n", r"models_fet.spice: no .subckt b"),
    (".subckt b d\nm1 d d d d x\n", r"models_fet.spice: .subckt b has no .ends"),
    (".subckt b d\n.subckt c d\n.ends\n", r"models_fet.spice: line 2: .subckt c inside .subckt b"),
])
def test_fet_models_bad_input_names_the_file(tmp_path, text, match):
    src = tmp_path / "models_fet.spice"
    src.write_text(text)
    with pytest.raises(paths.MissingTool, match=match):
        paths.fet_models_text(src, ("b",))


def test_sections_point_models_fet_at_the_derived_file(tmp_path):
    kit = tmp_path / "sky130.lib.spice"
    kit.write_text(".lib tt\n.include continuous/models_fet.spice\n.include continuous/models_bjt.spice\n.endl tt\n")
    got = paths.continuous_lib_text(kit, tmp_path / "fets.spice").splitlines()[1:]
    assert got == [".lib tt", f'.include "{tmp_path}/fets.spice"',
                   f'.include "{tmp_path}/continuous/models_bjt.spice"', ".endl tt"]


def test_unparsed_include_names_file_and_line(tmp_path):
    kit = tmp_path / "sky130.lib.spice"
    kit.write_text(".lib tt\n.param MC_MM_SWITCH=0\n.include continuous/models_fet.spice\n"
                   ".include   \n.endl tt\n")
    with pytest.raises(paths.MissingTool, match=r"sky130.lib.spice: line 4"):
        paths.continuous_lib_text(kit)


def test_sections_keep_params_and_continuous_files_by_absolute_path(tmp_path):
    kit = tmp_path / "sky130.lib.spice"
    kit.write_text(".lib ss_mm\n.param MC_MM_SWITCH=1\n.include continuous/parameters_fet_ss.spice\n"
                   ".include corners/ss.spice\n.include rescap/res_typical__cap_typical.spice\n"
                   ".include 'continuous/models_fet.spice'\n.endl ss_mm\n")
    got = paths.continuous_lib_text(kit).splitlines()[1:]
    assert got == [".lib ss_mm", ".param MC_MM_SWITCH=1",
                   f'.include "{tmp_path}/continuous/parameters_fet_ss.spice"',
                   f'.include "{tmp_path}/continuous/models_fet.spice"', ".endl ss_mm"]
