"""Run ngspice decks in batch and read back measurements.

Decks are written under build/sim/<name>/ and run there (a .spiceinit beside them keeps
ngspice from reading the user's). Measurements are read from lines `name = value` that
.meas / meas / print / echo produce; a failed .meas gives no value, so it comes back as
None and the caller records a FAIL.
"""
from __future__ import annotations

import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .corners import Corner
from .paths import BUILD, ROOT, model_lib

SIM = BUILD / "sim"
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({_NUM})", re.M)


class SimError(RuntimeError):
    pass


last = threading.local()      # last.cpu_s: the CPU seconds of this thread's last ngspice run


def cores() -> int:
    """The cores this process may run on (taskset / a CI runner's cgroup), not the host's count:
    the parallel-deck pools are sized from it so they never oversubscribe a pinned run."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:          # no affinity call on this platform
        return os.cpu_count() or 1


def corner_header(corner: Corner, mismatch: bool = False) -> str:
    """Model section, temperature and supply for a corner: the only place decks get them."""
    return (f".lib \"{model_lib()}\" {corner.lib_section(mismatch)}\n"
            f".temp {corner.temp:g}\n"
            f".param vdd_val={corner.vdd:g}\n")


# ---------------------------------------------------------------- counted bounds, never seconds
# No wall-clock limit decides a figure (issues 19 and 42): a deck that runs away is stopped by a
# count, so a slow or loaded machine cannot turn a figure into a failure. What can run away:
#   - a transient's time points: the only count ngspice does not bound by itself. Bounded here:
#     `stop after <max_time_points + 1>` (spec/sim_bounds.yaml) before every analysis command of
#     the deck's .control blocks (a breakpoint belongs to the loaded circuit: mc_source loads a
#     new one and drops it, so it is set again before each analysis). An analysis that
#     reaches that count halts; ngspice -b then goes on with the deck's next lines and exits 0,
#     so run() reads the halt from the output ("condition met: stop after N") and raises.
#   - Newton iterations: ngspice's own counts (itl1 and gmin / source stepping at an operating
#     point, itl4 per time point, the step cut to delmin, "Timestep too small"): a tool error.
#   - Monte Carlo samples and sweeps: literal counts written in the deck (mc_control unrolls
#     every sample; sweeps name their points).
#   A .tran card outside .control is refused: batch mode runs it with no breakpoint (with a
#   .control block present, batch mode runs a .tran card only on `run`, which gets the line).
# A tool that never returns (a true hang, no progress at all) has no guard here: any limit in
# seconds is one a loaded machine can reach in normal work (the extracted column's power-up deck
# took 20 min alone and past 40 min on a loaded 2-core machine), and then the load decides the
# figure. A hang instead never yields a figure or a pass: the bench never writes its records,
# so `make`/CI does not finish and cannot print PASSED. stdin is /dev/null, so no tool can hang
# waiting for input.
BOUNDS_FILE = ROOT / "spec" / "sim_bounds.yaml"
BOUND_FIELD = "max_time_points"


def time_point_bound(path: Path | None = None) -> int:
    """max_time_points of spec/sim_bounds.yaml: an int >= 1. A missing file, a missing or
    garbled field raises SimError naming the file and the field (the run is then a tool error)."""
    import yaml
    path = Path(path or BOUNDS_FILE)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as e:
        raise SimError(f"{path}: cannot read the counted bound {BOUND_FIELD}: {e}") from e
    except yaml.YAMLError as e:
        raise SimError(f"{path}: field {BOUND_FIELD}: the file is not valid YAML: {e}") from e
    if not isinstance(data, dict) or BOUND_FIELD not in data:
        raise SimError(f"{path}: field {BOUND_FIELD} missing")
    v = data[BOUND_FIELD]
    if isinstance(v, bool) or not isinstance(v, int) or v < 1:
        raise SimError(f"{path}: field {BOUND_FIELD}: {v!r} is not a whole count >= 1")
    return v


# analysis commands of a .control block (first word of a line)
_ANALYSIS_CMD = re.compile(r"(?i)^\s*(tran|dc|ac|op|noise|run|sens|tf|pz|disto|pss|sp)\b")
_STOP_CMD = re.compile(r"(?i)^\s*stop\b")
_UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_SPNUM = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?")


def _spice_value(word: str) -> float | None:
    m = _SPNUM.match(word)
    return None if m is None else float(m.group(1)) * _UNITS.get((m.group(2) or "").lower(), 1.0)


def bounded(deck: str, name: str = "deck", bound: int | None = None) -> str:
    """The deck as ngspice runs it: `stop after <bound + 1>` before every analysis command of
    its .control blocks, so an analysis of `bound` points completes and one that would take
    more halts at bound + 1 (ngspice's `stop after N` fires at the N-th point, also when that
    point is the last). The line is in the deck text, so the run cache keys on it. Refused
    (SimError), since the bound could not hold: a deck that sets its own `stop`, a `.tran` card
    with no .control block (batch mode runs it with no breakpoint), and a transient with a
    start time above 0 (points before it are not counted)."""
    bound = time_point_bound() if bound is None else bound
    out, in_ctl, has_ctl = [], False, False
    for line in deck.split("\n"):
        low = line.strip().lower()
        if low.startswith(".control"):
            in_ctl = has_ctl = True
        elif low.startswith(".endc"):
            in_ctl = False
        elif in_ctl and _STOP_CMD.match(line):
            raise SimError(f"{name}: the deck sets its own breakpoint ({line.strip()!r}); "
                           f"the counted bound is {BOUNDS_FILE.name} {BOUND_FIELD}")
        elif in_ctl and _ANALYSIS_CMD.match(line):
            w = line.split()
            if w[0].lower() == "tran":
                args = [a for a in w[1:] if a.lower() != "uic"]
                t0 = _spice_value(args[2]) if len(args) >= 3 else 0.0
                if t0 is None or t0 != 0.0:
                    raise SimError(f"{name}: {line.strip()!r}: a transient start time above 0 is not "
                                   f"held by the time-point bound (points before it are not counted)")
            out.append(f"stop after {bound + 1}")
        out.append(line)
    if not has_ctl and re.search(r"(?im)^\s*\.tran\b", deck):
        raise SimError(f"{name}: a .tran card with no .control block runs without the time-point "
                       f"bound: run the analysis from .control")
    return "\n".join(out)


def _shown(p: Path) -> str:
    p = Path(p)
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


_HALT = re.compile(r"(?i)condition met:\s*stop\s+after\s+(\d+)")


# what every deck's folder holds as .spiceinit (and the cache keys on). num_threads=1: ngspice 45
# is built with OpenMP and starts 2 threads per run whatever OMP_NUM_THREADS says; the second
# spins: 2 cores busy for the wall time of 1 (extracted front-end tone at tt: 50.7 s wall either
# way, 48 s CPU with one thread, ~100 s with two). The 2-core budget goes to parallel decks instead.
# option klu (issue 35, CI cost): KLU instead of Sparse 1.3 as the linear solver of every deck;
# the extracted transients took 0.57-0.75x the CPU time (column scan 105 -> 71 s, pixel leakage
# Monte Carlo 79 -> 46 s, read-out drift 79 -> 46 s), the schematic ones 0.87-0.97x, the same
# solution to the solver's rounding (README "What the flow costs" has the runs compared)
SPICEINIT = "set ngbehavior=hsa\nset skywaterpdk\noption noinit\nset num_threads=1\noption klu\n"
# What ngspice 45 cannot do under KLU, so a deck that does it puts SPARSE_SOLVER before its .control
# (run() refuses the deck otherwise): a noise analysis ("not (yet) supported with 'option KLU'"),
# and an .ic on a node whose diagonal is not in the matrix ("KLU mode cannot create a new element":
# the .ic is dropped, and the read-out's two-pass temperature decks then ran out of memory)
SPARSE_SOLVER = ".option sparse\n"
_NEEDS_SPARSE = re.compile(r"(?im)^\s*(\.?noise|\.ic)\s")


def _run(deck: str, name: str) -> tuple[dict, str]:
    """Run one deck as given (run() adds the counted bound first); return ({measurement: value},
    stdout). Raises SimError on a tool error."""
    m = _NEEDS_SPARSE.search(deck)
    if m and SPARSE_SOLVER.strip() not in deck:
        raise SimError(f"{name}: {m.group(1)} under KLU (.spiceinit): put ngspice.SPARSE_SOLVER in the deck")
    d = SIM / name
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(SPICEINIT)
    cir = d / f"{name}.cir"
    cir.write_text(deck)
    # one thread: the 2-core budget is spent on parallel decks, and no run depends on thread timing
    env = dict(os.environ, OMP_NUM_THREADS="1")
    so, se = d / ".stdout", d / ".stderr"
    try:
        with open(so, "w") as fo, open(se, "w") as fe:
            p = subprocess.Popen(["ngspice", "-b", cir.name], cwd=d, stdin=subprocess.DEVNULL,
                                 stdout=fo, stderr=fe, env=env)
    except FileNotFoundError as e:
        raise SimError("ngspice not on PATH") from e
    # no timer (see "counted bounds" above); reaped here, not by Popen, for the child's own CPU
    # time (the budget's per-deck figure)
    _, status, ru = os.wait4(p.pid, 0)
    rc = os.waitstatus_to_exitcode(status)
    p.returncode = rc                  # reaped: Popen must not wait for it again
    last.cpu_s = ru.ru_utime + ru.ru_stime
    out = so.read_text(errors="replace") + "\n" + se.read_text(errors="replace")
    (d / f"{name}.out").write_text(out)
    halt = _HALT.search(out)
    if halt or re.search(r"(?i)simulation interrupted|pause requested", out):
        n = int(halt.group(1)) if halt else None
        past = f"reached {n} points, past the bound of {n - 1}" if n else "was halted"
        raise SimError(f"tool error: {cir}: an analysis {past} ({_shown(BOUNDS_FILE)} {BOUND_FIELD}); "
                       f"ngspice stopped it, no figure")
    if "KLU mode cannot create a new element" in out:      # an .ic KLU dropped: never a result
        raise SimError(f"{cir}: KLU dropped an .ic (the deck needs ngspice.SPARSE_SOLVER)")
    fatal = [l for l in out.splitlines() if re.search(r"(?i)\berror\b.*(unknown|could not|not found|syntax|fatal)|"
                                                       r"doAnalyses: TRAN:  Timestep too small|"
                                                       r"no such (vector|function)|cannot open", l)]
    if rc != 0 and not _MEAS.search(out):
        raise SimError(f"{cir}: ngspice exited {rc}: " + " | ".join((fatal or out.splitlines()[-5:])[:5]))
    meas = {}
    for m in _MEAS.finditer(out):
        try:
            meas[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return meas, out


# ---------------------------------------------------------------- extracted wiring R in branch form
# A floating net (the pixel's gate fg: capacitors and gates only, no DC path) keeps its charge in
# a transient only as well as the solver satisfies KCL on its nodes. A resistor is stamped as a
# conductance G, so the LU solve leaves a KCL residual of ~eps*G*|V| on its nodes: with
# extresist's sub-ohm straps between the Cf plates (G ~ 1.5 S, V ~ 2.3 V) that is ~1e-15 A, a
# spurious current that the floating net integrates (several mV/s on 290 fF, far more than the
# junction leakage the benches measure); on the driven nets (out: straps down to 0.027 Ohm) the
# same residual reaches the sources' branch currents and stalls Newton at abstol 1e-18
# ("Timestep too small ... vp1b#branch"). In branch form the node rows hold only the element's
# current, so charge is conserved to eps*|I|. That current is still only known to ~ulp(V)/R
# ~1e-15 A (a difference of two ~2.3 V node voltages), which a plain branch unknown (0 V sense
# source + CCVS) turns into the same Newton stall; so the unknown is the current scaled by K:
#   E: p = V(a) - V(b);  0 V sense + R/K (noiseless) from p: x = K*(V(a)-V(b))/R;  F: I(a->b) = x/K
# which is exactly I = (V(a)-V(b))/R (DC, AC, transient; only without thermal noise), with x's
# rounding ~K*1e-15 A, far below any abstol.
_SPLIT = re.compile(r"\.[nt]\d+$")   # extresist's <net>.n<k> / <net>.t<k> nodes of a split net
BRANCH_K = 1e-6


def base_net(node: str) -> str:
    return _SPLIT.sub("", node)


def _scaled(val: str) -> str:
    try:
        return f"{float(val) / BRANCH_K:.12g}"
    except ValueError:                 # a suffixed or expression value: let ngspice scale it
        return f"{{{val}/{BRANCH_K:g}}}"


def branch_resistors(text: str, nets=None) -> tuple[str, int]:
    """Rewrite every resistor with both nodes on one of `nets` (after extresist's split; None:
    every resistor) in the scaled branch form above (nodes <R>__p/<R>__q, elements
    E/V/R/F<R>__*). Returns (text, count)."""
    nets = None if nets is None else {n.lower() for n in nets}
    out, n = [], 0
    for line in text.split("\n"):
        t = line.split()
        if (len(t) >= 4 and t[0][0] in "Rr" and "=" not in t[3]
                and (nets is None or (base_net(t[1].lower()) in nets and base_net(t[2].lower()) in nets))):
            r, a, b, val = t[0], t[1], t[2], t[3]
            out += [f"E{r}__e {r}__p 0 {a} {b} 1", f"V{r}__s {r}__p {r}__q 0",
                    f"{r}__k {r}__q 0 {_scaled(val)} noisy=0", f"F{r}__f {a} {b} V{r}__s {1 / BRANCH_K:g}"]
            n += 1
        else:
            out.append(line)
    return "\n".join(out), n


def branch_netlist(net: Path, nets=None) -> Path:
    """`net` itself when it has no resistor (on `nets`; None: any), else a copy (under
    build/sim/netlists, named after the source path) with those resistors in branch form; what
    the pixel benches include."""
    text = Path(net).read_text()
    new, n = branch_resistors(text, nets)
    if not n:
        return Path(net)
    # named after the source path and the nets: two callers of one netlist never share a copy
    nets_id = "" if nets is None else ",".join(sorted(n.lower() for n in nets))
    head = (f"* {net}: resistors on {'every net' if nets is None else ', '.join(sorted(nets))} in branch form "
            f"(axtrode.ngspice.branch_resistors: {n} R)\n")
    return derived_netlist(net, "rbranch", head + new, f"{Path(net).resolve()}\0{nets_id}")


def derived_netlist(net: Path, tag: str, text: str, ident: str | None = None) -> Path:
    """A bench's copy of `net` (build/sim/netlists/<stem>_<hash of ident, default the source
    path>_<tag>.spice) holding `text`, published atomically and only when changed: parallel decks
    include these copies."""
    import hashlib
    from .netlist import publish
    d = SIM / "netlists"
    d.mkdir(parents=True, exist_ok=True)
    ident = str(Path(net).resolve()) if ident is None else ident
    return publish(d / f"{Path(net).stem}_{hashlib.sha1(ident.encode()).hexdigest()[:8]}_{tag}.spice", text)


# every run goes through the content-addressed cache (axtrode/simcache.py; AXTRODE_SIMCACHE=0: off),
# keyed on the deck with its bound line: a result made under another bound is never returned
from .simcache import cached as _cached  # noqa: E402
_cached_run = _cached(_run)


def run(deck: str, name: str) -> tuple[dict, str]:
    """Run one deck under the counted bound (bounded()), through the cache; return ({measurement:
    value}, stdout). Raises SimError on a tool error, a refused deck, or an analysis past the bound."""
    return _cached_run(bounded(deck, name), name)


def _run_uncached(deck: str, name: str) -> tuple[dict, str]:
    return _run(bounded(deck, name), name)


run.uncached = _run_uncached


def get(meas: dict, key: str):
    """A measurement or None (missing = failed)."""
    return meas.get(key.lower())


# ------------------------------------------------------------------ fixed-seed Monte Carlo
MC_WORKERS = 2


def mc_control(seed: int, samples, body) -> str:
    """Control lines of a fixed-seed Monte Carlo over the sample indices `samples`: for each i a
    literal `setseed <seed + i>`, `mc_source`, then body(i). Literal, unrolled: ngspice's setseed
    takes no expression (`setseed {seed + k}` in a while loop drew new numbers on every run), and
    seeding every sample by its own index makes sample i the same whichever deck or worker runs it."""
    return "".join(f"setseed {int(seed) + i}\nmc_source\n{body(i)}\n" for i in samples)


def mc_chunks(n: int, workers: int = MC_WORKERS) -> list[range]:
    """Sample indices 0..n-1 cut into contiguous chunks, one deck each (at most `workers`)."""
    k = max(1, min(workers, n))
    edges = [round(j * n / k) for j in range(k + 1)]
    return [range(a, b) for a, b in zip(edges, edges[1:]) if b > a]


def run_mc(deck_of, name: str, n: int, workers: int = MC_WORKERS) -> list[str]:
    """Run deck_of(samples) for the chunks of 0..n-1 in parallel; the outputs in sample order.
    The figures do not depend on `workers` (each sample carries its own seed)."""
    chunks = mc_chunks(n, workers)
    # each chunk's analyses are bounded by the time-point count (bounded()) and its samples by
    # their literal count: no limit in seconds
    with ThreadPoolExecutor(max_workers=len(chunks)) as ex:
        outs = list(ex.map(lambda jc: run(deck_of(jc[1]), f"{name}_{jc[0]}")[1], enumerate(chunks)))
    return outs
