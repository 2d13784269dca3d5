# SDF of ring_npass_met2_150um (`epric sdf --wire awe3`)

11 cells, 12 IOPATH entries (0 with COND), 12 INTERCONNECT, TIMESCALE 1ns, min:typ:max all written.

- OpenSTA `read_sdf`: no warning; `report_annotated_delay`: 24 of 24 delay arcs annotated, `report_annotated_check`: 0 of 0 checks.
- Read back: 46 arc edges, 0 differ from the value written (bound 1e-04 relative).
- Icarus (`-gspecify -ginterconnect`, `$sdf_annotate`): period 13047.311 ps; the SDF's loop (every stage's IOPATH + INTERCONNECT, rise and fall): 13047.308 ps; difference 0.0026 ps (bound 1 ps per stage, 11 ps).
- ngspice (transistor-level ring): period 13029.9 ps; the SDF +0.13%.

OpenSTA with this SDF against its own `prima` from the same Liberty + SPEF, the arcs that differ most (of those differing by more than 2 ps); over 25%: u1/A -> u1/Y rise. On a ring OpenSTA's stage after the enable NAND (u1) sees the enable arc's transition (the loop is broken at u0 A->Y), not the ring's.

| arc | edge | SDF ps | OpenSTA own ps | diff |
|---|---|---|---|---|
| u1/A -> u1/Y | rise | 440.51 | 319.64 | +37.8% |
| u1/A -> u1/Y | fall | 756.30 | 736.99 | +2.6% |
| u2/A -> u2/Y | rise | 399.69 | 391.27 | +2.2% |
| u3/A -> u3/Y | rise | 400.05 | 391.87 | +2.1% |
| u2/A -> u2/Y | fall | 760.36 | 746.72 | +1.8% |
| u4/A -> u4/Y | rise | 399.64 | 392.49 | +1.8% |

Regenerate: `make sdf-report`.
