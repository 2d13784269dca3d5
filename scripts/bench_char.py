#!/usr/bin/env python3
"""Benchmark (not a test): characterise cells from scratch (--force, own work folder; the input
edges come from the shared cache, so tuning is timed only when they are not cached yet) and print
wall time, points, ngspice CPU, CPU per point and the pool's efficiency (CPU / (pool wall x workers)).

    python3 scripts/bench_char.py [--cells a,b,...] [--corner tt] [--jobs N] [--max-ms M]

--report FILE: write the figures and the machine (CPUs usable, model, load before the run) to a
short markdown report (make bench-library: reports/bench_library_<corner>.md).
--max-ms: exit 1 when the ngspice CPU per point exceeds M ms (make bench: the eight cells at tt,
150 ms, issue 13's figure).
"""
import argparse
import os
import platform
import re
import shutil
import subprocess
import sys
import tempfile
import time

from epric.kit.pdk import atomic_write

ap = argparse.ArgumentParser()
ap.add_argument("--cells", default=None)
ap.add_argument("--corner", default="tt")
ap.add_argument("--jobs", default=None)
ap.add_argument("--max-ms", type=float, default=None)
ap.add_argument("--report", default=None, help="also write the figures to this markdown file")
a = ap.parse_args()
work = tempfile.mkdtemp(prefix="epric_bench_", dir="/tmp")
cmd = [sys.executable, "-m", "epric.cli", "char", "--out", f"{work}/lib", "--work", work,
       "--corner", a.corner, "--force"]
if a.cells:
    cmd += ["--cells", a.cells]
if a.jobs:
    cmd += ["--jobs", a.jobs]
ncpu = len(os.sched_getaffinity(0))
load0 = os.getloadavg()
t0 = time.time()
p = subprocess.run(cmd, stdout=subprocess.PIPE, text=True)
wall = time.time() - t0
shutil.rmtree(work, ignore_errors=True)
if p.returncode:
    sys.exit(f"bench: epric char failed (exit {p.returncode})")
line = p.stdout.strip().splitlines()[-1]
print(line)
m = re.search(r"(\d+) points, (\d+) decks, wall ([\d.]+) s \(pool ([\d.]+) s on (\d+) workers\), "
              r"ngspice CPU ([\d.]+) s", line)
npts, decks, cwall, pool, workers, cpu = int(m[1]), int(m[2]), float(m[3]), float(m[4]), int(m[5]), float(m[6])
summary = (f"wall {wall:.1f} s (char {cwall:.1f} s, pool {pool:.1f} s) on {workers} workers; "
           f"{npts} points in {decks} decks; ngspice CPU {cpu:.1f} s; CPU/point {cpu / npts * 1000:.0f} ms; "
           f"pool efficiency {cpu / (pool * workers):.2f}")
print(f"bench {a.corner}: {summary}")
if a.report:
    model = next((l.split(":", 1)[1].strip() for l in open("/proc/cpuinfo") if l.startswith("model name")),
                 platform.processor())
    txt = (f"# Characterisation benchmark ({a.corner})\n\n"
           f"`{' '.join(['python3', 'scripts/bench_char.py'] + sys.argv[1:])}` on {time.strftime('%Y-%m-%d')}: "
           f"`epric char --force` from scratch in its own work folder (input edges from the shared cache).\n\n"
           f"- cells: {a.cells or 'the eight default cells'}\n"
           f"- machine: {ncpu} CPUs usable ({model}); load average before the run {load0[0]:.2f}\n"
           f"- {summary}\n"
           f"- epric's own line: `{line}`\n")
    atomic_write(a.report, txt)
if a.max_ms is not None and cpu / npts * 1000 > a.max_ms:
    sys.exit(f"bench: {cpu / npts * 1000:.0f} ms ngspice CPU per point exceeds {a.max_ms:g} ms")
