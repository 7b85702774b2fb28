"""The paper's sizing equations against hand-computed cases (tests/cases/sizing_equations.yaml)."""
from pathlib import Path

import pytest
import yaml

from axtrode.sizing import equations as eq

CASES = yaml.safe_load((Path(__file__).parent / "cases" / "sizing_equations.yaml").read_text())


def _num(v):
    return [float(x) for x in v] if isinstance(v, list) else float(v)


@pytest.mark.parametrize("name", sorted(CASES))
def test_equation(name):
    # PyYAML reads 125.7e-15 as a string (YAML 1.1 floats need a signed exponent): coerce
    case = {k: _num(v) for k, v in CASES[name].items()}
    expect = case.pop("expect")
    got = getattr(eq, name)(**case)
    assert got == pytest.approx(expect, rel=2e-3)
