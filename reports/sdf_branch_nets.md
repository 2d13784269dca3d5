# SDF of branch_nets (`epric sdf --wire awe3`)

21 cells, 45 IOPATH entries (12 with COND), 34 INTERCONNECT, TIMESCALE 1ns, min:typ:max all written.

- OpenSTA `read_sdf`: no warning; `report_annotated_delay`: 79 of 79 delay arcs annotated, `report_annotated_check`: 0 of 0 checks.
- Read back: 134 arc edges, 0 differ from the value written (bound 1e-04 relative).

OpenSTA with this SDF against its own `prima` from the same Liberty + SPEF, the arcs that differ most (of those differing by more than 2 ps); over 25%: none.

| arc | edge | SDF ps | OpenSTA own ps | diff |
|---|---|---|---|---|
| u1/X -> l14/A | rise | 63.03 | 53.57 | +17.7% |
| u1/X -> u2/A | rise | 66.02 | 56.13 | +17.6% |
| u1/X -> l15/A1 | rise | 66.00 | 56.12 | +17.6% |
| u1/X -> l13/B | rise | 55.17 | 46.98 | +17.4% |
| u1/X -> l11/A | fall | 16.92 | 20.29 | -16.6% |
| u1/X -> l12/A | rise | 41.36 | 35.84 | +15.4% |

| pin | edge | arrival with SDF ps | OpenSTA own ps | diff |
|---|---|---|---|---|
| out | rise | 2718.6 | 2702.6 | +0.6% |
| out | fall | 2255.3 | 2227.4 | +1.3% |

Regenerate: `make sdf-report`.
