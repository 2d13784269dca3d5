# epric accuracy report (tt_1p50V_25C)

Held-out points: 6 per timing group, strictly inside grid intervals (seed 20261216), simulated with an independent deck (`heldout.sp`: plain `.tran`/`.meas`, CROSS edges, no sense assumed) and compared with Liberty bilinear interpolation of the written tables (checked against OpenSTA's `report_dcalc` table values in the tests).

- error = liberty/ngspice - 1 at the held-out point; bound 5%.
- grid = the same interpolation of independent ngspice runs at the four surrounding grid nodes, vs the held-out point: the error the kit's own index grid imposes on any NLDM table.
- table = (liberty - grid interpolation)/ngspice: the error of our values; bound 1%.

**Measured reason for a wider bound:** 58 of 132 tables exceed 5% at some held-out point; in every one the excess is the grid's own interpolation error (column grid), while our values are within 0.20% of independent ngspice at the nodes. Such a table passes only when |table| <= 1 % and |error| <= |grid| + 1 % at every point.

Timing sense: 33/33 groups agree with the edge direction ngspice produced.

| cell | related_pin | when | table | worst | median | grid (worst) | table (worst) | ok | vs kit median |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | - | cell_rise | -4.9% | 0.8% | -4.8% | -0.09% | yes | 3.4% |
| sg13g2_a21oi_1 | A1 | - | rise_transition | +4.2% | 0.5% | +4.2% | +0.01% | yes | 1.0% |
| sg13g2_a21oi_1 | A1 | - | cell_fall | -5.5% | 1.1% | -5.5% | +0.02% | grid | 8.9% |
| sg13g2_a21oi_1 | A1 | - | fall_transition | +4.9% | 0.8% | +4.9% | -0.02% | yes | 3.0% |
| sg13g2_a21oi_1 | A2 | - | cell_rise | -3.7% | 1.6% | -3.6% | -0.09% | yes | 3.5% |
| sg13g2_a21oi_1 | A2 | - | rise_transition | +3.9% | 1.0% | +3.9% | +0.02% | yes | 1.1% |
| sg13g2_a21oi_1 | A2 | - | cell_fall | -4.7% | 2.0% | -4.8% | +0.02% | yes | 10.6% |
| sg13g2_a21oi_1 | A2 | - | fall_transition | +5.3% | 1.2% | +5.3% | -0.04% | grid | 1.9% |
| sg13g2_a21oi_1 | B1 | - | cell_rise | -5.2% | 0.8% | -5.2% | -0.01% | grid | 2.7% |
| sg13g2_a21oi_1 | B1 | - | rise_transition | -7.2% | 0.8% | -7.2% | -0.04% | grid | 1.7% |
| sg13g2_a21oi_1 | B1 | - | cell_fall | -16.2% | 2.3% | -16.1% | -0.01% | grid | 13.9% |
| sg13g2_a21oi_1 | B1 | - | fall_transition | -6.3% | 2.3% | -6.3% | +0.05% | grid | 4.9% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | cell_rise | -10.9% | 1.4% | -10.9% | +0.01% | grid | 2.4% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | rise_transition | -5.4% | 1.3% | -5.4% | -0.06% | grid | 2.0% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | cell_fall | -16.7% | 2.3% | -16.7% | +0.02% | grid | 13.8% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | fall_transition | -10.7% | 1.5% | -10.7% | -0.10% | grid | 5.2% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | cell_rise | -7.7% | 0.9% | -7.7% | +0.01% | grid | 2.3% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | rise_transition | -6.8% | 0.8% | -6.8% | -0.05% | grid | 1.5% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | cell_fall | -17.7% | 2.4% | -17.7% | +0.03% | grid | 13.8% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | fall_transition | -11.6% | 1.5% | -11.6% | -0.09% | grid | 5.1% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | cell_rise | -5.2% | 0.8% | -5.2% | -0.01% | grid | 2.7% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | rise_transition | -7.2% | 0.8% | -7.2% | -0.04% | grid | 1.7% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | cell_fall | -16.2% | 2.3% | -16.1% | -0.01% | grid | 13.9% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | fall_transition | -6.3% | 2.3% | -6.3% | +0.05% | grid | 4.9% |
| sg13g2_buf_8 | A | - | cell_rise | -6.2% | 1.1% | -6.2% | +0.04% | grid | 2.1% |
| sg13g2_buf_8 | A | - | rise_transition | +7.6% | 0.8% | +7.8% | -0.20% | grid | 1.7% |
| sg13g2_buf_8 | A | - | cell_fall | -7.1% | 1.0% | -7.1% | +0.02% | grid | 4.9% |
| sg13g2_buf_8 | A | - | fall_transition | +2.7% | 0.8% | +2.8% | -0.16% | yes | 3.4% |
| sg13g2_inv_1 | A | - | cell_rise | -8.8% | 2.3% | -8.8% | -0.01% | grid | 3.1% |
| sg13g2_inv_1 | A | - | rise_transition | +5.1% | 1.0% | +5.1% | +0.04% | grid | 2.6% |
| sg13g2_inv_1 | A | - | cell_fall | -10.3% | 2.4% | -10.3% | -0.02% | grid | 14.1% |
| sg13g2_inv_1 | A | - | fall_transition | +4.5% | 1.1% | +4.6% | -0.06% | yes | 5.0% |
| sg13g2_mux2_1 | A0 | - | cell_rise | -2.4% | 0.7% | -2.4% | +0.02% | yes | 8.6% |
| sg13g2_mux2_1 | A0 | - | rise_transition | +1.9% | 0.2% | +1.9% | +0.05% | yes | 1.0% |
| sg13g2_mux2_1 | A0 | - | cell_fall | -2.3% | 0.6% | -2.3% | -0.04% | yes | 1.4% |
| sg13g2_mux2_1 | A0 | - | fall_transition | -0.6% | 0.2% | -0.6% | +0.06% | yes | 1.7% |
| sg13g2_mux2_1 | A0 | !A1&!S | cell_rise | -2.4% | 0.7% | -2.4% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | rise_transition | +1.3% | 0.1% | +1.4% | +0.04% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | cell_fall | -3.1% | 0.6% | -3.1% | -0.05% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | fall_transition | -0.6% | 0.2% | -0.6% | +0.06% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | cell_rise | -3.0% | 0.7% | -3.0% | +0.01% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | rise_transition | +1.9% | 0.2% | +1.9% | +0.05% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | cell_fall | -2.3% | 0.6% | -2.3% | +0.05% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | fall_transition | +0.2% | 0.2% | +0.2% | +0.07% | yes | n/a |
| sg13g2_mux2_1 | A1 | - | cell_rise | -4.3% | 0.7% | -4.3% | +0.02% | yes | 7.6% |
| sg13g2_mux2_1 | A1 | - | rise_transition | +3.7% | 0.3% | +3.8% | -0.13% | yes | 1.0% |
| sg13g2_mux2_1 | A1 | - | cell_fall | -4.2% | 0.7% | -4.2% | -0.04% | yes | 1.5% |
| sg13g2_mux2_1 | A1 | - | fall_transition | -3.2% | 0.3% | -3.1% | -0.12% | yes | 1.6% |
| sg13g2_mux2_1 | A1 | !A0&S | cell_rise | -4.3% | 0.7% | -4.3% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | rise_transition | +3.7% | 0.1% | +3.9% | -0.20% | yes | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | cell_fall | -5.8% | 0.8% | -5.7% | -0.05% | grid | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | fall_transition | -3.2% | 0.3% | -3.1% | -0.12% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | cell_rise | -5.8% | 0.7% | -5.8% | +0.02% | grid | n/a |
| sg13g2_mux2_1 | A1 | A0&S | rise_transition | +3.7% | 0.3% | +3.8% | -0.13% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | cell_fall | -4.2% | 0.7% | -4.2% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | fall_transition | -1.8% | 0.2% | -1.7% | -0.14% | yes | n/a |
| sg13g2_mux2_1 | S | - | cell_rise | -2.1% | 1.1% | -2.1% | -0.03% | yes | 1.0% |
| sg13g2_mux2_1 | S | - | rise_transition | +1.1% | 0.0% | +1.1% | -0.03% | yes | 1.1% |
| sg13g2_mux2_1 | S | - | cell_fall | -2.5% | 1.1% | -2.5% | +0.09% | yes | 5.0% |
| sg13g2_mux2_1 | S | - | fall_transition | +0.4% | 0.2% | +0.4% | +0.03% | yes | 1.7% |
| sg13g2_mux2_1 | S | !A0&A1 | cell_rise | -1.8% | 0.6% | -1.8% | +0.01% | yes | 7.1% |
| sg13g2_mux2_1 | S | !A0&A1 | rise_transition | +1.1% | 0.0% | +1.1% | -0.03% | yes | 0.9% |
| sg13g2_mux2_1 | S | !A0&A1 | cell_fall | -2.1% | 0.4% | -2.1% | -0.04% | yes | 1.1% |
| sg13g2_mux2_1 | S | !A0&A1 | fall_transition | +0.4% | 0.2% | +0.3% | +0.03% | yes | 1.7% |
| sg13g2_mux2_1 | S | A0&!A1 | cell_rise | -2.1% | 1.1% | -2.1% | -0.11% | yes | 1.2% |
| sg13g2_mux2_1 | S | A0&!A1 | rise_transition | +0.8% | 0.0% | +0.8% | -0.02% | yes | 1.1% |
| sg13g2_mux2_1 | S | A0&!A1 | cell_fall | -2.5% | 1.1% | -2.5% | +0.09% | yes | 3.6% |
| sg13g2_mux2_1 | S | A0&!A1 | fall_transition | -0.6% | 0.1% | -0.6% | +0.04% | yes | 1.9% |
| sg13g2_nand2_1 | A | - | cell_rise | -11.3% | 1.8% | -11.4% | -0.01% | grid | 4.9% |
| sg13g2_nand2_1 | A | - | rise_transition | -11.3% | 1.5% | -11.3% | -0.03% | grid | 2.5% |
| sg13g2_nand2_1 | A | - | cell_fall | -9.5% | 1.3% | -9.5% | +0.01% | grid | 10.8% |
| sg13g2_nand2_1 | A | - | fall_transition | -9.4% | 1.0% | -9.4% | +0.02% | grid | 3.0% |
| sg13g2_nand2_1 | B | - | cell_rise | -7.6% | 1.1% | -7.7% | -0.02% | grid | 5.0% |
| sg13g2_nand2_1 | B | - | rise_transition | +3.0% | 1.3% | +3.0% | +0.03% | yes | 2.4% |
| sg13g2_nand2_1 | B | - | cell_fall | -5.0% | 0.9% | -5.0% | -0.01% | yes | 12.3% |
| sg13g2_nand2_1 | B | - | fall_transition | +4.1% | 0.7% | +4.1% | +0.02% | yes | 2.1% |
| sg13g2_nor2_2 | A | - | cell_rise | -8.5% | 1.1% | -8.4% | -0.11% | grid | 2.5% |
| sg13g2_nor2_2 | A | - | rise_transition | +1.9% | 0.9% | +1.9% | +0.03% | yes | 2.3% |
| sg13g2_nor2_2 | A | - | cell_fall | -14.4% | 2.0% | -14.4% | +0.04% | grid | 12.2% |
| sg13g2_nor2_2 | A | - | fall_transition | -6.3% | 1.0% | -6.1% | -0.11% | grid | 8.9% |
| sg13g2_nor2_2 | B | - | cell_rise | -9.1% | 2.1% | -9.1% | -0.01% | grid | 3.0% |
| sg13g2_nor2_2 | B | - | rise_transition | -2.3% | 1.2% | -2.3% | +0.03% | yes | 2.8% |
| sg13g2_nor2_2 | B | - | cell_fall | -14.0% | 2.3% | -14.0% | -0.03% | grid | 14.1% |
| sg13g2_nor2_2 | B | - | fall_transition | -9.6% | 3.9% | -9.5% | +0.13% | grid | 6.7% |
| sg13g2_o21ai_1 | A1 | - | cell_rise | -2.0% | 0.4% | -2.0% | -0.05% | yes | 3.4% |
| sg13g2_o21ai_1 | A1 | - | rise_transition | +1.4% | 0.5% | +1.4% | +0.01% | yes | 0.9% |
| sg13g2_o21ai_1 | A1 | - | cell_fall | -2.6% | 0.9% | -2.6% | -0.01% | yes | 10.3% |
| sg13g2_o21ai_1 | A1 | - | fall_transition | +3.0% | 0.5% | +3.0% | +0.02% | yes | 2.3% |
| sg13g2_o21ai_1 | A2 | - | cell_rise | -6.5% | 1.0% | -6.5% | -0.01% | grid | 3.4% |
| sg13g2_o21ai_1 | A2 | - | rise_transition | -11.2% | 1.0% | -11.2% | -0.02% | grid | 0.9% |
| sg13g2_o21ai_1 | A2 | - | cell_fall | -12.5% | 2.2% | -12.5% | +0.01% | grid | 10.2% |
| sg13g2_o21ai_1 | A2 | - | fall_transition | -5.7% | 0.6% | -5.7% | -0.03% | grid | 1.8% |
| sg13g2_o21ai_1 | B1 | - | cell_rise | -5.4% | 1.2% | -5.4% | -0.03% | grid | 5.8% |
| sg13g2_o21ai_1 | B1 | - | rise_transition | +4.2% | 0.4% | +4.3% | -0.08% | yes | 6.2% |
| sg13g2_o21ai_1 | B1 | - | cell_fall | -2.8% | 1.0% | -2.8% | -0.01% | yes | 13.0% |
| sg13g2_o21ai_1 | B1 | - | fall_transition | +3.2% | 0.2% | +3.2% | +0.02% | yes | 4.0% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | cell_rise | -5.8% | 1.2% | -5.8% | -0.02% | grid | 3.9% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | rise_transition | +3.6% | 0.4% | +3.6% | +0.02% | yes | 2.3% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | cell_fall | -4.7% | 1.1% | -4.7% | -0.01% | yes | 10.3% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | fall_transition | +3.1% | 0.2% | +3.2% | +0.02% | yes | 3.0% |
| sg13g2_o21ai_1 | B1 | A1&!A2 | cell_rise | -5.4% | 1.2% | -5.4% | -0.03% | grid | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | rise_transition | +4.2% | 0.4% | +4.3% | -0.08% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | cell_fall | -2.8% | 1.0% | -2.8% | -0.01% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | fall_transition | +3.2% | 0.2% | +3.2% | +0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | cell_rise | -5.7% | 1.2% | -5.7% | -0.02% | grid | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | rise_transition | +3.5% | 0.4% | +3.5% | +0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | cell_fall | -6.2% | 1.3% | -6.2% | -0.02% | grid | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | fall_transition | +2.7% | 0.7% | +2.7% | +0.03% | yes | n/a |
| sg13g2_xor2_1 | A | - | cell_rise | -2.4% | 1.4% | -2.4% | -0.04% | yes | 5.6% |
| sg13g2_xor2_1 | A | - | rise_transition | -6.5% | 0.4% | -6.5% | +0.03% | grid | 1.2% |
| sg13g2_xor2_1 | A | - | cell_fall | -4.1% | 2.1% | -4.0% | -0.05% | yes | 12.0% |
| sg13g2_xor2_1 | A | - | fall_transition | -8.7% | 0.6% | -8.6% | -0.03% | grid | 1.9% |
| sg13g2_xor2_1 | A | !B | cell_rise | -2.4% | 0.3% | -2.4% | -0.04% | yes | 4.1% |
| sg13g2_xor2_1 | A | !B | rise_transition | +4.8% | 0.0% | +5.0% | -0.13% | yes | 0.6% |
| sg13g2_xor2_1 | A | !B | cell_fall | -4.9% | 0.5% | -4.8% | -0.06% | yes | 0.5% |
| sg13g2_xor2_1 | A | !B | fall_transition | -2.7% | 0.2% | -2.6% | -0.12% | yes | 1.3% |
| sg13g2_xor2_1 | A | B | cell_rise | -7.8% | 1.4% | -7.7% | -0.09% | grid | 2.7% |
| sg13g2_xor2_1 | A | B | rise_transition | -6.5% | 0.4% | -6.5% | +0.03% | grid | 1.2% |
| sg13g2_xor2_1 | A | B | cell_fall | -8.8% | 2.1% | -8.8% | +0.01% | grid | 10.4% |
| sg13g2_xor2_1 | A | B | fall_transition | -8.7% | 0.6% | -8.6% | -0.03% | grid | 1.9% |
| sg13g2_xor2_1 | B | - | cell_rise | +3.4% | 1.4% | +3.4% | -0.03% | yes | 4.9% |
| sg13g2_xor2_1 | B | - | rise_transition | -6.4% | 1.3% | -6.4% | +0.03% | grid | 2.0% |
| sg13g2_xor2_1 | B | - | cell_fall | -2.6% | 1.1% | -2.6% | -0.01% | yes | 10.6% |
| sg13g2_xor2_1 | B | - | fall_transition | -9.5% | 2.0% | -9.5% | +0.02% | grid | 3.0% |
| sg13g2_xor2_1 | B | !A | cell_rise | -1.7% | 0.8% | -1.7% | -0.04% | yes | 3.2% |
| sg13g2_xor2_1 | B | !A | rise_transition | +2.4% | 0.0% | +2.4% | -0.03% | yes | 1.3% |
| sg13g2_xor2_1 | B | !A | cell_fall | -4.0% | 0.8% | -4.0% | +0.10% | yes | 1.1% |
| sg13g2_xor2_1 | B | !A | fall_transition | +0.6% | 0.2% | +0.6% | -0.06% | yes | 1.3% |
| sg13g2_xor2_1 | B | A | cell_rise | -6.4% | 1.5% | -6.4% | -0.09% | grid | 2.2% |
| sg13g2_xor2_1 | B | A | rise_transition | -6.4% | 1.2% | -6.4% | +0.03% | grid | 1.1% |
| sg13g2_xor2_1 | B | A | cell_fall | -6.6% | 2.1% | -6.6% | +0.01% | grid | 8.9% |
| sg13g2_xor2_1 | B | A | fall_transition | -9.5% | 2.0% | -9.5% | +0.02% | grid | 3.0% |

## Whole path (tests/cases/chain8.v, all eight cells), OpenSTA vs ngspice; bound 10%

| launch | input transition | load | OpenSTA | ngspice | error |
|---|---|---|---|---|---|
| rise | 80 ps | 20 fF | 425.9 ps | 400.5 ps | +6.3% |
| fall | 80 ps | 20 fF | 419.3 ps | 397.0 ps | +5.6% |
| rise | 400 ps | 100 fF | 484.9 ps | 463.0 ps | +4.7% |
| fall | 400 ps | 100 fF | 473.7 ps | 450.5 ps | +5.2% |

## Planted faults

| fault | planted on | caught | flagged | worst / bound |
|---|---|---|---|---|
| cell_rise/cell_fall swapped | sg13g2_o21ai_1 A2 when '-' | yes | A2 cell_rise; A2 cell_fall | 14.5x |
| one table's values x1000 (ps written under time_unit 1ns) | sg13g2_nand2_1 B rise_transition | yes | B rise_transition | 20578.1x |
| capacitive_load_unit (1,ff) with pF numbers | sg13g2_inv_1 (per-cell file) | yes | A cell_rise; A rise_transition; A cell_fall; A fall_transition | 17023.2x |
| timing_sense negative_unate -> positive_unate | sg13g2_nor2_2 B | yes | B timing_sense | sense |
| XN0 (gate A, pull-down) l doubled, re-characterised | sg13g2_nor2_2 XN0 | yes | A cell_rise; A rise_transition; A cell_fall; A fall_transition | 5.8x |

Regenerate: `make accuracy` (runs `epric validate`).
