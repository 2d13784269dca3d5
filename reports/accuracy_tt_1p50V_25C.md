# epric accuracy report (tt_1p50V_25C)

Held-out points: 6 per timing group, strictly inside grid intervals (seed 20261216), simulated with an independent deck (`heldout.sp`: plain `.tran`/`.meas`, CROSS edges, no sense assumed) and compared with Liberty bilinear interpolation of the written tables (checked against OpenSTA's `report_dcalc` table values in the tests).

- error = liberty/ngspice - 1 at the held-out point; bound 5%.
- grid = the same interpolation of independent ngspice runs at the four surrounding grid nodes, vs the held-out point: the error the kit's own index grid imposes on any NLDM table.
- table = (liberty - grid interpolation)/ngspice: the error of our values; bound 1%.

**Measured reason for a wider bound:** 41 of 132 tables exceed 5% at some held-out point; in every one the excess is the grid's own interpolation error (column grid), while our values are within 0.38% of independent ngspice at the nodes. Such a table passes only when |table| <= 1 % and |error| <= |grid| + 1 % at every point.

Timing sense: 33/33 groups agree with the edge direction ngspice produced.

| cell | related_pin | when | table | worst | median | grid (worst) | table (worst) | ok | vs kit median |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | - | cell_rise | -4.0% | 0.6% | -3.9% | -0.10% | yes | 0.6% |
| sg13g2_a21oi_1 | A1 | - | rise_transition | +2.1% | 0.3% | +2.1% | +0.02% | yes | 0.8% |
| sg13g2_a21oi_1 | A1 | - | cell_fall | -5.8% | 1.1% | -5.8% | -0.01% | grid | 0.4% |
| sg13g2_a21oi_1 | A1 | - | fall_transition | -1.2% | 0.5% | -1.2% | -0.04% | yes | 0.8% |
| sg13g2_a21oi_1 | A2 | - | cell_rise | -3.5% | 0.9% | -3.4% | -0.09% | yes | 0.7% |
| sg13g2_a21oi_1 | A2 | - | rise_transition | +1.9% | 0.3% | +1.9% | +0.02% | yes | 0.9% |
| sg13g2_a21oi_1 | A2 | - | cell_fall | -4.8% | 1.3% | -4.8% | -0.01% | yes | 0.6% |
| sg13g2_a21oi_1 | A2 | - | fall_transition | +1.2% | 0.3% | +1.3% | -0.03% | yes | 0.7% |
| sg13g2_a21oi_1 | B1 | - | cell_rise | -7.3% | 0.8% | -7.3% | -0.01% | grid | 0.8% |
| sg13g2_a21oi_1 | B1 | - | rise_transition | -7.0% | 0.6% | -7.0% | -0.03% | grid | 1.0% |
| sg13g2_a21oi_1 | B1 | - | cell_fall | -15.6% | 2.0% | -15.6% | -0.03% | grid | 0.9% |
| sg13g2_a21oi_1 | B1 | - | fall_transition | -5.0% | 0.9% | -5.0% | +0.05% | grid | 1.4% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | cell_rise | -11.3% | 1.1% | -11.3% | -0.01% | grid | 0.9% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | rise_transition | -8.2% | 0.8% | -8.2% | -0.05% | grid | 1.2% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | cell_fall | -16.9% | 2.0% | -16.9% | +0.02% | grid | 0.9% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | fall_transition | -9.5% | 0.9% | -9.5% | -0.07% | grid | 1.9% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | cell_rise | -10.1% | 0.8% | -10.1% | -0.01% | grid | 0.6% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | rise_transition | -7.7% | 0.6% | -7.7% | -0.03% | grid | 0.8% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | cell_fall | -19.0% | 2.1% | -19.0% | +0.02% | grid | 0.8% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | fall_transition | -9.9% | 0.9% | -9.9% | -0.08% | grid | 2.0% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | cell_rise | -7.3% | 0.8% | -7.3% | -0.01% | grid | 0.8% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | rise_transition | -7.0% | 0.6% | -7.0% | -0.03% | grid | 1.0% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | cell_fall | -15.4% | 2.0% | -15.4% | -0.03% | grid | 0.8% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | fall_transition | -5.0% | 0.9% | -5.0% | +0.05% | grid | 1.4% |
| sg13g2_buf_8 | A | - | cell_rise | -5.7% | 1.0% | -5.7% | +0.04% | grid | 5.2% |
| sg13g2_buf_8 | A | - | rise_transition | +5.5% | 0.7% | +5.7% | -0.38% | grid | 2.3% |
| sg13g2_buf_8 | A | - | cell_fall | -6.7% | 1.1% | -6.7% | +0.02% | grid | 6.5% |
| sg13g2_buf_8 | A | - | fall_transition | +0.9% | 0.5% | +1.1% | -0.15% | yes | 4.0% |
| sg13g2_inv_1 | A | - | cell_rise | -8.0% | 1.5% | -8.0% | -0.01% | grid | 0.7% |
| sg13g2_inv_1 | A | - | rise_transition | +1.8% | 0.6% | +1.8% | -0.03% | yes | 0.8% |
| sg13g2_inv_1 | A | - | cell_fall | -9.8% | 1.5% | -9.8% | -0.02% | grid | 0.5% |
| sg13g2_inv_1 | A | - | fall_transition | -1.1% | 0.7% | -1.0% | +0.05% | yes | 1.7% |
| sg13g2_mux2_1 | A0 | - | cell_rise | -2.4% | 0.7% | -2.4% | +0.02% | yes | 2.2% |
| sg13g2_mux2_1 | A0 | - | rise_transition | +1.5% | 0.2% | +1.5% | +0.05% | yes | 1.1% |
| sg13g2_mux2_1 | A0 | - | cell_fall | -2.5% | 0.5% | -2.5% | -0.03% | yes | 0.7% |
| sg13g2_mux2_1 | A0 | - | fall_transition | -1.0% | 0.3% | -1.0% | +0.07% | yes | 1.7% |
| sg13g2_mux2_1 | A0 | !A1&!S | cell_rise | -2.4% | 0.7% | -2.4% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | rise_transition | +1.1% | 0.1% | +1.2% | +0.04% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | cell_fall | -3.2% | 0.5% | -3.2% | -0.05% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | fall_transition | -1.0% | 0.3% | -1.0% | +0.07% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | cell_rise | -3.0% | 0.7% | -3.0% | +0.01% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | rise_transition | +1.5% | 0.2% | +1.5% | +0.05% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | cell_fall | -2.5% | 0.5% | -2.5% | +0.05% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | fall_transition | +0.6% | 0.3% | +0.5% | +0.09% | yes | n/a |
| sg13g2_mux2_1 | A1 | - | cell_rise | -4.5% | 0.5% | -4.5% | +0.02% | yes | 1.1% |
| sg13g2_mux2_1 | A1 | - | rise_transition | +3.0% | 0.3% | +3.1% | -0.10% | yes | 1.2% |
| sg13g2_mux2_1 | A1 | - | cell_fall | -4.5% | 0.6% | -4.5% | -0.02% | yes | 0.7% |
| sg13g2_mux2_1 | A1 | - | fall_transition | -4.0% | 0.5% | -3.8% | -0.18% | yes | 1.8% |
| sg13g2_mux2_1 | A1 | !A0&S | cell_rise | -4.5% | 0.5% | -4.5% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | rise_transition | +2.9% | 0.2% | +3.0% | -0.17% | yes | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | cell_fall | -6.0% | 0.6% | -5.9% | -0.04% | grid | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | fall_transition | -4.0% | 0.5% | -3.8% | -0.18% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | cell_rise | -5.9% | 0.6% | -5.9% | +0.02% | grid | n/a |
| sg13g2_mux2_1 | A1 | A0&S | rise_transition | +3.0% | 0.3% | +3.1% | -0.10% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | cell_fall | -4.5% | 0.6% | -4.5% | +0.03% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | fall_transition | -2.3% | 0.4% | -2.2% | -0.12% | yes | n/a |
| sg13g2_mux2_1 | S | - | cell_rise | -1.7% | 0.7% | -1.7% | -0.07% | yes | 1.1% |
| sg13g2_mux2_1 | S | - | rise_transition | +0.9% | 0.1% | +1.0% | -0.02% | yes | 1.0% |
| sg13g2_mux2_1 | S | - | cell_fall | -2.1% | 0.7% | -2.1% | +0.12% | yes | 2.7% |
| sg13g2_mux2_1 | S | - | fall_transition | -0.4% | 0.2% | -0.4% | +0.04% | yes | 1.8% |
| sg13g2_mux2_1 | S | !A0&A1 | cell_rise | -1.8% | 0.5% | -1.8% | -0.01% | yes | 1.0% |
| sg13g2_mux2_1 | S | !A0&A1 | rise_transition | +0.9% | 0.1% | +0.9% | -0.02% | yes | 1.1% |
| sg13g2_mux2_1 | S | !A0&A1 | cell_fall | -2.2% | 0.4% | -2.1% | +0.04% | yes | 0.6% |
| sg13g2_mux2_1 | S | !A0&A1 | fall_transition | -0.4% | 0.2% | -0.4% | +0.04% | yes | 1.8% |
| sg13g2_mux2_1 | S | A0&!A1 | cell_rise | -1.7% | 0.7% | -1.7% | -0.10% | yes | 1.1% |
| sg13g2_mux2_1 | S | A0&!A1 | rise_transition | +0.7% | 0.0% | +0.8% | -0.05% | yes | 1.1% |
| sg13g2_mux2_1 | S | A0&!A1 | cell_fall | -2.1% | 0.7% | -2.1% | +0.12% | yes | 0.6% |
| sg13g2_mux2_1 | S | A0&!A1 | fall_transition | -0.5% | 0.1% | -0.5% | +0.03% | yes | 2.0% |
| sg13g2_nand2_1 | A | - | cell_rise | -9.7% | 1.4% | -9.7% | -0.01% | grid | 0.7% |
| sg13g2_nand2_1 | A | - | rise_transition | -5.5% | 0.6% | -5.5% | -0.03% | grid | 1.1% |
| sg13g2_nand2_1 | A | - | cell_fall | -7.1% | 1.1% | -7.1% | -0.01% | grid | 0.5% |
| sg13g2_nand2_1 | A | - | fall_transition | -4.4% | 0.5% | -4.4% | -0.03% | yes | 0.9% |
| sg13g2_nand2_1 | B | - | cell_rise | -6.4% | 1.2% | -6.4% | -0.01% | grid | 0.7% |
| sg13g2_nand2_1 | B | - | rise_transition | -1.3% | 0.6% | -1.3% | -0.03% | yes | 1.0% |
| sg13g2_nand2_1 | B | - | cell_fall | -4.3% | 0.8% | -4.3% | -0.01% | yes | 0.6% |
| sg13g2_nand2_1 | B | - | fall_transition | +1.1% | 0.3% | +1.1% | +0.02% | yes | 0.8% |
| sg13g2_nor2_2 | A | - | cell_rise | -6.2% | 1.3% | -6.1% | -0.12% | grid | 1.5% |
| sg13g2_nor2_2 | A | - | rise_transition | +1.9% | 0.4% | +1.9% | +0.04% | yes | 1.8% |
| sg13g2_nor2_2 | A | - | cell_fall | -10.4% | 1.7% | -10.4% | +0.05% | grid | 1.2% |
| sg13g2_nor2_2 | A | - | fall_transition | -4.4% | 1.0% | -4.3% | -0.14% | yes | 2.4% |
| sg13g2_nor2_2 | B | - | cell_rise | -6.5% | 1.3% | -6.5% | -0.01% | grid | 1.4% |
| sg13g2_nor2_2 | B | - | rise_transition | -4.5% | 0.8% | -4.5% | -0.05% | yes | 2.3% |
| sg13g2_nor2_2 | B | - | cell_fall | -14.0% | 2.4% | -14.0% | -0.03% | grid | 1.3% |
| sg13g2_nor2_2 | B | - | fall_transition | -6.1% | 1.2% | -6.1% | +0.13% | grid | 2.3% |
| sg13g2_o21ai_1 | A1 | - | cell_rise | -1.5% | 0.3% | -1.4% | -0.05% | yes | 0.5% |
| sg13g2_o21ai_1 | A1 | - | rise_transition | +1.0% | 0.2% | +1.0% | +0.01% | yes | 0.4% |
| sg13g2_o21ai_1 | A1 | - | cell_fall | -2.9% | 0.7% | -2.9% | -0.01% | yes | 0.9% |
| sg13g2_o21ai_1 | A1 | - | fall_transition | +1.3% | 0.3% | +1.3% | +0.02% | yes | 1.4% |
| sg13g2_o21ai_1 | A2 | - | cell_rise | -5.5% | 0.9% | -5.5% | -0.01% | grid | 0.4% |
| sg13g2_o21ai_1 | A2 | - | rise_transition | -5.9% | 0.3% | -5.9% | -0.02% | grid | 0.7% |
| sg13g2_o21ai_1 | A2 | - | cell_fall | -13.8% | 1.3% | -13.8% | -0.01% | grid | 0.6% |
| sg13g2_o21ai_1 | A2 | - | fall_transition | -4.8% | 0.1% | -4.8% | -0.03% | yes | 1.0% |
| sg13g2_o21ai_1 | B1 | - | cell_rise | -4.7% | 0.8% | -4.7% | -0.03% | yes | 0.7% |
| sg13g2_o21ai_1 | B1 | - | rise_transition | +1.8% | 0.5% | +1.9% | -0.08% | yes | 2.0% |
| sg13g2_o21ai_1 | B1 | - | cell_fall | -3.2% | 0.8% | -3.2% | -0.02% | yes | 2.4% |
| sg13g2_o21ai_1 | B1 | - | fall_transition | +0.7% | 0.4% | +0.7% | +0.02% | yes | 1.1% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | cell_rise | -5.0% | 0.8% | -5.0% | -0.02% | yes | 0.6% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | rise_transition | +1.3% | 0.5% | +1.3% | -0.02% | yes | 1.1% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | cell_fall | -4.3% | 0.8% | -4.4% | -0.02% | yes | 0.5% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | fall_transition | +0.6% | 0.4% | +0.6% | +0.02% | yes | 1.0% |
| sg13g2_o21ai_1 | B1 | A1&!A2 | cell_rise | -4.7% | 0.8% | -4.7% | -0.03% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | rise_transition | +1.8% | 0.5% | +1.9% | -0.08% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | cell_fall | -3.2% | 0.8% | -3.2% | -0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | fall_transition | +0.7% | 0.4% | +0.7% | +0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | cell_rise | -4.9% | 0.8% | -4.9% | -0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | rise_transition | +1.2% | 0.5% | +1.2% | +0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | cell_fall | -5.6% | 1.0% | -5.6% | -0.02% | grid | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | fall_transition | -0.8% | 0.3% | -0.8% | +0.03% | yes | n/a |
| sg13g2_xor2_1 | A | - | cell_rise | -2.2% | 0.9% | -2.2% | -0.02% | yes | 1.1% |
| sg13g2_xor2_1 | A | - | rise_transition | -1.7% | 0.3% | -1.7% | +0.02% | yes | 1.0% |
| sg13g2_xor2_1 | A | - | cell_fall | -4.6% | 1.0% | -4.6% | -0.05% | yes | 0.5% |
| sg13g2_xor2_1 | A | - | fall_transition | -2.4% | 0.3% | -2.4% | -0.05% | yes | 0.7% |
| sg13g2_xor2_1 | A | !B | cell_rise | -2.2% | 0.3% | -2.2% | +0.01% | yes | 0.6% |
| sg13g2_xor2_1 | A | !B | rise_transition | +4.0% | 0.0% | +4.1% | -0.11% | yes | 0.6% |
| sg13g2_xor2_1 | A | !B | cell_fall | -4.7% | 0.6% | -4.7% | -0.06% | yes | 0.7% |
| sg13g2_xor2_1 | A | !B | fall_transition | -1.7% | 0.3% | -1.6% | -0.10% | yes | 1.3% |
| sg13g2_xor2_1 | A | B | cell_rise | -5.7% | 0.9% | -5.7% | -0.09% | grid | 1.0% |
| sg13g2_xor2_1 | A | B | rise_transition | -1.7% | 0.3% | -1.7% | +0.02% | yes | 1.0% |
| sg13g2_xor2_1 | A | B | cell_fall | -6.7% | 1.3% | -6.7% | -0.01% | grid | 0.5% |
| sg13g2_xor2_1 | A | B | fall_transition | -2.4% | 0.3% | -2.4% | -0.05% | yes | 0.7% |
| sg13g2_xor2_1 | B | - | cell_rise | +2.6% | 1.0% | +2.7% | -0.02% | yes | 1.0% |
| sg13g2_xor2_1 | B | - | rise_transition | -1.7% | 0.3% | -1.7% | +0.02% | yes | 0.8% |
| sg13g2_xor2_1 | B | - | cell_fall | +3.7% | 1.4% | +3.7% | -0.01% | yes | 0.4% |
| sg13g2_xor2_1 | B | - | fall_transition | -4.6% | 0.6% | -4.6% | -0.03% | yes | 0.7% |
| sg13g2_xor2_1 | B | !A | cell_rise | -1.3% | 0.6% | -1.3% | +0.02% | yes | 0.5% |
| sg13g2_xor2_1 | B | !A | rise_transition | +2.1% | 0.1% | +2.2% | -0.03% | yes | 1.2% |
| sg13g2_xor2_1 | B | !A | cell_fall | -3.7% | 0.9% | -3.7% | +0.10% | yes | 0.8% |
| sg13g2_xor2_1 | B | !A | fall_transition | +0.6% | 0.2% | +0.6% | +0.09% | yes | 1.4% |
| sg13g2_xor2_1 | B | A | cell_rise | -6.6% | 1.0% | -6.6% | -0.09% | grid | 1.0% |
| sg13g2_xor2_1 | B | A | rise_transition | -1.7% | 0.3% | -1.7% | +0.02% | yes | 0.7% |
| sg13g2_xor2_1 | B | A | cell_fall | -5.9% | 1.5% | -5.9% | -0.01% | grid | 0.4% |
| sg13g2_xor2_1 | B | A | fall_transition | -4.6% | 0.6% | -4.6% | -0.03% | yes | 0.7% |

## Whole path (tests/cases/chain8.v, all eight cells), OpenSTA vs ngspice; bound 10%

| launch | input transition | load | OpenSTA | ngspice | error |
|---|---|---|---|---|---|
| rise | 80 ps | 20 fF | 402.0 ps | 393.9 ps | +2.1% |
| fall | 80 ps | 20 fF | 400.3 ps | 393.4 ps | +1.7% |
| rise | 400 ps | 100 fF | 454.4 ps | 452.5 ps | +0.4% |
| fall | 400 ps | 100 fF | 453.7 ps | 452.0 ps | +0.4% |

## Planted faults

| fault | planted on | caught | flagged | worst / bound |
|---|---|---|---|---|
| cell_rise/cell_fall swapped | sg13g2_a21oi_1 B1 when 'A1&!A2' | yes | B1 A1&!A2 cell_rise; B1 A1&!A2 cell_fall | 17.6x |
| one table's values x1000 (ps written under time_unit 1ns) | sg13g2_nand2_1 B rise_transition | yes | B rise_transition | 20116.0x |
| capacitive_load_unit (1,ff) with pF numbers | sg13g2_inv_1 (per-cell file) | yes | A cell_rise; A rise_transition; A cell_fall; A fall_transition | 17115.0x |
| timing_sense negative_unate -> positive_unate | sg13g2_nor2_2 B | yes | B timing_sense | sense |
| XN0 (gate A, pull-down) l doubled, re-characterised | sg13g2_nor2_2 XN0 | yes | A cell_rise; A cell_fall; A fall_transition | 5.6x |

Regenerate: `make accuracy` (runs `epric validate`).
