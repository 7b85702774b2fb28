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
from .paths import BUILD, model_lib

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


# a deck that runs longer is called hung and its figure FAILS. The slowest CI decks (the extracted
# column scan, a 30-sample extracted buffer-offset chunk) take 2-3 min on a 2-core machine that
# runs the planted faults beside them; the full mode's longest (5 s holds, 100-sample chunks) ~10x
TIMEOUT = 2400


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


def run(deck: str, name: str, timeout: int = TIMEOUT) -> tuple[dict, str]:
    """Run one deck; return ({measurement: value}, stdout). Raises SimError on a tool error."""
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
            p = subprocess.Popen(["ngspice", "-b", cir.name], cwd=d, stdout=fo, stderr=fe, env=env)
    except FileNotFoundError as e:
        raise SimError("ngspice not on PATH") from e
    killed = threading.Event()
    timer = threading.Timer(timeout, lambda: (killed.set(), p.kill()))
    timer.start()
    try:
        # reaped here, not by Popen, for the child's own CPU time (the budget's per-deck figure)
        _, status, ru = os.wait4(p.pid, 0)
    finally:
        timer.cancel()
    rc = os.waitstatus_to_exitcode(status)
    p.returncode = rc                  # reaped: Popen must not wait for it again
    last.cpu_s = ru.ru_utime + ru.ru_stime
    if killed.is_set():
        raise SimError(f"{cir}: ngspice timed out after {timeout} s")
    out = so.read_text(errors="replace") + "\n" + se.read_text(errors="replace")
    (d / f"{name}.out").write_text(out)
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


# every run goes through the content-addressed cache (axtrode/simcache.py; AXTRODE_SIMCACHE=0: off)
from .simcache import cached as _cached  # noqa: E402
run = _cached(run)


def get(meas: dict, key: str):
    """A measurement or None (missing = failed)."""
    return meas.get(key.lower())


# ------------------------------------------------------------------ fixed-seed Monte Carlo
MC_WORKERS = 2
MC_SAMPLE_TIMEOUT = 120      # s a Monte Carlo sample may take before its deck is called hung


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
    # a deck's time grows with its samples (an extracted buffer op at -40 C: ~10 s a sample alone,
    # 3-4x that on a loaded 2-core machine): the timeout is per sample, never below run()'s TIMEOUT
    with ThreadPoolExecutor(max_workers=len(chunks)) as ex:
        outs = list(ex.map(lambda jc: run(deck_of(jc[1]), f"{name}_{jc[0]}",
                                          max(TIMEOUT, MC_SAMPLE_TIMEOUT * len(jc[1])))[1], enumerate(chunks)))
    return outs
