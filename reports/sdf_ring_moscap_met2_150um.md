# SDF of ring_moscap_met2_150um (`epric sdf --wire awe3`)

11 cells, 12 IOPATH entries (0 with COND), 12 INTERCONNECT, TIMESCALE 1ns, min:typ:max all written.

- OpenSTA `read_sdf`: no warning; `report_annotated_delay`: 24 of 24 delay arcs annotated, `report_annotated_check`: 0 of 0 checks.
- Read back: 46 arc edges, 0 differ from the value written (bound 1e-04 relative).
- Icarus (`-gspecify -ginterconnect`, `$sdf_annotate`): period 4316.483 ps; the SDF's loop (every stage's IOPATH + INTERCONNECT, rise and fall): 4316.486 ps; difference 0.0029 ps (bound 1 ps per stage, 11 ps).
- ngspice (transistor-level ring): period 4169.2 ps; the SDF +3.53%.

OpenSTA with this SDF against its own `prima` from the same Liberty + SPEF, the arcs that differ most (of those differing by more than 2 ps); over 25%: none. On a ring OpenSTA's stage after the enable NAND (u1) sees the enable arc's transition (the loop is broken at u0 A->Y), not the ring's.

| arc | edge | SDF ps | OpenSTA own ps | diff |
|---|---|---|---|---|
| u1/A -> u1/Y | rise | 216.24 | 207.45 | +4.2% |
| u1/A -> u1/Y | fall | 191.68 | 185.39 | +3.4% |
| u2/A -> u2/Y | fall | 199.09 | 193.89 | +2.7% |
| u3/A -> u3/Y | fall | 190.63 | 185.88 | +2.6% |
| u4/A -> u4/Y | fall | 191.09 | 186.35 | +2.5% |
| u5/A -> u5/Y | fall | 190.58 | 185.90 | +2.5% |

Regenerate: `make sdf-report`.
