#!/usr/bin/env python3
"""Benchmark (not a test): characterise the eight cells from scratch and print wall time,
ngspice points, summed ngspice CPU time and the ratio wall x cores / CPU."""
import os
import shutil
import subprocess
import sys
import tempfile
import time

cores = int(os.environ.get("EPRIC_JOBS") or os.cpu_count() or 1)
work = tempfile.mkdtemp(prefix="epric_bench_", dir="/tmp")
t0 = time.time()
p = subprocess.run([sys.executable, "-m", "epric.cli", "char", "--out", f"{work}/lib", "--work", work],
                   capture_output=True, text=True)
wall = time.time() - t0
if p.returncode:
    sys.exit(p.stderr)
line = p.stdout.strip().splitlines()[-1]
print(line)
npts = int(line.split(" points")[0].split()[-1])
cpu = float(line.split("ngspice CPU ")[1].split()[0])
print(f"wall {wall:.1f} s on {cores} workers; {npts} points; ngspice CPU {cpu:.1f} s; "
      f"CPU/point {cpu / npts * 1000:.0f} ms; wall x cores / CPU = {wall * cores / cpu:.2f}")
shutil.rmtree(work, ignore_errors=True)
