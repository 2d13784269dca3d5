"""ngspice batch runner: a thin thread pool over `ngspice -b`, one deck per job, loud failures.

Each job is a deck written to its own file (so it can be rerun by hand) in a folder holding the
kit's .spiceinit.  A job's result is the list of `EPRIC ...` lines it echoed.  A non-zero exit,
a missing line, or a value left at the sentinel raises SimError naming the job's context and
the deck path.
"""
from __future__ import annotations

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from epric import EpricError
from epric.kit import atomic_write, prepare_rundir, sim_env

TEMPLATES = Path(__file__).parent / "templates"
SENTINEL = -1.0


class SimError(EpricError):
    pass


def template(name: str) -> str:
    return (TEMPLATES / name).read_text()


def fill(text: str, **subs) -> str:
    for k, v in subs.items():
        text = text.replace(f"@{k}@", str(v))
    if "@" in text:
        import re
        left = sorted(set(re.findall(r"@([A-Z0-9_]+)@", text)))
        if left:
            raise EpricError(f"template placeholders left unfilled: {left}")
    return text


@dataclass
class Job:
    deck: str            # deck text
    path: Path           # where the deck is written (its folder gets the .spiceinit)
    context: str         # "cell sg13g2_inv_1 arc A->Y points 0..12" for error messages
    expect: list = field(default_factory=list)  # ids expected on EPRIC lines
    nvalues: int = 0     # values per EPRIC line
    weight: float = 1.0  # expected cost: the pool starts the heaviest jobs first


@dataclass
class Result:
    job: Job
    rows: dict           # id -> list of floats
    cpu: float           # child CPU seconds
    wall: float


def fmt(x: float) -> str:
    return f"{x:.6g}"


def _run(job: Job) -> Result:
    atomic_write(job.path, job.deck)
    t0 = time.time()
    log = job.path.with_suffix(".log")
    with open(log, "w") as fo:
        p = subprocess.Popen(["ngspice", "-b", job.path.name], cwd=job.path.parent, env=sim_env(),
                             stdout=fo, stderr=subprocess.STDOUT, text=True)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    wall = time.time() - t0
    cpu = ru.ru_utime + ru.ru_stime
    stdout = log.read_text()
    if p.returncode != 0:
        tail = "\n".join(stdout.strip().splitlines()[-8:])
        raise SimError(f"ngspice failed (exit {p.returncode}) for {job.context}; deck {job.path}\n{tail}")
    rows = {}
    for ln in stdout.splitlines():
        if ln.startswith("EPRIC "):
            tok = ln.split()
            try:
                rows[tok[1]] = [float(x) for x in tok[2:]]
            except ValueError:
                raise SimError(f"unreadable result line '{ln}' for {job.context}; deck {job.path}")
    for i in job.expect:
        if i not in rows:
            raise SimError(f"no result for point {i} of {job.context}; deck {job.path} (log {log})")
        vals = rows[i]
        if len(vals) != job.nvalues:
            raise SimError(f"point {i} of {job.context}: {len(vals)} values, expected {job.nvalues}; deck {job.path}")
        if any(v == SENTINEL for v in vals):
            k = [n for n, v in enumerate(vals) if v == SENTINEL]
            why = " after an aborted transient (ngspice: " + _abort_reason(stdout) + ")" if "aborted" in stdout else ""
            raise SimError(f"measure failed (value {k} of point {i}){why} for {job.context}; "
                           f"deck {job.path} (log {log})")
    return Result(job, rows, cpu, wall)


def run_deck(folder: Path, name: str, deck: str) -> tuple:
    """Write one deck (kit .spiceinit beside it), run ngspice on it, keep its log; (deck path,
    stdout).  A failed run is an error naming the deck and its log."""
    wd = prepare_rundir(Path(folder))
    f = wd / name
    atomic_write(f, deck)
    p = subprocess.run(["ngspice", "-b", f.name], cwd=wd, env=sim_env(), capture_output=True, text=True)
    atomic_write(f.with_suffix(".log"), p.stdout + p.stderr)
    if p.returncode:
        raise SimError(f"ngspice failed on {f} (exit {p.returncode}); log {f.with_suffix('.log')}")
    return f, p.stdout


def _abort_reason(log: str) -> str:
    for ln in log.splitlines():
        if "Timestep too small" in ln or "aborted" in ln:
            return ln.strip()[-120:]
    return "?"


def available_cpus() -> int:
    """CPUs this process may run on (taskset / cgroup affinity), not the machine's count."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return max(1, os.cpu_count() or 1)


def check_jobs(n, what="--jobs") -> int | None:
    """None (use the default) or a positive count; anything else is one clear error."""
    if n is None:
        return None
    try:
        n = int(n)
    except (TypeError, ValueError):
        raise EpricError(f"{what} must be a positive integer, got {n!r}")
    if n < 1:
        raise EpricError(f"{what} must be a positive integer (ngspice processes), got {n}")
    return n


def default_jobs() -> int:
    """EPRIC_JOBS if set, else the CPUs this process may use."""
    env = os.environ.get("EPRIC_JOBS")
    if env:
        return check_jobs(env, "EPRIC_JOBS")
    return available_cpus()


def run_jobs(jobs: list[Job], workers: int | None = None, label: str = "ngspice") -> list[Result]:
    """Run all jobs on a pool; progress on stderr; the first failure cancels the rest and raises."""
    workers = check_jobs(workers) or default_jobs()
    for d in sorted({j.path.parent for j in jobs}):
        prepare_rundir(d)
    out = [None] * len(jobs)
    done = 0
    t0 = time.time()
    order = sorted(range(len(jobs)), key=lambda n: -jobs[n].weight)   # heaviest first: pool stays full
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(_run, jobs[n]): n for n in order}
        try:
            for f in as_completed(futs):
                out[futs[f]] = f.result()
                done += 1
                if sys.stderr.isatty() or done == len(jobs) or done % max(1, len(jobs) // 10) == 0:
                    print(f"\r[{label}] {done}/{len(jobs)} decks, {time.time() - t0:.1f} s",
                          end="" if sys.stderr.isatty() and done < len(jobs) else "\n",
                          file=sys.stderr, flush=True)
        except BaseException:
            for f in futs:
                f.cancel()
            raise
    return out
