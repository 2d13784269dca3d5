# SDF of ring_tgate_met2_150um (`epric sdf --wire awe3`)

11 cells, 12 IOPATH entries (0 with COND), 12 INTERCONNECT, TIMESCALE 1ns, min:typ:max all written.

- OpenSTA `read_sdf`: no warning; `report_annotated_delay`: 24 of 24 delay arcs annotated, `report_annotated_check`: 0 of 0 checks.
- Read back: 46 arc edges, 0 differ from the value written (bound 1e-04 relative).
- Icarus (`-gspecify -ginterconnect`, `$sdf_annotate`): period 4246.534 ps; the SDF's loop (every stage's IOPATH + INTERCONNECT, rise and fall): 4246.534 ps; difference 0.0005 ps (bound 1 ps per stage, 11 ps).
- ngspice (transistor-level ring): period 4187.8 ps; the SDF +1.40%.

OpenSTA with this SDF against its own `prima` from the same Liberty + SPEF, the arcs that differ most (of those differing by more than 2 ps); over 25%: none. On a ring OpenSTA's stage after the enable NAND (u1) sees the enable arc's transition (the loop is broken at u0 A->Y), not the ring's.

| arc | edge | SDF ps | OpenSTA own ps | diff |
|---|---|---|---|---|
| u1/A -> u1/Y | rise | 215.19 | 210.27 | +2.3% |
| u2/A -> u2/Y | fall | 190.51 | 186.97 | +1.9% |
| u7/A -> u7/Y | fall | 183.12 | 180.09 | +1.7% |
| u8/A -> u8/Y | fall | 183.12 | 180.09 | +1.7% |
| u9/A -> u9/Y | fall | 183.12 | 180.09 | +1.7% |
| u5/A -> u5/Y | fall | 183.12 | 180.09 | +1.7% |

Regenerate: `make sdf-report`.
