# Characterisation benchmark (tt)

`python3 scripts/bench_char.py --cells combinational --corner tt --report reports/bench_library_tt.md` on 2026-12-17: `epric char --force` from scratch in its own work folder (input edges from the shared cache).

- cells: combinational
- machine: 8 CPUs usable (AMD EPYC); load average before the run 5.17
- wall 334.8 s (char 334.4 s, pool 329.8 s) on 8 workers; 16344 points in 524 decks; ngspice CPU 2620.9 s; CPU/point 160 ms; pool efficiency 0.99
- epric's own line: `char tt: 52 cell-corners run, 0 skipped, 16344 points, 524 decks, wall 334.4 s (pool 329.8 s on 8 workers), ngspice CPU 2620.9 s`
