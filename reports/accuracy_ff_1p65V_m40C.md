# epric accuracy report (ff_1p65V_m40C)

Held-out points: 6 per timing group, strictly inside grid intervals (seed 20261216), simulated with an independent deck (`heldout.sp`: plain `.tran`/`.meas`, CROSS edges, no sense assumed) and compared with Liberty bilinear interpolation of the written tables (checked against OpenSTA's `report_dcalc` table values in the tests).

- error = liberty/ngspice - 1 at the held-out point; bound 5%.
- grid = the same interpolation of independent ngspice runs at the four surrounding grid nodes, vs the held-out point: the error the kit's own index grid imposes on any NLDM table.
- table = (liberty - grid interpolation)/ngspice: the error of our values; bound 1%.

**Measured reason for a wider bound:** 59 of 132 tables exceed 5% at some held-out point; in every one the excess is the grid's own interpolation error (column grid), while our values are within 0.40% of independent ngspice at the nodes. Such a table passes only when |table| <= 1 % and |error| <= |grid| + 1 % at every point.

Timing sense: 33/33 groups agree with the edge direction ngspice produced.

| cell | related_pin | when | table | worst | median | grid (worst) | table (worst) | ok | vs kit median |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | - | cell_rise | -7.3% | 0.8% | -7.2% | -0.06% | grid | 6.7% |
| sg13g2_a21oi_1 | A1 | - | rise_transition | +2.4% | 0.7% | +2.4% | +0.03% | yes | 1.5% |
| sg13g2_a21oi_1 | A1 | - | cell_fall | -7.4% | 1.1% | -7.5% | +0.02% | grid | 11.0% |
| sg13g2_a21oi_1 | A1 | - | fall_transition | +2.9% | 1.0% | +2.9% | -0.06% | yes | 3.5% |
| sg13g2_a21oi_1 | A2 | - | cell_rise | -5.8% | 1.7% | -5.8% | -0.06% | grid | 6.6% |
| sg13g2_a21oi_1 | A2 | - | rise_transition | +3.8% | 0.8% | +3.8% | +0.02% | yes | 2.0% |
| sg13g2_a21oi_1 | A2 | - | cell_fall | -6.6% | 2.0% | -6.6% | +0.01% | grid | 12.7% |
| sg13g2_a21oi_1 | A2 | - | fall_transition | +4.5% | 0.9% | +4.5% | -0.06% | yes | 2.5% |
| sg13g2_a21oi_1 | B1 | - | cell_rise | -7.6% | 1.3% | -7.6% | +0.01% | grid | 6.8% |
| sg13g2_a21oi_1 | B1 | - | rise_transition | -4.6% | 1.3% | -4.5% | -0.07% | yes | 2.8% |
| sg13g2_a21oi_1 | B1 | - | cell_fall | -18.3% | 2.6% | -18.3% | +0.03% | grid | 18.2% |
| sg13g2_a21oi_1 | B1 | - | fall_transition | -7.0% | 2.2% | -7.0% | +0.10% | grid | 7.7% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | cell_rise | -14.2% | 1.9% | -14.3% | +0.02% | grid | 7.2% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | rise_transition | -4.4% | 2.1% | -4.4% | -0.09% | yes | 3.5% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | cell_fall | -18.8% | 2.6% | -18.8% | +0.02% | grid | 15.9% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | fall_transition | -11.2% | 3.1% | -11.2% | -0.11% | grid | 5.6% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | cell_rise | -10.9% | 1.4% | -10.9% | +0.02% | grid | 7.1% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | rise_transition | -4.3% | 1.0% | -4.3% | -0.05% | yes | 2.5% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | cell_fall | -19.8% | 2.7% | -19.9% | +0.03% | grid | 15.9% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | fall_transition | -11.6% | 3.1% | -11.6% | -0.11% | grid | 5.6% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | cell_rise | -7.6% | 1.3% | -7.6% | +0.01% | grid | 6.8% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | rise_transition | -4.6% | 1.3% | -4.5% | -0.07% | yes | 2.8% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | cell_fall | -18.3% | 2.6% | -18.3% | +0.03% | grid | 15.9% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | fall_transition | -7.0% | 2.2% | -7.0% | +0.10% | grid | 5.5% |
| sg13g2_buf_8 | A | - | cell_rise | -7.3% | 1.3% | -7.3% | +0.07% | grid | 3.0% |
| sg13g2_buf_8 | A | - | rise_transition | +4.9% | 0.4% | +5.2% | -0.29% | yes | 2.4% |
| sg13g2_buf_8 | A | - | cell_fall | -7.9% | 1.2% | -7.9% | +0.04% | grid | 3.0% |
| sg13g2_buf_8 | A | - | fall_transition | +2.3% | 0.6% | +2.7% | -0.31% | yes | 4.0% |
| sg13g2_inv_1 | A | - | cell_rise | -12.2% | 2.5% | -12.2% | -0.01% | grid | 6.6% |
| sg13g2_inv_1 | A | - | rise_transition | -2.6% | 2.0% | -2.6% | +0.07% | yes | 3.4% |
| sg13g2_inv_1 | A | - | cell_fall | -12.7% | 2.4% | -12.7% | -0.02% | grid | 16.4% |
| sg13g2_inv_1 | A | - | fall_transition | +2.1% | 1.7% | +2.2% | +0.09% | yes | 5.3% |
| sg13g2_mux2_1 | A0 | - | cell_rise | -3.2% | 0.9% | -3.2% | +0.05% | yes | 9.6% |
| sg13g2_mux2_1 | A0 | - | rise_transition | +1.7% | 0.3% | +1.7% | +0.10% | yes | 1.5% |
| sg13g2_mux2_1 | A0 | - | cell_fall | -3.0% | 0.7% | -3.0% | -0.03% | yes | 4.9% |
| sg13g2_mux2_1 | A0 | - | fall_transition | +0.5% | 0.2% | +0.4% | +0.12% | yes | 2.1% |
| sg13g2_mux2_1 | A0 | !A1&!S | cell_rise | -3.2% | 0.9% | -3.2% | +0.06% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | rise_transition | +1.4% | 0.3% | +1.4% | +0.10% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | cell_fall | -3.5% | 0.8% | -3.5% | -0.04% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | fall_transition | +0.5% | 0.2% | +0.4% | +0.12% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | cell_rise | -3.7% | 1.0% | -3.7% | +0.05% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | rise_transition | +1.7% | 0.3% | +1.7% | +0.10% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | cell_fall | -3.0% | 0.7% | -3.0% | +0.03% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | fall_transition | +0.4% | 0.3% | +0.3% | +0.14% | yes | n/a |
| sg13g2_mux2_1 | A1 | - | cell_rise | -5.5% | 0.7% | -5.5% | +0.05% | grid | 8.8% |
| sg13g2_mux2_1 | A1 | - | rise_transition | +2.8% | 0.3% | +2.9% | -0.16% | yes | 1.5% |
| sg13g2_mux2_1 | A1 | - | cell_fall | -5.0% | 0.7% | -5.0% | -0.01% | yes | 4.5% |
| sg13g2_mux2_1 | A1 | - | fall_transition | -2.2% | 0.3% | -2.0% | -0.25% | yes | 2.1% |
| sg13g2_mux2_1 | A1 | !A0&S | cell_rise | -5.5% | 0.7% | -5.5% | +0.05% | grid | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | rise_transition | +2.4% | 0.3% | +2.8% | -0.40% | yes | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | cell_fall | -6.1% | 0.7% | -6.0% | -0.04% | grid | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | fall_transition | -2.2% | 0.3% | -2.0% | -0.25% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | cell_rise | -6.6% | 0.8% | -6.6% | +0.04% | grid | n/a |
| sg13g2_mux2_1 | A1 | A0&S | rise_transition | +2.8% | 0.3% | +2.9% | -0.16% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | cell_fall | -5.0% | 0.6% | -5.0% | +0.03% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | fall_transition | -1.3% | 0.3% | -1.1% | -0.31% | yes | n/a |
| sg13g2_mux2_1 | S | - | cell_rise | -2.4% | 1.4% | -2.4% | +0.07% | yes | 10.9% |
| sg13g2_mux2_1 | S | - | rise_transition | +1.1% | 0.2% | +1.2% | -0.05% | yes | 1.3% |
| sg13g2_mux2_1 | S | - | cell_fall | -2.5% | 1.2% | -2.5% | +0.13% | yes | 5.8% |
| sg13g2_mux2_1 | S | - | fall_transition | +0.7% | 0.2% | +0.6% | +0.09% | yes | 1.6% |
| sg13g2_mux2_1 | S | !A0&A1 | cell_rise | -2.4% | 0.9% | -2.4% | +0.07% | yes | 8.2% |
| sg13g2_mux2_1 | S | !A0&A1 | rise_transition | +1.1% | 0.1% | +1.1% | -0.05% | yes | 1.3% |
| sg13g2_mux2_1 | S | !A0&A1 | cell_fall | -2.4% | 0.7% | -2.4% | -0.02% | yes | 3.7% |
| sg13g2_mux2_1 | S | !A0&A1 | fall_transition | +0.6% | 0.2% | +0.6% | +0.09% | yes | 1.6% |
| sg13g2_mux2_1 | S | A0&!A1 | cell_rise | -2.4% | 1.4% | -2.4% | -0.10% | yes | 0.6% |
| sg13g2_mux2_1 | S | A0&!A1 | rise_transition | +0.6% | 0.1% | +0.6% | -0.06% | yes | 1.2% |
| sg13g2_mux2_1 | S | A0&!A1 | cell_fall | -2.5% | 1.2% | -2.5% | +0.13% | yes | 4.2% |
| sg13g2_mux2_1 | S | A0&!A1 | fall_transition | -0.4% | 0.1% | -0.4% | +0.06% | yes | 2.2% |
| sg13g2_nand2_1 | A | - | cell_rise | -15.0% | 2.0% | -15.0% | -0.01% | grid | 8.2% |
| sg13g2_nand2_1 | A | - | rise_transition | -8.2% | 1.6% | -8.2% | +0.06% | grid | 3.4% |
| sg13g2_nand2_1 | A | - | cell_fall | -9.2% | 1.5% | -9.2% | +0.02% | grid | 13.7% |
| sg13g2_nand2_1 | A | - | fall_transition | -7.9% | 1.1% | -7.9% | -0.05% | grid | 3.6% |
| sg13g2_nand2_1 | B | - | cell_rise | -10.4% | 1.2% | -10.4% | -0.02% | grid | 8.5% |
| sg13g2_nand2_1 | B | - | rise_transition | -2.5% | 1.2% | -2.5% | +0.07% | yes | 3.3% |
| sg13g2_nand2_1 | B | - | cell_fall | -6.3% | 1.1% | -6.3% | +0.01% | grid | 15.2% |
| sg13g2_nand2_1 | B | - | fall_transition | +2.7% | 0.9% | +2.7% | +0.04% | yes | 3.6% |
| sg13g2_nor2_2 | A | - | cell_rise | -9.6% | 1.4% | -9.5% | -0.06% | grid | 4.7% |
| sg13g2_nor2_2 | A | - | rise_transition | -3.8% | 0.5% | -3.7% | -0.09% | yes | 2.9% |
| sg13g2_nor2_2 | A | - | cell_fall | -14.6% | 1.9% | -14.6% | +0.05% | grid | 14.9% |
| sg13g2_nor2_2 | A | - | fall_transition | -10.0% | 1.6% | -9.7% | -0.25% | grid | 8.8% |
| sg13g2_nor2_2 | B | - | cell_rise | -10.0% | 2.0% | -10.0% | +0.02% | grid | 5.5% |
| sg13g2_nor2_2 | B | - | rise_transition | -6.6% | 2.1% | -6.6% | -0.07% | grid | 3.9% |
| sg13g2_nor2_2 | B | - | cell_fall | -13.1% | 3.0% | -13.1% | -0.04% | grid | 15.3% |
| sg13g2_nor2_2 | B | - | fall_transition | -10.4% | 3.7% | -10.4% | +0.17% | grid | 8.0% |
| sg13g2_o21ai_1 | A1 | - | cell_rise | -1.8% | 0.6% | -1.8% | -0.03% | yes | 7.6% |
| sg13g2_o21ai_1 | A1 | - | rise_transition | +2.6% | 0.4% | +2.6% | +0.02% | yes | 1.1% |
| sg13g2_o21ai_1 | A1 | - | cell_fall | -3.8% | 1.2% | -3.8% | -0.01% | yes | 11.8% |
| sg13g2_o21ai_1 | A1 | - | fall_transition | +3.7% | 0.9% | +3.8% | +0.04% | yes | 2.9% |
| sg13g2_o21ai_1 | A2 | - | cell_rise | -5.1% | 1.4% | -5.1% | -0.01% | grid | 7.5% |
| sg13g2_o21ai_1 | A2 | - | rise_transition | -8.7% | 0.6% | -8.6% | -0.03% | grid | 1.8% |
| sg13g2_o21ai_1 | A2 | - | cell_fall | -15.6% | 2.3% | -15.6% | +0.01% | grid | 12.0% |
| sg13g2_o21ai_1 | A2 | - | fall_transition | -8.2% | 0.8% | -8.2% | -0.04% | grid | 2.1% |
| sg13g2_o21ai_1 | B1 | - | cell_rise | -7.3% | 1.1% | -7.3% | -0.03% | grid | 11.6% |
| sg13g2_o21ai_1 | B1 | - | rise_transition | +2.8% | 1.2% | +2.9% | -0.04% | yes | 8.5% |
| sg13g2_o21ai_1 | B1 | - | cell_fall | -4.1% | 1.0% | -4.1% | -0.01% | yes | 15.9% |
| sg13g2_o21ai_1 | B1 | - | fall_transition | +2.6% | 0.6% | +2.7% | +0.03% | yes | 4.8% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | cell_rise | -7.8% | 1.1% | -7.8% | -0.02% | grid | 8.5% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | rise_transition | -2.5% | 1.0% | -2.5% | +0.03% | yes | 3.5% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | cell_fall | -6.0% | 1.0% | -6.0% | -0.01% | grid | 13.2% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | fall_transition | +1.9% | 0.7% | +2.0% | +0.03% | yes | 3.7% |
| sg13g2_o21ai_1 | B1 | A1&!A2 | cell_rise | -7.3% | 1.1% | -7.3% | -0.03% | grid | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | rise_transition | +2.8% | 1.2% | +2.9% | -0.04% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | cell_fall | -4.1% | 1.0% | -4.1% | -0.01% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | fall_transition | +2.6% | 0.6% | +2.7% | +0.03% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | cell_rise | -7.6% | 1.1% | -7.6% | -0.02% | grid | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | rise_transition | -2.4% | 0.9% | -2.4% | +0.04% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | cell_fall | -7.7% | 1.1% | -7.7% | -0.02% | grid | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | fall_transition | -1.9% | 0.8% | -2.0% | +0.05% | yes | n/a |
| sg13g2_xor2_1 | A | - | cell_rise | -3.5% | 2.0% | -3.5% | -0.04% | yes | 7.0% |
| sg13g2_xor2_1 | A | - | rise_transition | -6.9% | 0.8% | -6.9% | +0.03% | grid | 2.0% |
| sg13g2_xor2_1 | A | - | cell_fall | +5.7% | 2.3% | +5.7% | -0.03% | grid | 15.0% |
| sg13g2_xor2_1 | A | - | fall_transition | -5.8% | 0.9% | -5.8% | -0.05% | grid | 2.6% |
| sg13g2_xor2_1 | A | !B | cell_rise | -3.5% | 0.3% | -3.5% | -0.03% | yes | 5.1% |
| sg13g2_xor2_1 | A | !B | rise_transition | +3.9% | 0.0% | +4.1% | -0.26% | yes | 0.8% |
| sg13g2_xor2_1 | A | !B | cell_fall | -6.0% | 0.6% | -5.9% | -0.05% | grid | 3.0% |
| sg13g2_xor2_1 | A | !B | fall_transition | -2.9% | 0.2% | -2.6% | -0.28% | yes | 1.3% |
| sg13g2_xor2_1 | A | B | cell_rise | -6.6% | 2.1% | -6.6% | -0.06% | grid | 6.4% |
| sg13g2_xor2_1 | A | B | rise_transition | -6.9% | 0.8% | -6.9% | +0.03% | grid | 2.0% |
| sg13g2_xor2_1 | A | B | cell_fall | -7.9% | 2.3% | -7.9% | +0.02% | grid | 12.3% |
| sg13g2_xor2_1 | A | B | fall_transition | -5.8% | 0.9% | -5.8% | -0.05% | grid | 2.6% |
| sg13g2_xor2_1 | B | - | cell_rise | +3.3% | 1.6% | +3.3% | -0.01% | yes | 7.4% |
| sg13g2_xor2_1 | B | - | rise_transition | +4.0% | 1.4% | +4.0% | +0.02% | yes | 2.4% |
| sg13g2_xor2_1 | B | - | cell_fall | +3.0% | 1.8% | +3.0% | -0.01% | yes | 13.6% |
| sg13g2_xor2_1 | B | - | fall_transition | -6.6% | 1.7% | -6.6% | -0.05% | grid | 3.4% |
| sg13g2_xor2_1 | B | !A | cell_rise | -2.3% | 1.0% | -2.3% | +0.04% | yes | 3.3% |
| sg13g2_xor2_1 | B | !A | rise_transition | +2.3% | 0.3% | +2.3% | -0.04% | yes | 1.7% |
| sg13g2_xor2_1 | B | !A | cell_fall | -4.7% | 1.3% | -4.7% | +0.04% | yes | 2.9% |
| sg13g2_xor2_1 | B | !A | fall_transition | +0.8% | 0.5% | +0.9% | +0.13% | yes | 1.6% |
| sg13g2_xor2_1 | B | A | cell_rise | -6.0% | 1.6% | -6.0% | -0.06% | grid | 6.5% |
| sg13g2_xor2_1 | B | A | rise_transition | -3.8% | 1.4% | -3.8% | +0.02% | yes | 1.5% |
| sg13g2_xor2_1 | B | A | cell_fall | -6.3% | 1.9% | -6.3% | +0.01% | grid | 11.0% |
| sg13g2_xor2_1 | B | A | fall_transition | -6.6% | 1.7% | -6.6% | -0.05% | grid | 3.4% |

## Whole path (tests/cases/chain8.v, all eight cells), OpenSTA vs ngspice; bound 10%

| launch | input transition | load | OpenSTA | ngspice | error |
|---|---|---|---|---|---|
| rise | 80 ps | 20 fF | 297.7 ps | 278.0 ps | +7.1% |
| fall | 80 ps | 20 fF | 301.2 ps | 283.0 ps | +6.5% |
| rise | 400 ps | 100 fF | 340.5 ps | 326.6 ps | +4.3% |
| fall | 400 ps | 100 fF | 342.6 ps | 324.9 ps | +5.4% |

## Planted faults

| fault | planted on | caught | flagged | worst / bound |
|---|---|---|---|---|
| cell_rise/cell_fall swapped | sg13g2_a21oi_1 B1 when 'A1&!A2' | yes | B1 A1&!A2 cell_rise; B1 A1&!A2 cell_fall | 20.4x |
| one table's values x1000 (ps written under time_unit 1ns) | sg13g2_nand2_1 B rise_transition | yes | B rise_transition | 20275.4x |
| capacitive_load_unit (1,ff) with pF numbers | sg13g2_inv_1 (per-cell file) | yes | A cell_rise; A rise_transition; A cell_fall; A fall_transition | 14817.9x |
| timing_sense negative_unate -> positive_unate | sg13g2_nor2_2 B | yes | B timing_sense | sense |
| XN0 (gate A, pull-down) l doubled, re-characterised | sg13g2_nor2_2 XN0 | yes | A cell_rise; A rise_transition; A cell_fall; A fall_transition | 5.9x |

Regenerate: `make accuracy` (runs `epric validate`).
