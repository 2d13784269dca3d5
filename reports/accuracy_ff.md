# epric accuracy report (ff)

Held-out points: 6 per timing group, strictly inside grid intervals (seed 20261216), simulated with an independent deck (`heldout.sp`: plain `.tran`/`.meas`, CROSS edges, no sense assumed) and compared with Liberty bilinear interpolation of the written tables (checked against OpenSTA's `report_dcalc` table values in the tests).

- error = liberty/ngspice - 1 at the held-out point; bound 5%.
- grid = the same interpolation of independent ngspice runs at the four surrounding grid nodes, vs the held-out point: the error the kit's own index grid imposes on any NLDM table.
- table = (liberty - grid interpolation)/ngspice: the error of our values; bound 1%.

**Measured reason for a wider bound:** 60 of 132 tables exceed 5% at some held-out point; in every one the excess is the grid's own interpolation error (column grid), while our values are within 0.23% of independent ngspice at the nodes. Such a table passes only when |table| <= 1 % and |error| <= |grid| + 1 % at every point.

Timing sense: 33/33 groups agree with the edge direction ngspice produced.

| cell | related_pin | when | table | worst | median | grid (worst) | table (worst) | ok | vs kit median |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | - | cell_rise | -5.5% | 1.0% | -5.5% | -0.09% | grid | 3.7% |
| sg13g2_a21oi_1 | A1 | - | rise_transition | +4.6% | 0.6% | +4.6% | +0.02% | yes | 1.2% |
| sg13g2_a21oi_1 | A1 | - | cell_fall | -5.3% | 1.1% | -5.3% | +0.02% | grid | 6.7% |
| sg13g2_a21oi_1 | A1 | - | fall_transition | +5.7% | 0.8% | +5.7% | -0.03% | grid | 2.4% |
| sg13g2_a21oi_1 | A2 | - | cell_rise | -4.3% | 1.9% | -4.2% | -0.09% | yes | 3.6% |
| sg13g2_a21oi_1 | A2 | - | rise_transition | +4.5% | 1.1% | +4.5% | +0.03% | yes | 1.4% |
| sg13g2_a21oi_1 | A2 | - | cell_fall | -4.4% | 2.2% | -4.4% | +0.01% | yes | 7.6% |
| sg13g2_a21oi_1 | A2 | - | fall_transition | +5.5% | 1.6% | +5.5% | -0.05% | grid | 1.8% |
| sg13g2_a21oi_1 | B1 | - | cell_rise | -5.7% | 1.0% | -5.8% | +0.01% | grid | 3.5% |
| sg13g2_a21oi_1 | B1 | - | rise_transition | -6.7% | 0.9% | -6.7% | -0.04% | grid | 1.8% |
| sg13g2_a21oi_1 | B1 | - | cell_fall | -17.2% | 2.4% | -17.2% | -0.01% | grid | 7.4% |
| sg13g2_a21oi_1 | B1 | - | fall_transition | +5.0% | 1.8% | +5.0% | +0.06% | yes | 5.2% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | cell_rise | -12.6% | 1.6% | -12.6% | -0.01% | grid | 2.9% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | rise_transition | -5.4% | 1.5% | -5.4% | -0.04% | grid | 2.4% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | cell_fall | -17.8% | 2.4% | -17.8% | +0.02% | grid | 7.5% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | fall_transition | -5.1% | 1.7% | -5.1% | +0.06% | grid | 5.1% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | cell_rise | -9.3% | 1.1% | -9.3% | +0.01% | grid | 2.9% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | rise_transition | -6.2% | 1.0% | -6.2% | -0.04% | grid | 1.8% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | cell_fall | -17.7% | 2.5% | -17.8% | +0.02% | grid | 7.5% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | fall_transition | -5.6% | 1.7% | -5.6% | -0.07% | grid | 5.6% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | cell_rise | -5.7% | 1.0% | -5.8% | +0.01% | grid | 3.5% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | rise_transition | -6.7% | 0.9% | -6.7% | -0.04% | grid | 1.8% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | cell_fall | -17.2% | 2.4% | -17.2% | -0.01% | grid | 7.4% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | fall_transition | +5.0% | 1.8% | +5.0% | +0.06% | yes | 5.2% |
| sg13g2_buf_8 | A | - | cell_rise | -6.9% | 0.9% | -6.9% | +0.05% | grid | 2.3% |
| sg13g2_buf_8 | A | - | rise_transition | +7.3% | 0.8% | +7.5% | -0.21% | grid | 2.0% |
| sg13g2_buf_8 | A | - | cell_fall | -7.1% | 1.1% | -7.1% | +0.02% | grid | 5.2% |
| sg13g2_buf_8 | A | - | fall_transition | +3.3% | 0.6% | +3.4% | -0.17% | yes | 3.9% |
| sg13g2_inv_1 | A | - | cell_rise | -10.1% | 2.5% | -10.1% | -0.02% | grid | 4.0% |
| sg13g2_inv_1 | A | - | rise_transition | +5.1% | 1.1% | +5.2% | +0.04% | grid | 3.3% |
| sg13g2_inv_1 | A | - | cell_fall | -11.1% | 2.7% | -11.1% | -0.02% | grid | 5.5% |
| sg13g2_inv_1 | A | - | fall_transition | +4.9% | 1.1% | +5.0% | +0.05% | yes | 4.6% |
| sg13g2_mux2_1 | A0 | - | cell_rise | -2.4% | 0.7% | -2.4% | +0.05% | yes | 5.2% |
| sg13g2_mux2_1 | A0 | - | rise_transition | +1.8% | 0.2% | +1.8% | +0.06% | yes | 0.9% |
| sg13g2_mux2_1 | A0 | - | cell_fall | -2.4% | 0.6% | -2.4% | -0.04% | yes | 2.0% |
| sg13g2_mux2_1 | A0 | - | fall_transition | +0.4% | 0.2% | +0.3% | +0.09% | yes | 2.0% |
| sg13g2_mux2_1 | A0 | !A1&!S | cell_rise | -2.4% | 0.7% | -2.4% | +0.05% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | rise_transition | +1.3% | 0.1% | +1.3% | +0.05% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | cell_fall | -3.3% | 0.6% | -3.2% | -0.05% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | fall_transition | +0.4% | 0.2% | +0.3% | +0.09% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | cell_rise | -3.3% | 0.7% | -3.3% | +0.04% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | rise_transition | +1.8% | 0.2% | +1.8% | +0.06% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | cell_fall | -2.4% | 0.6% | -2.4% | +0.06% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | fall_transition | +0.3% | 0.2% | +0.2% | +0.08% | yes | n/a |
| sg13g2_mux2_1 | A1 | - | cell_rise | -4.4% | 0.7% | -4.4% | +0.03% | yes | 3.7% |
| sg13g2_mux2_1 | A1 | - | rise_transition | +3.5% | 0.3% | +3.6% | -0.16% | yes | 1.0% |
| sg13g2_mux2_1 | A1 | - | cell_fall | -4.4% | 0.8% | -4.4% | -0.04% | yes | 1.9% |
| sg13g2_mux2_1 | A1 | - | fall_transition | -2.6% | 0.3% | -2.4% | -0.14% | yes | 1.9% |
| sg13g2_mux2_1 | A1 | !A0&S | cell_rise | -4.4% | 0.7% | -4.4% | +0.04% | yes | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | rise_transition | +4.1% | 0.2% | +4.2% | -0.23% | yes | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | cell_fall | -6.1% | 0.8% | -6.1% | -0.05% | grid | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | fall_transition | -2.6% | 0.3% | -2.4% | -0.14% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | cell_rise | -6.2% | 0.7% | -6.2% | +0.02% | grid | n/a |
| sg13g2_mux2_1 | A1 | A0&S | rise_transition | +3.5% | 0.3% | +3.6% | -0.16% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | cell_fall | -4.4% | 0.7% | -4.4% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | fall_transition | -1.4% | 0.2% | -1.2% | -0.16% | yes | n/a |
| sg13g2_mux2_1 | S | - | cell_rise | -2.3% | 1.3% | -2.3% | -0.04% | yes | 4.9% |
| sg13g2_mux2_1 | S | - | rise_transition | +1.0% | 0.1% | +1.0% | -0.05% | yes | 0.9% |
| sg13g2_mux2_1 | S | - | cell_fall | -2.6% | 1.3% | -2.6% | +0.04% | yes | 5.8% |
| sg13g2_mux2_1 | S | - | fall_transition | +0.4% | 0.1% | +0.4% | +0.04% | yes | 2.0% |
| sg13g2_mux2_1 | S | !A0&A1 | cell_rise | -1.8% | 0.6% | -1.9% | -0.02% | yes | 3.6% |
| sg13g2_mux2_1 | S | !A0&A1 | rise_transition | +0.9% | 0.1% | +1.0% | -0.04% | yes | 0.9% |
| sg13g2_mux2_1 | S | !A0&A1 | cell_fall | -2.1% | 0.5% | -2.1% | +0.04% | yes | 1.2% |
| sg13g2_mux2_1 | S | !A0&A1 | fall_transition | +0.4% | 0.1% | +0.4% | +0.04% | yes | 2.0% |
| sg13g2_mux2_1 | S | A0&!A1 | cell_rise | -2.3% | 1.3% | -2.3% | -0.13% | yes | 1.2% |
| sg13g2_mux2_1 | S | A0&!A1 | rise_transition | +0.6% | 0.0% | +0.7% | -0.04% | yes | 1.1% |
| sg13g2_mux2_1 | S | A0&!A1 | cell_fall | -2.6% | 1.3% | -2.6% | +0.08% | yes | 0.6% |
| sg13g2_mux2_1 | S | A0&!A1 | fall_transition | -0.4% | 0.1% | -0.4% | -0.03% | yes | 2.2% |
| sg13g2_nand2_1 | A | - | cell_rise | -12.7% | 2.0% | -12.7% | -0.01% | grid | 4.8% |
| sg13g2_nand2_1 | A | - | rise_transition | -12.6% | 1.6% | -12.6% | -0.04% | grid | 3.0% |
| sg13g2_nand2_1 | A | - | cell_fall | -10.6% | 1.3% | -10.6% | +0.01% | grid | 6.6% |
| sg13g2_nand2_1 | A | - | fall_transition | -11.5% | 1.1% | -11.5% | +0.02% | grid | 2.6% |
| sg13g2_nand2_1 | B | - | cell_rise | -8.6% | 1.2% | -8.6% | -0.02% | grid | 5.1% |
| sg13g2_nand2_1 | B | - | rise_transition | +3.0% | 1.4% | +3.0% | +0.03% | yes | 2.8% |
| sg13g2_nand2_1 | B | - | cell_fall | -5.0% | 1.0% | -5.0% | -0.01% | yes | 7.9% |
| sg13g2_nand2_1 | B | - | fall_transition | +4.5% | 0.7% | +4.5% | +0.02% | yes | 2.2% |
| sg13g2_nor2_2 | A | - | cell_rise | -9.6% | 1.3% | -9.5% | -0.10% | grid | 3.1% |
| sg13g2_nor2_2 | A | - | rise_transition | +2.4% | 1.0% | +2.3% | +0.05% | yes | 3.0% |
| sg13g2_nor2_2 | A | - | cell_fall | -15.0% | 1.9% | -15.0% | +0.05% | grid | 5.8% |
| sg13g2_nor2_2 | A | - | fall_transition | -5.2% | 1.1% | -5.1% | -0.13% | grid | 6.1% |
| sg13g2_nor2_2 | B | - | cell_rise | -10.3% | 2.4% | -10.3% | -0.01% | grid | 3.6% |
| sg13g2_nor2_2 | B | - | rise_transition | -3.3% | 1.5% | -3.3% | +0.04% | yes | 3.1% |
| sg13g2_nor2_2 | B | - | cell_fall | -15.0% | 2.8% | -15.0% | -0.03% | grid | 6.1% |
| sg13g2_nor2_2 | B | - | fall_transition | -11.3% | 4.4% | -11.2% | +0.13% | grid | 6.2% |
| sg13g2_o21ai_1 | A1 | - | cell_rise | -2.3% | 0.4% | -2.3% | -0.04% | yes | 4.0% |
| sg13g2_o21ai_1 | A1 | - | rise_transition | -1.7% | 0.6% | -1.7% | +0.01% | yes | 0.7% |
| sg13g2_o21ai_1 | A1 | - | cell_fall | -2.6% | 1.0% | -2.6% | -0.01% | yes | 7.9% |
| sg13g2_o21ai_1 | A1 | - | fall_transition | -3.7% | 0.5% | -3.7% | +0.02% | yes | 2.3% |
| sg13g2_o21ai_1 | A2 | - | cell_rise | -6.9% | 1.2% | -6.9% | -0.01% | grid | 3.4% |
| sg13g2_o21ai_1 | A2 | - | rise_transition | -12.1% | 1.1% | -12.1% | -0.02% | grid | 1.1% |
| sg13g2_o21ai_1 | A2 | - | cell_fall | -8.8% | 2.3% | -8.8% | +0.01% | grid | 7.5% |
| sg13g2_o21ai_1 | A2 | - | fall_transition | +5.8% | 0.8% | +5.8% | -0.04% | grid | 1.9% |
| sg13g2_o21ai_1 | B1 | - | cell_rise | -6.1% | 1.3% | -6.1% | -0.02% | grid | 6.3% |
| sg13g2_o21ai_1 | B1 | - | rise_transition | +4.6% | 0.5% | +4.7% | -0.09% | yes | 5.4% |
| sg13g2_o21ai_1 | B1 | - | cell_fall | -2.9% | 1.1% | -2.9% | -0.02% | yes | 11.3% |
| sg13g2_o21ai_1 | B1 | - | fall_transition | +3.7% | 0.3% | +3.7% | +0.02% | yes | 3.6% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | cell_rise | -6.4% | 1.3% | -6.5% | -0.02% | grid | 4.0% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | rise_transition | +3.7% | 0.5% | +3.8% | +0.02% | yes | 2.8% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | cell_fall | -5.0% | 1.2% | -5.0% | -0.01% | grid | 6.6% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | fall_transition | +3.5% | 0.2% | +3.5% | +0.02% | yes | 2.9% |
| sg13g2_o21ai_1 | B1 | A1&!A2 | cell_rise | -6.1% | 1.3% | -6.1% | -0.02% | grid | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | rise_transition | +4.6% | 0.5% | +4.7% | -0.09% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | cell_fall | -2.9% | 1.1% | -2.9% | -0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | fall_transition | +3.7% | 0.3% | +3.7% | +0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | cell_rise | -6.4% | 1.3% | -6.4% | -0.02% | grid | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | rise_transition | +3.7% | 0.5% | +3.7% | +0.03% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | cell_fall | -6.7% | 1.5% | -6.7% | -0.02% | grid | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | fall_transition | +3.1% | 0.7% | +3.1% | +0.04% | yes | n/a |
| sg13g2_xor2_1 | A | - | cell_rise | -2.8% | 1.7% | -2.8% | -0.03% | yes | 5.7% |
| sg13g2_xor2_1 | A | - | rise_transition | -8.2% | 0.5% | -8.2% | +0.04% | grid | 1.6% |
| sg13g2_xor2_1 | A | - | cell_fall | +3.8% | 2.0% | +3.8% | -0.04% | yes | 7.6% |
| sg13g2_xor2_1 | A | - | fall_transition | -10.4% | 0.6% | -10.4% | -0.04% | grid | 1.8% |
| sg13g2_xor2_1 | A | !B | cell_rise | -2.8% | 0.4% | -2.8% | -0.03% | yes | 2.0% |
| sg13g2_xor2_1 | A | !B | rise_transition | +5.2% | 0.0% | +5.3% | -0.13% | grid | 0.6% |
| sg13g2_xor2_1 | A | !B | cell_fall | -4.9% | 0.6% | -4.8% | -0.06% | yes | 0.8% |
| sg13g2_xor2_1 | A | !B | fall_transition | -2.6% | 0.2% | -2.5% | -0.12% | yes | 1.7% |
| sg13g2_xor2_1 | A | B | cell_rise | -8.7% | 1.7% | -8.6% | -0.09% | grid | 2.4% |
| sg13g2_xor2_1 | A | B | rise_transition | -8.2% | 0.5% | -8.2% | +0.04% | grid | 1.6% |
| sg13g2_xor2_1 | A | B | cell_fall | -9.5% | 2.0% | -9.5% | +0.01% | grid | 7.2% |
| sg13g2_xor2_1 | A | B | fall_transition | -10.4% | 0.6% | -10.4% | -0.04% | grid | 1.8% |
| sg13g2_xor2_1 | B | - | cell_rise | +4.3% | 1.7% | +4.3% | -0.03% | yes | 5.6% |
| sg13g2_xor2_1 | B | - | rise_transition | -7.9% | 1.5% | -8.0% | +0.04% | grid | 1.5% |
| sg13g2_xor2_1 | B | - | cell_fall | -3.2% | 1.6% | -3.2% | -0.01% | yes | 7.0% |
| sg13g2_xor2_1 | B | - | fall_transition | -12.2% | 2.1% | -12.2% | +0.02% | grid | 2.4% |
| sg13g2_xor2_1 | B | !A | cell_rise | -2.1% | 0.8% | -2.1% | -0.02% | yes | 1.0% |
| sg13g2_xor2_1 | B | !A | rise_transition | +2.3% | 0.0% | +2.3% | -0.03% | yes | 1.2% |
| sg13g2_xor2_1 | B | !A | cell_fall | -4.1% | 0.9% | -4.1% | +0.11% | yes | 1.4% |
| sg13g2_xor2_1 | B | !A | fall_transition | +1.0% | 0.3% | +1.0% | +0.07% | yes | 1.7% |
| sg13g2_xor2_1 | B | A | cell_rise | -7.1% | 1.8% | -7.0% | -0.08% | grid | 1.9% |
| sg13g2_xor2_1 | B | A | rise_transition | -7.9% | 1.5% | -8.0% | +0.04% | grid | 1.2% |
| sg13g2_xor2_1 | B | A | cell_fall | -7.4% | 2.4% | -7.4% | +0.01% | grid | 6.8% |
| sg13g2_xor2_1 | B | A | fall_transition | -12.2% | 2.1% | -12.2% | +0.02% | grid | 2.4% |

## Whole path (tests/cases/chain8.v, all eight cells), OpenSTA vs ngspice; bound 10%

| launch | input transition | load | OpenSTA | ngspice | error |
|---|---|---|---|---|---|
| rise | 80 ps | 20 fF | 418.0 ps | 395.6 ps | +5.7% |
| fall | 80 ps | 20 fF | 426.2 ps | 404.0 ps | +5.5% |
| rise | 400 ps | 100 fF | 479.9 ps | 458.8 ps | +4.6% |
| fall | 400 ps | 100 fF | 479.4 ps | 456.0 ps | +5.1% |

## Planted faults

| fault | planted on | caught | flagged | worst / bound |
|---|---|---|---|---|
| cell_rise/cell_fall swapped | sg13g2_o21ai_1 A2 when '-' | yes | A2 cell_rise; A2 cell_fall | 11.1x |
| one table's values x1000 (ps written under time_unit 1ns) | sg13g2_nand2_1 B rise_transition | yes | B rise_transition | 20570.5x |
| capacitive_load_unit (1,ff) with pF numbers | sg13g2_inv_1 (per-cell file) | yes | A cell_rise; A rise_transition; A cell_fall; A fall_transition | 16271.5x |
| timing_sense negative_unate -> positive_unate | sg13g2_nor2_2 B | yes | B timing_sense | sense |
| XN0 (gate A, pull-down) l doubled, re-characterised | sg13g2_nor2_2 XN0 | yes | A cell_rise; A rise_transition; A cell_fall; A fall_transition | 6.6x |

Regenerate: `make accuracy` (runs `epric validate`).
