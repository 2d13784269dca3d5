# epric accuracy report (sf)

Held-out points: 6 per timing group, strictly inside grid intervals (seed 20261216), simulated with an independent deck (`heldout.sp`: plain `.tran`/`.meas`, CROSS edges, no sense assumed) and compared with Liberty bilinear interpolation of the written tables (checked against OpenSTA's `report_dcalc` table values in the tests).

- error = liberty/ngspice - 1 at the held-out point; bound 5%.
- grid = the same interpolation of independent ngspice runs at the four surrounding grid nodes, vs the held-out point: the error the kit's own index grid imposes on any NLDM table.
- table = (liberty - grid interpolation)/ngspice: the error of our values; bound 1%.

**Measured reason for a wider bound:** 39 of 132 tables exceed 5% at some held-out point; in every one the excess is the grid's own interpolation error (column grid), while our values are within 0.19% of independent ngspice at the nodes. Such a table passes only when |table| <= 1 % and |error| <= |grid| + 1 % at every point.

Timing sense: 33/33 groups agree with the edge direction ngspice produced.

| cell | related_pin | when | table | worst | median | grid (worst) | table (worst) | ok | vs kit median |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | - | cell_rise | -3.4% | 0.6% | -3.3% | -0.12% | yes | n/a |
| sg13g2_a21oi_1 | A1 | - | rise_transition | +1.6% | 0.4% | +1.6% | +0.02% | yes | n/a |
| sg13g2_a21oi_1 | A1 | - | cell_fall | -4.6% | 0.8% | -4.6% | -0.01% | yes | n/a |
| sg13g2_a21oi_1 | A1 | - | fall_transition | -1.1% | 0.4% | -1.1% | +0.02% | yes | n/a |
| sg13g2_a21oi_1 | A2 | - | cell_rise | -3.1% | 1.0% | -3.0% | -0.12% | yes | n/a |
| sg13g2_a21oi_1 | A2 | - | rise_transition | +1.2% | 0.5% | +1.2% | +0.03% | yes | n/a |
| sg13g2_a21oi_1 | A2 | - | cell_fall | -3.9% | 0.9% | -3.9% | +0.01% | yes | n/a |
| sg13g2_a21oi_1 | A2 | - | fall_transition | +0.4% | 0.2% | +0.4% | -0.03% | yes | n/a |
| sg13g2_a21oi_1 | B1 | - | cell_rise | -11.5% | 0.7% | -11.5% | -0.01% | grid | n/a |
| sg13g2_a21oi_1 | B1 | - | rise_transition | -9.6% | 0.5% | -9.6% | -0.02% | grid | n/a |
| sg13g2_a21oi_1 | B1 | - | cell_fall | -11.8% | 1.8% | -11.8% | -0.01% | grid | n/a |
| sg13g2_a21oi_1 | B1 | - | fall_transition | -4.9% | 0.7% | -4.9% | +0.03% | yes | n/a |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | cell_rise | -17.3% | 1.0% | -17.3% | -0.01% | grid | n/a |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | rise_transition | -10.9% | 0.6% | -10.9% | -0.04% | grid | n/a |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | cell_fall | -11.9% | 1.8% | -11.9% | -0.02% | grid | n/a |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | fall_transition | -10.5% | 0.7% | -10.5% | -0.04% | grid | n/a |
| sg13g2_a21oi_1 | B1 | !A1&A2 | cell_rise | -15.8% | 0.7% | -15.8% | -0.01% | grid | n/a |
| sg13g2_a21oi_1 | B1 | !A1&A2 | rise_transition | -10.4% | 0.5% | -10.4% | -0.02% | grid | n/a |
| sg13g2_a21oi_1 | B1 | !A1&A2 | cell_fall | -12.1% | 1.9% | -12.1% | +0.02% | grid | n/a |
| sg13g2_a21oi_1 | B1 | !A1&A2 | fall_transition | -10.4% | 0.7% | -10.4% | -0.04% | grid | n/a |
| sg13g2_a21oi_1 | B1 | A1&!A2 | cell_rise | -11.5% | 0.7% | -11.5% | -0.01% | grid | n/a |
| sg13g2_a21oi_1 | B1 | A1&!A2 | rise_transition | -9.6% | 0.5% | -9.6% | -0.02% | grid | n/a |
| sg13g2_a21oi_1 | B1 | A1&!A2 | cell_fall | -11.8% | 1.8% | -11.8% | -0.01% | grid | n/a |
| sg13g2_a21oi_1 | B1 | A1&!A2 | fall_transition | -4.9% | 0.7% | -4.9% | +0.03% | yes | n/a |
| sg13g2_buf_8 | A | - | cell_rise | -5.6% | 0.9% | -5.6% | +0.04% | grid | n/a |
| sg13g2_buf_8 | A | - | rise_transition | +6.1% | 0.8% | +6.3% | -0.19% | grid | n/a |
| sg13g2_buf_8 | A | - | cell_fall | -5.8% | 1.3% | -5.8% | +0.02% | grid | n/a |
| sg13g2_buf_8 | A | - | fall_transition | +2.3% | 0.7% | +2.4% | -0.11% | yes | n/a |
| sg13g2_inv_1 | A | - | cell_rise | -8.5% | 1.5% | -8.5% | -0.02% | grid | n/a |
| sg13g2_inv_1 | A | - | rise_transition | +1.1% | 0.3% | +1.1% | +0.03% | yes | n/a |
| sg13g2_inv_1 | A | - | cell_fall | -9.5% | 1.2% | -9.5% | -0.02% | grid | n/a |
| sg13g2_inv_1 | A | - | fall_transition | -1.1% | 0.3% | -1.1% | +0.03% | yes | n/a |
| sg13g2_mux2_1 | A0 | - | cell_rise | -2.5% | 0.6% | -2.5% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A0 | - | rise_transition | +1.0% | 0.2% | +1.0% | +0.03% | yes | n/a |
| sg13g2_mux2_1 | A0 | - | cell_fall | -2.2% | 0.5% | -2.2% | -0.06% | yes | n/a |
| sg13g2_mux2_1 | A0 | - | fall_transition | +0.4% | 0.2% | +0.4% | -0.04% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | cell_rise | -2.5% | 0.6% | -2.5% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | rise_transition | +1.2% | 0.1% | +1.2% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | cell_fall | -3.0% | 0.5% | -2.9% | -0.06% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | fall_transition | +0.4% | 0.2% | +0.4% | -0.04% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | cell_rise | -3.4% | 0.6% | -3.4% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | rise_transition | +1.0% | 0.2% | +1.0% | +0.03% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | cell_fall | -2.3% | 0.4% | -2.3% | +0.03% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | fall_transition | +0.3% | 0.1% | +0.3% | +0.04% | yes | n/a |
| sg13g2_mux2_1 | A1 | - | cell_rise | -4.5% | 0.5% | -4.5% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A1 | - | rise_transition | +0.9% | 0.3% | +0.9% | -0.04% | yes | n/a |
| sg13g2_mux2_1 | A1 | - | cell_fall | -3.9% | 0.7% | -3.9% | -0.06% | yes | n/a |
| sg13g2_mux2_1 | A1 | - | fall_transition | -1.9% | 0.2% | -1.8% | -0.15% | yes | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | cell_rise | -4.5% | 0.5% | -4.5% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | rise_transition | +3.1% | 0.2% | +3.2% | -0.13% | yes | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | cell_fall | -5.9% | 0.7% | -5.9% | -0.06% | grid | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | fall_transition | -1.9% | 0.2% | -1.8% | -0.15% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | cell_rise | -6.7% | 0.5% | -6.7% | +0.02% | grid | n/a |
| sg13g2_mux2_1 | A1 | A0&S | rise_transition | +0.9% | 0.3% | +0.9% | -0.04% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | cell_fall | -4.4% | 0.6% | -4.4% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | fall_transition | -1.3% | 0.1% | -1.3% | -0.07% | yes | n/a |
| sg13g2_mux2_1 | S | - | cell_rise | -1.5% | 0.6% | -1.5% | -0.04% | yes | n/a |
| sg13g2_mux2_1 | S | - | rise_transition | +1.0% | 0.0% | +1.0% | -0.02% | yes | n/a |
| sg13g2_mux2_1 | S | - | cell_fall | -1.7% | 0.5% | -1.7% | +0.06% | yes | n/a |
| sg13g2_mux2_1 | S | - | fall_transition | +0.2% | 0.0% | +0.2% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | S | !A0&A1 | cell_rise | -1.8% | 0.6% | -1.8% | +0.01% | yes | n/a |
| sg13g2_mux2_1 | S | !A0&A1 | rise_transition | +0.9% | 0.0% | +1.0% | -0.02% | yes | n/a |
| sg13g2_mux2_1 | S | !A0&A1 | cell_fall | -2.0% | 0.4% | -1.9% | -0.05% | yes | n/a |
| sg13g2_mux2_1 | S | !A0&A1 | fall_transition | +0.2% | 0.0% | +0.2% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | S | A0&!A1 | cell_rise | -1.5% | 0.5% | -1.5% | -0.04% | yes | n/a |
| sg13g2_mux2_1 | S | A0&!A1 | rise_transition | +0.8% | 0.0% | +0.8% | -0.02% | yes | n/a |
| sg13g2_mux2_1 | S | A0&!A1 | cell_fall | -1.7% | 0.5% | -1.7% | +0.06% | yes | n/a |
| sg13g2_mux2_1 | S | A0&!A1 | fall_transition | -0.2% | 0.1% | -0.2% | +0.01% | yes | n/a |
| sg13g2_nand2_1 | A | - | cell_rise | -10.1% | 1.3% | -10.1% | -0.01% | grid | n/a |
| sg13g2_nand2_1 | A | - | rise_transition | -5.1% | 0.8% | -5.1% | -0.03% | grid | n/a |
| sg13g2_nand2_1 | A | - | cell_fall | -6.5% | 0.7% | -6.5% | +0.01% | grid | n/a |
| sg13g2_nand2_1 | A | - | fall_transition | -3.0% | 0.5% | -3.0% | +0.03% | yes | n/a |
| sg13g2_nand2_1 | B | - | cell_rise | -6.3% | 1.1% | -6.3% | -0.02% | grid | n/a |
| sg13g2_nand2_1 | B | - | rise_transition | -1.6% | 0.5% | -1.6% | +0.03% | yes | n/a |
| sg13g2_nand2_1 | B | - | cell_fall | -3.3% | 0.5% | -3.3% | -0.01% | yes | n/a |
| sg13g2_nand2_1 | B | - | fall_transition | +0.7% | 0.3% | +0.7% | +0.02% | yes | n/a |
| sg13g2_nor2_2 | A | - | cell_rise | -5.4% | 1.6% | -5.3% | -0.14% | grid | n/a |
| sg13g2_nor2_2 | A | - | rise_transition | -1.0% | 0.6% | -1.0% | +0.03% | yes | n/a |
| sg13g2_nor2_2 | A | - | cell_fall | -8.0% | 1.4% | -8.0% | -0.03% | grid | n/a |
| sg13g2_nor2_2 | A | - | fall_transition | -6.6% | 1.1% | -6.5% | -0.09% | grid | n/a |
| sg13g2_nor2_2 | B | - | cell_rise | -11.1% | 1.4% | -11.1% | -0.01% | grid | n/a |
| sg13g2_nor2_2 | B | - | rise_transition | -6.1% | 0.4% | -6.1% | -0.03% | grid | n/a |
| sg13g2_nor2_2 | B | - | cell_fall | -8.9% | 2.3% | -8.9% | -0.02% | grid | n/a |
| sg13g2_nor2_2 | B | - | fall_transition | -6.5% | 0.8% | -6.5% | +0.07% | grid | n/a |
| sg13g2_o21ai_1 | A1 | - | cell_rise | -1.5% | 0.3% | -1.5% | -0.06% | yes | n/a |
| sg13g2_o21ai_1 | A1 | - | rise_transition | +0.5% | 0.1% | +0.5% | +0.01% | yes | n/a |
| sg13g2_o21ai_1 | A1 | - | cell_fall | -2.3% | 0.4% | -2.3% | -0.01% | yes | n/a |
| sg13g2_o21ai_1 | A1 | - | fall_transition | +0.6% | 0.2% | +0.6% | +0.01% | yes | n/a |
| sg13g2_o21ai_1 | A2 | - | cell_rise | -8.1% | 0.8% | -8.1% | -0.01% | grid | n/a |
| sg13g2_o21ai_1 | A2 | - | rise_transition | -7.5% | 0.6% | -7.5% | -0.01% | grid | n/a |
| sg13g2_o21ai_1 | A2 | - | cell_fall | -9.2% | 0.8% | -9.2% | +0.01% | grid | n/a |
| sg13g2_o21ai_1 | A2 | - | fall_transition | -5.9% | 0.2% | -5.9% | +0.02% | grid | n/a |
| sg13g2_o21ai_1 | B1 | - | cell_rise | -4.7% | 1.0% | -4.7% | -0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | - | rise_transition | +1.4% | 0.3% | +1.5% | -0.10% | yes | n/a |
| sg13g2_o21ai_1 | B1 | - | cell_fall | -2.6% | 0.7% | -2.7% | -0.01% | yes | n/a |
| sg13g2_o21ai_1 | B1 | - | fall_transition | +0.9% | 0.2% | +0.9% | +0.03% | yes | n/a |
| sg13g2_o21ai_1 | B1 | !A1&A2 | cell_rise | -4.9% | 1.0% | -4.9% | -0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | !A1&A2 | rise_transition | +1.4% | 0.3% | +1.5% | +0.01% | yes | n/a |
| sg13g2_o21ai_1 | B1 | !A1&A2 | cell_fall | -3.6% | 0.7% | -3.6% | -0.01% | yes | n/a |
| sg13g2_o21ai_1 | B1 | !A1&A2 | fall_transition | +1.0% | 0.2% | +1.0% | +0.03% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | cell_rise | -4.7% | 1.0% | -4.7% | -0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | rise_transition | +1.4% | 0.3% | +1.5% | -0.10% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | cell_fall | -2.6% | 0.7% | -2.7% | -0.01% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | fall_transition | +0.9% | 0.2% | +0.9% | +0.03% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | cell_rise | -4.9% | 1.0% | -4.9% | -0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | rise_transition | +1.4% | 0.3% | +1.4% | +0.01% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | cell_fall | -4.8% | 0.8% | -4.9% | -0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | fall_transition | -0.5% | 0.2% | -0.5% | +0.03% | yes | n/a |
| sg13g2_xor2_1 | A | - | cell_rise | -2.4% | 0.7% | -2.4% | +0.01% | yes | n/a |
| sg13g2_xor2_1 | A | - | rise_transition | -1.3% | 0.5% | -1.4% | +0.09% | yes | n/a |
| sg13g2_xor2_1 | A | - | cell_fall | +3.2% | 0.5% | +3.3% | -0.06% | yes | n/a |
| sg13g2_xor2_1 | A | - | fall_transition | -2.0% | 0.3% | -1.9% | -0.04% | yes | n/a |
| sg13g2_xor2_1 | A | !B | cell_rise | -2.4% | 0.4% | -2.4% | +0.01% | yes | n/a |
| sg13g2_xor2_1 | A | !B | rise_transition | +3.8% | 0.0% | +3.9% | -0.08% | yes | n/a |
| sg13g2_xor2_1 | A | !B | cell_fall | -4.1% | 0.7% | -4.0% | -0.07% | yes | n/a |
| sg13g2_xor2_1 | A | !B | fall_transition | +0.3% | 0.1% | +0.4% | -0.07% | yes | n/a |
| sg13g2_xor2_1 | A | B | cell_rise | -6.0% | 0.8% | -5.9% | -0.13% | grid | n/a |
| sg13g2_xor2_1 | A | B | rise_transition | -1.3% | 0.5% | -1.4% | +0.09% | yes | n/a |
| sg13g2_xor2_1 | A | B | cell_fall | -4.9% | 0.9% | -4.9% | -0.01% | yes | n/a |
| sg13g2_xor2_1 | A | B | fall_transition | -2.0% | 0.3% | -1.9% | -0.04% | yes | n/a |
| sg13g2_xor2_1 | B | - | cell_rise | -1.4% | 0.9% | -1.4% | -0.01% | yes | n/a |
| sg13g2_xor2_1 | B | - | rise_transition | -1.9% | 0.4% | -2.0% | +0.07% | yes | n/a |
| sg13g2_xor2_1 | B | - | cell_fall | -4.0% | 1.2% | -4.0% | -0.01% | yes | n/a |
| sg13g2_xor2_1 | B | - | fall_transition | -4.2% | 0.6% | -4.2% | +0.02% | yes | n/a |
| sg13g2_xor2_1 | B | !A | cell_rise | -1.3% | 0.6% | -1.3% | -0.02% | yes | n/a |
| sg13g2_xor2_1 | B | !A | rise_transition | +2.3% | 0.0% | +2.3% | -0.02% | yes | n/a |
| sg13g2_xor2_1 | B | !A | cell_fall | -3.1% | 0.8% | -3.1% | +0.03% | yes | n/a |
| sg13g2_xor2_1 | B | !A | fall_transition | +1.7% | 0.2% | +1.7% | -0.04% | yes | n/a |
| sg13g2_xor2_1 | B | A | cell_rise | -7.7% | 1.1% | -7.6% | -0.11% | grid | n/a |
| sg13g2_xor2_1 | B | A | rise_transition | -1.9% | 0.4% | -2.0% | +0.07% | yes | n/a |
| sg13g2_xor2_1 | B | A | cell_fall | -5.6% | 1.2% | -5.6% | -0.01% | grid | n/a |
| sg13g2_xor2_1 | B | A | fall_transition | -4.2% | 0.6% | -4.2% | +0.02% | yes | n/a |

## Whole path (tests/cases/chain8.v, all eight cells), OpenSTA vs ngspice; bound 10%

| launch | input transition | load | OpenSTA | ngspice | error |
|---|---|---|---|---|---|
| rise | 80 ps | 20 fF | 587.3 ps | 568.1 ps | +3.4% |
| fall | 80 ps | 20 fF | 607.4 ps | 582.5 ps | +4.3% |
| rise | 400 ps | 100 fF | 683.1 ps | 673.8 ps | +1.4% |
| fall | 400 ps | 100 fF | 674.8 ps | 658.2 ps | +2.5% |

## Planted faults

| fault | planted on | caught | flagged | worst / bound |
|---|---|---|---|---|
| cell_rise/cell_fall swapped | sg13g2_nand2_1 A when '-' | yes | A cell_rise; A cell_fall | 14.7x |
| one table's values x1000 (ps written under time_unit 1ns) | sg13g2_nand2_1 B rise_transition | yes | B rise_transition | 20108.7x |
| capacitive_load_unit (1,ff) with pF numbers | sg13g2_inv_1 (per-cell file) | yes | A cell_rise; A rise_transition; A cell_fall; A fall_transition | 17932.8x |
| timing_sense negative_unate -> positive_unate | sg13g2_nor2_2 B | yes | B timing_sense | sense |
| XN0 (gate A, pull-down) l doubled, re-characterised | sg13g2_nor2_2 XN0 | yes | A cell_rise; A cell_fall; A fall_transition | 4.7x |

Regenerate: `make accuracy` (runs `epric validate`).
