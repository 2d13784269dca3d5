# Characterisation benchmark (tt)

`python3 scripts/bench_char.py --max-ms 150 --report reports/bench_tt.md` on 2026-12-17: `epric char --force` from scratch in its own work folder (input edges from the shared cache).

- cells: the eight default cells
- machine: 8 CPUs usable (AMD EPYC); load average before the run 4.65
- wall 17.8 s (char 17.5 s, pool 15.9 s) on 8 workers; 1532 points in 64 decks; ngspice CPU 125.1 s; CPU/point 82 ms; pool efficiency 0.98
- epric's own line: `char tt: 8 cell-corners run, 0 skipped, 1532 points, 64 decks, wall 17.5 s (pool 15.9 s on 8 workers), ngspice CPU 125.1 s`
