"""Collect a list attribute from every module of a package (benches, planted faults): a
capability adds its own module and never edits a shared registry."""
import importlib
import pkgutil


def collect(package, attr: str) -> list:
    out = []
    for m in sorted(pkgutil.iter_modules(package.__path__), key=lambda m: m.name):
        mod = importlib.import_module(f"{package.__name__}.{m.name}")
        out += list(getattr(mod, attr, []))
    return out
