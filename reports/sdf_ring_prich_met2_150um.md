# SDF of ring_prich_met2_150um (`epric sdf --wire awe3`)

11 cells, 12 IOPATH entries (0 with COND), 12 INTERCONNECT, TIMESCALE 1ns, min:typ:max all written.

- OpenSTA `read_sdf`: no warning; `report_annotated_delay`: 24 of 24 delay arcs annotated, `report_annotated_check`: 0 of 0 checks.
- Read back: 46 arc edges, 0 differ from the value written (bound 1e-04 relative).
- Icarus (`-gspecify -ginterconnect`, `$sdf_annotate`): period 2607.332 ps; the SDF's loop (every stage's IOPATH + INTERCONNECT, rise and fall): 2607.334 ps; difference 0.0018 ps (bound 1 ps per stage, 11 ps).
- ngspice (transistor-level ring): period 2521.6 ps; the SDF +3.40%.

OpenSTA with this SDF against its own `prima` from the same Liberty + SPEF, the arcs that differ most (of those differing by more than 2 ps); over 25%: none. On a ring OpenSTA's stage after the enable NAND (u1) sees the enable arc's transition (the loop is broken at u0 A->Y), not the ring's.

| arc | edge | SDF ps | OpenSTA own ps | diff |
|---|---|---|---|---|
| u10/A -> u10/Y | fall | 129.36 | 131.45 | -1.6% |

Regenerate: `make sdf-report`.
