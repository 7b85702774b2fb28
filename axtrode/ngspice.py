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
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .corners import Corner
from .paths import BUILD, model_lib

SIM = BUILD / "sim"
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({_NUM})", re.M)


class SimError(RuntimeError):
    pass


def corner_header(corner: Corner, mismatch: bool = False) -> str:
    """Model section, temperature and supply for a corner: the only place decks get them."""
    return (f".lib \"{model_lib()}\" {corner.lib_section(mismatch)}\n"
            f".temp {corner.temp:g}\n"
            f".param vdd_val={corner.vdd:g}\n")


def run(deck: str, name: str, timeout: int = 900) -> tuple[dict, str]:
    """Run one deck; return ({measurement: value}, stdout). Raises SimError on a tool error."""
    d = SIM / name
    d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text("set ngbehavior=hsa\nset skywaterpdk\noption noinit\n")
    cir = d / f"{name}.cir"
    cir.write_text(deck)
    try:
        # one thread: the 2-core budget is spent on parallel decks, and no run depends on thread timing
        env = dict(os.environ, OMP_NUM_THREADS="1")
        p = subprocess.run(["ngspice", "-b", cir.name], cwd=d, capture_output=True, text=True, timeout=timeout,
                           env=env)
    except FileNotFoundError as e:
        raise SimError("ngspice not on PATH") from e
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{cir}: ngspice timed out after {timeout} s") from e
    out = p.stdout + "\n" + p.stderr
    (d / f"{name}.out").write_text(out)
    fatal = [l for l in out.splitlines() if re.search(r"(?i)\berror\b.*(unknown|could not|not found|syntax|fatal)|"
                                                       r"doAnalyses: TRAN:  Timestep too small|"
                                                       r"no such (vector|function)|cannot open", l)]
    if p.returncode != 0 and not _MEAS.search(out):
        raise SimError(f"{cir}: ngspice exited {p.returncode}: " + " | ".join((fatal or out.splitlines()[-5:])[:5]))
    meas = {}
    for m in _MEAS.finditer(out):
        try:
            meas[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return meas, out


# ---------------------------------------------------------------- floating nets with wiring R
# A floating net (the pixel's gate fg: capacitors and gates only, no DC path) keeps its charge in
# a transient only as well as the solver satisfies KCL on its nodes. A resistor is stamped as a
# conductance G, so the LU solve leaves a KCL residual of ~eps*G*|V| on its nodes: with
# extresist's sub-ohm straps between the Cf plates (G ~ 1.5 S, V ~ 2.3 V) that is ~1e-15 A, a
# spurious current that the floating net integrates (3 mV/s on 290 fF, more than the real
# junction leakage the benches measure). Written as a branch instead (V(a,b) = R*I, I an
# unknown: a 0 V sense source plus a CCVS), a resistor puts only +-1 into the nodes' KCL rows,
# so the net's charge is conserved to eps*|I|; the element is still exactly R (DC, AC, tran),
# only without thermal noise.
_SPLIT = re.compile(r"\.[nt]\d+$")   # extresist's <net>.n<k> / <net>.t<k> nodes of a split net


def base_net(node: str) -> str:
    return _SPLIT.sub("", node)


def branch_resistors(text: str, nets) -> tuple[str, int]:
    """Rewrite every resistor with both nodes on one of `nets` (after extresist's split) in branch
    form: `Rk a b R` -> `Vk__s a k__m 0` + `Hk__r k__m b Vk__s R`. Returns (text, count)."""
    nets = {n.lower() for n in nets}
    out, n = [], 0
    for line in text.split("\n"):
        t = line.split()
        if (len(t) >= 4 and t[0][0] in "Rr" and base_net(t[1].lower()) in nets
                and base_net(t[2].lower()) in nets and "=" not in t[3]):
            r = t[0]
            out += [f"V{r}__s {t[1]} {r}__m 0", f"H{r}__r {r}__m {t[2]} V{r}__s {t[3]}"]
            n += 1
        else:
            out.append(line)
    return "\n".join(out), n


def floating_branch_netlist(net: Path, nets) -> Path:
    """`net` itself when no resistor sits on `nets`, else a copy (under build/sim/netlists, named
    after the source path) with those resistors in branch form; what the benches include."""
    text = Path(net).read_text()
    new, n = branch_resistors(text, nets)
    if not n:
        return Path(net)
    import hashlib
    d = SIM / "netlists"
    d.mkdir(parents=True, exist_ok=True)
    dest = d / f"{Path(net).stem}_{hashlib.sha1(str(Path(net).resolve()).encode()).hexdigest()[:8]}_rbranch.spice"
    head = (f"* {net}: resistors on the floating net(s) {', '.join(sorted(nets))} in branch form "
            f"(axtrode.ngspice.branch_resistors: {n} R)\n")
    body = head + new
    if not dest.is_file() or dest.read_text() != body:
        tmp = dest.with_suffix(f".{os.getpid()}.tmp")   # parallel corner processes: atomic replace
        tmp.write_text(body)
        os.replace(tmp, dest)
    return dest


# every run goes through the content-addressed cache (axtrode/simcache.py; AXTRODE_SIMCACHE=0: off)
from .simcache import cached as _cached  # noqa: E402
run = _cached(run)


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
    with ThreadPoolExecutor(max_workers=len(chunks)) as ex:
        outs = list(ex.map(lambda jc: run(deck_of(jc[1]), f"{name}_{jc[0]}")[1], enumerate(chunks)))
    return outs
