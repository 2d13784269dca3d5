# SDF of ring_ppass_met2_150um (`epric sdf --wire awe3`)

11 cells, 12 IOPATH entries (0 with COND), 12 INTERCONNECT, TIMESCALE 1ns, min:typ:max all written.

- OpenSTA `read_sdf`: no warning; `report_annotated_delay`: 24 of 24 delay arcs annotated, `report_annotated_check`: 0 of 0 checks.
- Read back: 46 arc edges, 0 differ from the value written (bound 1e-04 relative).
- Icarus (`-gspecify -ginterconnect`, `$sdf_annotate`): period 13104.321 ps; the SDF's loop (every stage's IOPATH + INTERCONNECT, rise and fall): 13104.316 ps; difference 0.0045 ps (bound 1 ps per stage, 11 ps).
- ngspice (transistor-level ring): period 12765.1 ps; the SDF +2.66%.

OpenSTA with this SDF against its own `prima` from the same Liberty + SPEF, the arcs that differ most (of those differing by more than 2 ps); over 25%: u1/A -> u1/Y fall. On a ring OpenSTA's stage after the enable NAND (u1) sees the enable arc's transition (the loop is broken at u0 A->Y), not the ring's.

| arc | edge | SDF ps | OpenSTA own ps | diff |
|---|---|---|---|---|
| u1/A -> u1/Y | fall | 422.20 | 177.88 | +137.3% |
| u2/A -> u2/Y | fall | 420.57 | 411.77 | +2.1% |
| u3/A -> u3/Y | fall | 419.88 | 411.54 | +2.0% |
| u4/A -> u4/Y | fall | 419.87 | 412.18 | +1.9% |
| u5/A -> u5/Y | fall | 419.87 | 412.18 | +1.9% |
| u6/A -> u6/Y | fall | 419.87 | 412.19 | +1.9% |

Regenerate: `make sdf-report`.
