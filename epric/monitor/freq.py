"""Ring frequencies from ngspice at shifted process points; measured frequency files."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from epric import EpricError
from epric.kit import atomic_write
from epric.spice.run import Job, fill, fmt, run_jobs, template, default_jobs
from epric.monitor.rings import K1, K2, MonRing


# ---------------------------------------------------------------------------------------------
# frequencies from ngspice
@dataclass(frozen=True)
class Point:
    vdd: float
    dvp: float = 0.0
    dvn: float = 0.0
    dl: float = 0.0

    def shifted(self, x):
        return Point(self.vdd, self.dvp + x[0], self.dvn + x[1], self.dl + x[2])


TEN = 50e-12


STEPS_PER_STAGE = 20   # maximum time step = stage delay / this (step study in the report)
MAX_PER_DECK = 10      # points per ngspice process: ~3 s each against 0.25 s of start-up; short decks balance the pool


def _point_block(pid, p: Point, ring: MonRing, period_guess: float):
    tmax = ring.tmax or period_guess / (2 * ring.stages * STEPS_PER_STAGE)
    tstop = TEN + 50e-12 + (K2 + 2) * period_guess
    return fill(template("monitor_point.sp"), ID=pid, VDD=fmt(p.vdd), DVP=fmt(p.dvp), DVN=fmt(p.dvn),
                DL=fmt(p.dl), TSTEP=fmt(tmax), TSTOP=fmt(tstop), TMAX=fmt(tmax), PROBE=ring.probe,
                VMID=fmt(p.vdd / 2), K1=K1, K2=K2, TWIN=fmt(tstop / 2))


def frequencies(rings: dict, todo: dict, guess: dict, workdir: Path, workers=None, label="monitor"):
    """todo: {load: [Point]} -> {load: {Point: f_Hz}}.  guess: {load: period guess s, or a function
    of the Point giving it}.
    A point whose 13th crossing lies beyond its run is re-run with a run twice as long (at most
    three times); a failed run, a missing measure or a swing under 80 % VDD is an error."""
    workers = workers or default_jobs()
    out = {ld: {} for ld in todo}
    pending = {ld: list(dict.fromkeys(pts)) for ld, pts in todo.items() if pts}
    stretch = {ld: {p: 1.0 for p in pts} for ld, pts in pending.items()}
    for attempt in range(4):
        njobs = sum(len(v) for v in pending.values())
        if not njobs:
            break
        jobs, index = [], []
        per = max(1, min(MAX_PER_DECK, math.ceil(njobs / (2 * workers))))
        for ld, pts in pending.items():
            ring = rings[ld]
            for c in range(0, len(pts), per):
                chunk = pts[c:c + per]
                blocks, ids = [], []
                for k, p in enumerate(chunk):
                    pid = f"p{k}"
                    g = guess[ld](p) if callable(guess[ld]) else guess[ld]
                    blocks.append(_point_block(pid, p, ring, g * stretch[ld][p] * max(1.0, (1.2 / p.vdd) ** 3)))
                    ids.append(pid)
                deck = ring.deck_head.replace("%%POINTS%%", "\n".join(blocks))
                path = Path(workdir) / ld / f"{label}_{attempt}_{len(jobs)}.sp"
                jobs.append(Job(deck, path, f"monitor ring {ring.design}, points {chunk}",
                                [], 4))
                index.append((ld, chunk, ids))
        res = run_jobs(jobs, workers, f"{label} ({njobs} ring runs)")
        nxt = {}
        for r, (ld, chunk, ids) in zip(res, index):
            for pid, p in zip(ids, chunk):
                vals = r.rows.get(pid)
                if vals is None or len(vals) != 4:
                    raise EpricError(f"monitor ring {rings[ld].design}: no result for {p}; deck {r.job.path}")
                t1, t2, vmin, vmax = vals
                if t2 == -1 or t1 == -1:
                    if attempt == 3:
                        raise EpricError(f"monitor ring {rings[ld].design} at {p}: fewer than {K2} "
                                         f"periods after 8x the expected run; deck {r.job.path}")
                    nxt.setdefault(ld, []).append(p)
                    stretch[ld][p] *= 2
                    continue
                if vmin == -1 or vmax == -1:
                    raise EpricError(f"monitor ring {rings[ld].design} at {p}: swing measure failed; "
                                     f"deck {r.job.path}")
                if vmax - vmin < 0.8 * p.vdd:
                    raise EpricError(f"monitor ring {rings[ld].design} at {p}: swing {vmax - vmin:.3f} V "
                                     f"< 80 % of VDD; deck {r.job.path}")
                out[ld][p] = (K2 - K1) / (t2 - t1)
        pending = nxt
    return out


def calibrate(rings: dict, vdd: float, workdir: Path, workers=None) -> dict:
    """One nominal run per ring fixes its maximum time step (period / (2 N STEPS_PER_STAGE)) for
    every later point: ngspice's period depends on the step by ~0.2 % (step study in the report),
    so measured and model frequencies must share it.  Returns {load: nominal period}."""
    guess = {ld: nominal_guess(ld, r.stages) for ld, r in rings.items()}
    for r in rings.values():
        r.tmax = None
    fr = frequencies(rings, {ld: [Point(vdd)] for ld in rings}, guess, workdir, workers, "calibrate")
    per = {ld: 1.0 / fr[ld][Point(vdd)] for ld in rings}
    for ld, r in rings.items():
        r.tmax = float(f"{per[ld] / (2 * r.stages * STEPS_PER_STAGE):.4g}")
    return per


def nominal_guess(load: str, stages: int) -> float:
    """A generous period guess before any run (pass rings ~6x slower than std); the run is
    re-tried longer if it was not enough."""
    slow = {"npass": 8, "ppass": 8}.get(load, 2)
    return 2 * stages * 60e-12 * slow


def read_freqs(path: Path) -> dict:
    """`ring,freq_hz` CSV -> {ring: Hz}.  Any malformed line is an error naming the line."""
    path = Path(path)
    if not path.is_file():
        raise EpricError(f"frequency file not found: {path}")
    out = {}
    lines = path.read_text().splitlines()
    if not lines or [x.strip() for x in lines[0].split(",")] != ["ring", "freq_hz"]:
        raise EpricError(f"{path}:1: header must be 'ring,freq_hz'")
    for no, ln in enumerate(lines[1:], 2):
        if not ln.strip() or ln.lstrip().startswith("#"):
            continue
        tok = [x.strip() for x in ln.split(",")]
        if len(tok) != 2 or not tok[0]:
            raise EpricError(f"{path}:{no}: expected 'ring,freq_hz', got '{ln}'")
        try:
            f = float(tok[1])
        except ValueError:
            raise EpricError(f"{path}:{no}: frequency '{tok[1]}' of ring {tok[0]} is not a number")
        if not (f > 0 and math.isfinite(f)):
            raise EpricError(f"{path}:{no}: frequency of ring {tok[0]} must be positive, got {tok[1]}")
        if tok[0] in out:
            raise EpricError(f"{path}:{no}: ring {tok[0]} given twice")
        out[tok[0]] = f
    return out


def write_freqs(path: Path, freqs: dict, comment: str = ""):
    lines = ["ring,freq_hz"] + ([f"# {comment}"] if comment else []) + \
            [f"{ld},{f:.10g}" for ld, f in freqs.items()]
    atomic_write(Path(path), "\n".join(lines) + "\n")


def expected_period(row: dict, x, d0: dict, margin: float = 1.25) -> float:
    """A period guess at shift x = (dVthp, dVthn, dL) from a sensitivity row: eq. (2) in exponential
    form (f0 exp(sum k x / D0), which stays positive for large shifts), times a margin."""
    import numpy as np
    e = sum(row[f"k{p}"] * x[j] / d0[p] for j, p in enumerate(("p", "n", "l")))
    return margin / (row["f0"] * float(np.exp(np.clip(e, -3, 3))))
