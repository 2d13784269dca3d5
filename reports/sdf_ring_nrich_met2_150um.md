# SDF of ring_nrich_met2_150um (`epric sdf --wire awe3`)

11 cells, 12 IOPATH entries (0 with COND), 12 INTERCONNECT, TIMESCALE 1ns, min:typ:max all written.

- OpenSTA `read_sdf`: no warning; `report_annotated_delay`: 24 of 24 delay arcs annotated, `report_annotated_check`: 0 of 0 checks.
- Read back: 46 arc edges, 0 differ from the value written (bound 1e-04 relative).
- Icarus (`-gspecify -ginterconnect`, `$sdf_annotate`): period 2662.358 ps; the SDF's loop (every stage's IOPATH + INTERCONNECT, rise and fall): 2662.359 ps; difference 0.0011 ps (bound 1 ps per stage, 11 ps).
- ngspice (transistor-level ring): period 2577.9 ps; the SDF +3.27%.

OpenSTA with this SDF against its own `prima` from the same Liberty + SPEF, the arcs that differ most (of those differing by more than 2 ps); over 25%: none. On a ring OpenSTA's stage after the enable NAND (u1) sees the enable arc's transition (the loop is broken at u0 A->Y), not the ring's.

| arc | edge | SDF ps | OpenSTA own ps | diff |
|---|---|---|---|---|
| u1/A -> u1/Y | rise | 152.81 | 144.62 | +5.7% |
| u2/A -> u2/Y | fall | 82.05 | 79.59 | +3.1% |
| u10/A -> u10/Y | rise | 137.61 | 141.82 | -3.0% |
| u4/A -> u4/Y | fall | 81.76 | 79.57 | +2.8% |
| u1/A -> u1/Y | fall | 82.50 | 84.83 | -2.7% |
| u6/A -> u6/Y | fall | 81.76 | 79.57 | +2.7% |

Regenerate: `make sdf-report`.
