"""Every module of the package imports: a name dropped from one module and still imported by
another (paths.require_tools, stop 38) fails here, not at CI's first `make doctor`."""
import importlib
import pkgutil

import pytest

import axtrode

MODULES = sorted(m.name for m in pkgutil.walk_packages(axtrode.__path__, "axtrode."))


def test_the_package_has_modules():
    assert "axtrode.doctor" in MODULES and "axtrode.signoff.__main__" in MODULES


@pytest.mark.parametrize("name", MODULES)
def test_module_imports(name):
    importlib.import_module(name)
