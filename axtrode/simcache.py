"""Content-addressed cache of ngspice runs (build/cache/sim/).

A run is keyed on what decides its result: the deck text, the contents of every project file it
.include's or .lib's (rendered netlists, extracted netlists; followed recursively), the model
library and the ngspice binary by path, size and mtime (the kit is installed, not edited; hashing
its 100 MB on every run would cost more than many decks), and the .spiceinit. The stored entry
is the stdout plus every file the run wrote beside the deck (wrdata waveforms), so a hit restores
exactly what a fresh run leaves for the bench to read. So:
  - a second run of the same deck costs a hash, not a simulation;
  - a changed netlist (or sizing, which changes the rendered netlist) changes the key;
  - a batch interrupted half-way resumes with only the decks that never finished (entries are
    written whole with a rename, so a killed run leaves no half entry).
A run that raises (a tool error, an analysis past the counted bound) is not stored: it is retried
next time. The counted bound is a line of the deck text ngspice.run hands over, so the key holds it:
a result made under another bound is never returned.
AXTRODE_SIMCACHE=0 turns the cache off.
"""
from __future__ import annotations

import contextlib
import fcntl
import functools
import hashlib
import json
import os
import re
import shutil
import tempfile
import time
from pathlib import Path

from .paths import BUILD, ROOT

VERSION = "1"                         # bump when the entry layout or the key recipe changes
_INC = re.compile(r"(?im)^\s*\.(?:include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)")
_SKIP = (".cir", ".out")             # written by run() itself, not results
stats = {"hit": 0, "miss": 0, "sim_s": 0.0}


def cache_dir() -> Path:
    return Path(os.environ.get("AXTRODE_CACHE", BUILD / "cache")) / "sim"


def enabled() -> bool:
    return os.environ.get("AXTRODE_SIMCACHE", "1") != "0"


def _project(p: Path) -> bool:
    p = p.resolve()
    return any(p.is_relative_to(r.resolve()) for r in (ROOT, BUILD))


def _stamp(p: Path) -> str:
    try:
        st = p.stat()
        return f"{p}|{st.st_size}|{st.st_mtime_ns}"
    except OSError:
        return f"{p}|missing"


def _includes(text: str, base: Path, h, seen: set) -> None:
    for m in _INC.finditer(text):
        p = Path(m.group(1).strip("\"'"))
        p = p if p.is_absolute() else base / p
        if p in seen:
            continue
        seen.add(p)
        if _project(p) and p.is_file():
            body = p.read_text(errors="replace")
            h.update(f"\0file {p}\0".encode() + body.encode())
            _includes(body, p.parent, h, seen)
        else:                        # the kit: path, size, mtime
            h.update(f"\0ext {_stamp(p)}\0".encode())


def key(deck: str, workdir: Path, spiceinit: str = "") -> str:
    h = hashlib.sha256(f"axtrode-simcache {VERSION}\0".encode())
    h.update(deck.encode())
    h.update(spiceinit.encode())
    h.update(_stamp(Path(shutil.which("ngspice") or "ngspice")).encode())
    _includes(deck, workdir, h, set())
    return h.hexdigest()


def _files(d: Path) -> dict:
    return {p.name: p.stat().st_mtime_ns for p in d.iterdir()
            if p.is_file() and not p.name.startswith(".") and p.suffix not in _SKIP}


def cached(run):
    """Wrap a run(deck, name) -> (meas, out) with the cache."""
    from . import ngspice

    @functools.wraps(run)
    def wrapper(deck: str, name: str):
        if not enabled():
            return run(deck, name)
        d = ngspice.SIM / name
        d.mkdir(parents=True, exist_ok=True)
        k = key(deck, d, ngspice.SPICEINIT)
        entry = cache_dir() / k[:2] / k
        entry.parent.mkdir(parents=True, exist_ok=True)
        # the deck's folder, then its key, each held for the whole run (always in this order: no
        # cycle): one folder never holds two runs at once, and a deck that another bench, fault or
        # process is running with the same text waits for it and reads its entry, never runs twice
        with _locked(d / ".lock"), _locked(entry.parent / f".{k}.lock"):
            return _lookup_or_run(run, deck, name, d, k, entry)

    wrapper.uncached = run
    return wrapper


@contextlib.contextmanager
def _locked(path: Path):
    with open(path, "a") as f:
        fcntl.flock(f, fcntl.LOCK_EX)        # per open file: threads and processes alike
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def _replace_whole(dst: Path, data: bytes) -> None:
    fd, tmp = tempfile.mkstemp(dir=dst.parent, prefix=f".{dst.name}.")
    with os.fdopen(fd, "wb") as f:
        f.write(data)
    os.replace(tmp, dst)


def _lookup_or_run(run, deck, name, d, k, entry):
    if (entry / "result.json").is_file():
        r = json.loads((entry / "result.json").read_text())
        # each file replaced whole, never rewritten in place: a bench of another stream that ran
        # this deck a moment ago may still be reading its waveforms from this folder, and a
        # truncated read there once made a real netlist's figure fail (a planted fault's check
        # then read NOT CAUGHT in a CI run, issue 42)
        for f in (entry / "files").iterdir():
            _replace_whole(d / f.name, f.read_bytes())
        _replace_whole(d / f"{name}.cir", deck.encode())
        _replace_whole(d / f"{name}.out", r["out"].encode())
        stats["hit"] += 1
        return r["meas"], r["out"]
    before = _files(d)
    t = time.time()
    meas, out = run(deck, name)                   # raises on tool error: nothing stored
    stats["miss"] += 1
    stats["sim_s"] += time.time() - t
    new = [n for n, m in _files(d).items() if before.get(n) != m]
    tmp = Path(tempfile.mkdtemp(dir=entry.parent, prefix=f".{k[:12]}."))
    (tmp / "files").mkdir()
    for n in new:
        shutil.copyfile(d / n, tmp / "files" / n)
    from . import ngspice
    (tmp / "result.json").write_text(json.dumps({"meas": meas, "out": out, "name": name,
                                                 "sim_s": round(time.time() - t, 2),
                                                 "cpu_s": round(getattr(ngspice.last, "cpu_s", -1), 2)}))
    try:
        os.replace(tmp, entry)                    # atomic; a racing twin already stored it
    except OSError:
        shutil.rmtree(tmp, ignore_errors=True)
    return meas, out
