# SDF of ring_std_met2_150um (`epric sdf --wire awe3`)

11 cells, 12 IOPATH entries (0 with COND), 12 INTERCONNECT, TIMESCALE 1ns, min:typ:max all written.

- OpenSTA `read_sdf`: no warning; `report_annotated_delay`: 24 of 24 delay arcs annotated, `report_annotated_check`: 0 of 0 checks.
- Read back: 46 arc edges, 0 differ from the value written (bound 1e-04 relative).
- Icarus (`-gspecify -ginterconnect`, `$sdf_annotate`): period 3425.230 ps; the SDF's loop (every stage's IOPATH + INTERCONNECT, rise and fall): 3425.225 ps; difference 0.0046 ps (bound 1 ps per stage, 11 ps).
- ngspice (transistor-level ring): period 3351.5 ps; the SDF +2.20%.

OpenSTA with this SDF against its own `prima` from the same Liberty + SPEF, the arcs that differ most (of those differing by more than 2 ps); over 25%: none. On a ring OpenSTA's stage after the enable NAND (u1) sees the enable arc's transition (the loop is broken at u0 A->Y), not the ring's.

| arc | edge | SDF ps | OpenSTA own ps | diff |
|---|---|---|---|---|
| u1/A -> u1/Y | rise | 177.99 | 173.08 | +2.8% |
| u2/A -> u2/Y | fall | 151.34 | 148.10 | +2.2% |
| u9/A -> u9/Y | fall | 144.41 | 141.87 | +1.8% |
| u7/A -> u7/Y | fall | 144.41 | 141.87 | +1.8% |
| u8/A -> u8/Y | fall | 144.41 | 141.87 | +1.8% |
| u5/A -> u5/Y | fall | 144.41 | 141.87 | +1.8% |

Regenerate: `make sdf-report`.
