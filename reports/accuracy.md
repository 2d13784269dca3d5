# epric accuracy report (tt)

Held-out points: 6 per timing group, strictly inside grid intervals (seed 20261216), simulated with an independent deck (`heldout.sp`: plain `.tran`/`.meas`, CROSS edges, no sense assumed) and compared with Liberty bilinear interpolation of the written tables (checked against OpenSTA's `report_dcalc` table values in the tests).

- error = liberty/ngspice - 1 at the held-out point; bound 5%.
- grid = the same interpolation of independent ngspice runs at the four surrounding grid nodes, vs the held-out point: the error the kit's own index grid imposes on any NLDM table.
- table = (liberty - grid interpolation)/ngspice: the error of our values; bound 1%.

**Measured reason for a wider bound:** 37 of 132 tables exceed 5% at some held-out point; in every one the excess is the grid's own interpolation error (column grid), while our values are within 0.28% of independent ngspice at the nodes. Such a table passes only when |table| <= 1 % and |error| <= |grid| + 1 % at every point.

Timing sense: 33/33 groups agree with the edge direction ngspice produced.

| cell | related_pin | when | table | worst | median | grid (worst) | table (worst) | ok | vs kit median |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | - | cell_rise | -2.8% | 0.4% | -2.7% | -0.09% | yes | 0.4% |
| sg13g2_a21oi_1 | A1 | - | rise_transition | +1.9% | 0.3% | +1.8% | +0.19% | yes | 0.4% |
| sg13g2_a21oi_1 | A1 | - | cell_fall | -4.1% | 0.8% | -4.2% | -0.03% | yes | 0.5% |
| sg13g2_a21oi_1 | A1 | - | fall_transition | +1.5% | 0.5% | +1.4% | +0.09% | yes | 0.4% |
| sg13g2_a21oi_1 | A2 | - | cell_rise | -2.4% | 0.8% | -2.3% | -0.10% | yes | 0.5% |
| sg13g2_a21oi_1 | A2 | - | rise_transition | +1.4% | 0.4% | +1.3% | +0.09% | yes | 0.7% |
| sg13g2_a21oi_1 | A2 | - | cell_fall | -3.6% | 1.1% | -3.6% | +0.02% | yes | 0.6% |
| sg13g2_a21oi_1 | A2 | - | fall_transition | +1.2% | 0.3% | +1.1% | +0.09% | yes | 0.4% |
| sg13g2_a21oi_1 | B1 | - | cell_rise | -9.4% | 0.5% | -9.4% | -0.02% | grid | 0.6% |
| sg13g2_a21oi_1 | B1 | - | rise_transition | -8.9% | 0.5% | -9.0% | +0.12% | grid | 0.7% |
| sg13g2_a21oi_1 | B1 | - | cell_fall | -14.4% | 1.5% | -14.4% | -0.02% | grid | 0.5% |
| sg13g2_a21oi_1 | B1 | - | fall_transition | -5.0% | 0.4% | -5.1% | +0.13% | grid | 0.9% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | cell_rise | -13.6% | 0.8% | -13.6% | +0.05% | grid | 0.5% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | rise_transition | -10.2% | 0.8% | -10.4% | +0.21% | grid | 0.7% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | cell_fall | -14.5% | 1.5% | -14.4% | -0.07% | grid | 0.5% |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | fall_transition | -10.4% | 0.5% | -10.6% | +0.19% | grid | 1.1% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | cell_rise | -12.7% | 0.5% | -12.7% | +0.05% | grid | 0.4% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | rise_transition | -9.7% | 0.6% | -9.9% | +0.17% | grid | 0.4% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | cell_fall | -15.0% | 1.5% | -14.9% | -0.04% | grid | 0.5% |
| sg13g2_a21oi_1 | B1 | !A1&A2 | fall_transition | -10.4% | 0.5% | -10.6% | +0.13% | grid | 1.1% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | cell_rise | -9.4% | 0.5% | -9.4% | -0.02% | grid | 0.6% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | rise_transition | -8.9% | 0.5% | -9.0% | +0.12% | grid | 0.7% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | cell_fall | -14.4% | 1.5% | -14.4% | -0.02% | grid | 0.5% |
| sg13g2_a21oi_1 | B1 | A1&!A2 | fall_transition | -5.0% | 0.4% | -5.1% | +0.13% | grid | 0.9% |
| sg13g2_buf_8 | A | - | cell_rise | -5.0% | 0.9% | -5.0% | +0.01% | yes | 5.2% |
| sg13g2_buf_8 | A | - | rise_transition | +7.1% | 1.0% | +7.2% | +0.25% | grid | 1.9% |
| sg13g2_buf_8 | A | - | cell_fall | -6.1% | 1.1% | -6.1% | +0.01% | grid | 7.0% |
| sg13g2_buf_8 | A | - | fall_transition | +1.2% | 0.8% | +1.3% | +0.25% | yes | 3.9% |
| sg13g2_inv_1 | A | - | cell_rise | -6.0% | 1.3% | -6.0% | +0.05% | grid | 0.5% |
| sg13g2_inv_1 | A | - | rise_transition | +3.5% | 0.4% | +3.3% | +0.28% | yes | 0.8% |
| sg13g2_inv_1 | A | - | cell_fall | -8.0% | 1.4% | -8.1% | +0.07% | grid | 0.3% |
| sg13g2_inv_1 | A | - | fall_transition | +1.4% | 0.3% | +1.2% | +0.25% | yes | 0.9% |
| sg13g2_mux2_1 | A0 | - | cell_rise | -2.0% | 0.5% | -2.0% | +0.02% | yes | 1.1% |
| sg13g2_mux2_1 | A0 | - | rise_transition | +1.7% | 0.2% | +1.6% | +0.18% | yes | 0.8% |
| sg13g2_mux2_1 | A0 | - | cell_fall | -1.9% | 0.5% | -1.9% | -0.04% | yes | 0.4% |
| sg13g2_mux2_1 | A0 | - | fall_transition | -0.7% | 0.3% | -0.8% | +0.13% | yes | 1.6% |
| sg13g2_mux2_1 | A0 | !A1&!S | cell_rise | -2.0% | 0.5% | -2.0% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | rise_transition | +1.2% | 0.2% | +1.1% | +0.17% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | cell_fall | -2.9% | 0.5% | -2.9% | -0.05% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | fall_transition | -0.7% | 0.3% | -0.8% | +0.13% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | cell_rise | -2.7% | 0.5% | -2.7% | +0.03% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | rise_transition | +1.7% | 0.3% | +1.6% | +0.24% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | cell_fall | -2.0% | 0.4% | -2.0% | +0.01% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | fall_transition | +0.5% | 0.2% | +0.3% | +0.15% | yes | n/a |
| sg13g2_mux2_1 | A1 | - | cell_rise | -3.8% | 0.6% | -3.8% | +0.01% | yes | 1.0% |
| sg13g2_mux2_1 | A1 | - | rise_transition | +3.9% | 0.3% | +3.8% | +0.16% | yes | 1.0% |
| sg13g2_mux2_1 | A1 | - | cell_fall | -4.0% | 0.7% | -4.0% | -0.04% | yes | 0.5% |
| sg13g2_mux2_1 | A1 | - | fall_transition | -3.8% | 0.3% | -3.7% | +0.10% | yes | 1.6% |
| sg13g2_mux2_1 | A1 | !A0&S | cell_rise | -3.8% | 0.6% | -3.8% | +0.01% | yes | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | rise_transition | +3.0% | 0.2% | +3.0% | +0.15% | yes | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | cell_fall | -5.9% | 0.7% | -5.9% | -0.04% | grid | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | fall_transition | -3.8% | 0.3% | -3.7% | +0.09% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | cell_rise | -5.6% | 0.6% | -5.6% | +0.01% | grid | n/a |
| sg13g2_mux2_1 | A1 | A0&S | rise_transition | +3.9% | 0.3% | +3.8% | +0.16% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | cell_fall | -4.0% | 0.6% | -4.0% | +0.01% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | fall_transition | -1.7% | 0.2% | -1.7% | +0.09% | yes | n/a |
| sg13g2_mux2_1 | S | - | cell_rise | -1.5% | 0.5% | -1.4% | -0.04% | yes | 3.8% |
| sg13g2_mux2_1 | S | - | rise_transition | +1.0% | 0.2% | +0.9% | +0.22% | yes | 0.9% |
| sg13g2_mux2_1 | S | - | cell_fall | -1.9% | 0.6% | -1.9% | +0.01% | yes | 4.6% |
| sg13g2_mux2_1 | S | - | fall_transition | +0.3% | 0.2% | -0.3% | +0.16% | yes | 1.6% |
| sg13g2_mux2_1 | S | !A0&A1 | cell_rise | -1.5% | 0.4% | -1.5% | +0.02% | yes | 1.2% |
| sg13g2_mux2_1 | S | !A0&A1 | rise_transition | +0.9% | 0.2% | +0.9% | +0.18% | yes | 0.9% |
| sg13g2_mux2_1 | S | !A0&A1 | cell_fall | -2.0% | 0.4% | -1.9% | -0.04% | yes | 0.6% |
| sg13g2_mux2_1 | S | !A0&A1 | fall_transition | +0.3% | 0.2% | -0.3% | +0.15% | yes | 1.6% |
| sg13g2_mux2_1 | S | A0&!A1 | cell_rise | -1.5% | 0.5% | -1.4% | -0.04% | yes | 1.2% |
| sg13g2_mux2_1 | S | A0&!A1 | rise_transition | +0.8% | 0.2% | +0.8% | +0.19% | yes | 0.9% |
| sg13g2_mux2_1 | S | A0&!A1 | cell_fall | -1.9% | 0.6% | -1.9% | +0.01% | yes | 0.5% |
| sg13g2_mux2_1 | S | A0&!A1 | fall_transition | -0.3% | 0.2% | -0.4% | +0.16% | yes | 1.6% |
| sg13g2_nand2_1 | A | - | cell_rise | -8.9% | 1.1% | -8.9% | +0.10% | grid | 0.5% |
| sg13g2_nand2_1 | A | - | rise_transition | -4.4% | 0.8% | -4.5% | +0.17% | yes | 0.6% |
| sg13g2_nand2_1 | A | - | cell_fall | -7.2% | 0.8% | -7.2% | +0.07% | grid | 0.4% |
| sg13g2_nand2_1 | A | - | fall_transition | -3.1% | 0.7% | -3.3% | +0.20% | yes | 0.3% |
| sg13g2_nand2_1 | B | - | cell_rise | -4.8% | 1.0% | -4.8% | +0.04% | yes | 0.6% |
| sg13g2_nand2_1 | B | - | rise_transition | +2.2% | 0.6% | +2.2% | +0.15% | yes | 0.7% |
| sg13g2_nand2_1 | B | - | cell_fall | -2.9% | 0.6% | -3.0% | +0.07% | yes | 0.5% |
| sg13g2_nand2_1 | B | - | fall_transition | +1.4% | 0.4% | +1.3% | +0.21% | yes | 0.3% |
| sg13g2_nor2_2 | A | - | cell_rise | -4.8% | 1.3% | -4.7% | -0.11% | yes | 1.7% |
| sg13g2_nor2_2 | A | - | rise_transition | +2.4% | 0.5% | +2.3% | +0.21% | yes | 1.4% |
| sg13g2_nor2_2 | A | - | cell_fall | -9.0% | 1.7% | -9.1% | -0.06% | grid | 0.8% |
| sg13g2_nor2_2 | A | - | fall_transition | -2.1% | 1.0% | -1.9% | -0.18% | yes | 1.7% |
| sg13g2_nor2_2 | B | - | cell_rise | -8.0% | 1.2% | -8.0% | +0.06% | grid | 1.2% |
| sg13g2_nor2_2 | B | - | rise_transition | -5.7% | 0.8% | -5.9% | +0.20% | grid | 1.4% |
| sg13g2_nor2_2 | B | - | cell_fall | -10.1% | 1.9% | -10.0% | -0.08% | grid | 0.8% |
| sg13g2_nor2_2 | B | - | fall_transition | -6.5% | 1.3% | -6.7% | +0.16% | grid | 1.7% |
| sg13g2_o21ai_1 | A1 | - | cell_rise | -1.2% | 0.2% | -1.2% | -0.04% | yes | 0.6% |
| sg13g2_o21ai_1 | A1 | - | rise_transition | +0.5% | 0.1% | +0.5% | +0.07% | yes | 0.3% |
| sg13g2_o21ai_1 | A1 | - | cell_fall | -2.0% | 0.5% | -2.0% | +0.01% | yes | 0.6% |
| sg13g2_o21ai_1 | A1 | - | fall_transition | +1.0% | 0.3% | +1.0% | +0.12% | yes | 0.9% |
| sg13g2_o21ai_1 | A2 | - | cell_rise | -7.0% | 0.7% | -6.9% | +0.05% | grid | 0.4% |
| sg13g2_o21ai_1 | A2 | - | rise_transition | -6.6% | 0.6% | -6.7% | +0.08% | grid | 0.4% |
| sg13g2_o21ai_1 | A2 | - | cell_fall | -10.7% | 1.0% | -10.7% | +0.06% | grid | 0.4% |
| sg13g2_o21ai_1 | A2 | - | fall_transition | -5.4% | 0.4% | -5.5% | +0.20% | grid | 0.5% |
| sg13g2_o21ai_1 | B1 | - | cell_rise | -3.6% | 0.7% | -3.6% | -0.02% | yes | 0.5% |
| sg13g2_o21ai_1 | B1 | - | rise_transition | +2.0% | 0.2% | +2.1% | +0.17% | yes | 2.1% |
| sg13g2_o21ai_1 | B1 | - | cell_fall | -2.2% | 0.7% | -2.2% | +0.03% | yes | 3.0% |
| sg13g2_o21ai_1 | B1 | - | fall_transition | +1.4% | 0.2% | +1.3% | +0.08% | yes | 1.2% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | cell_rise | -3.7% | 0.7% | -3.7% | +0.08% | yes | 0.5% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | rise_transition | +2.4% | 0.3% | +2.3% | +0.23% | yes | 0.4% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | cell_fall | -3.2% | 0.7% | -3.2% | +0.07% | yes | 0.4% |
| sg13g2_o21ai_1 | B1 | !A1&A2 | fall_transition | +1.6% | 0.2% | +1.5% | +0.21% | yes | 0.5% |
| sg13g2_o21ai_1 | B1 | A1&!A2 | cell_rise | -3.6% | 0.7% | -3.6% | -0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | rise_transition | +2.0% | 0.2% | +2.1% | +0.17% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | cell_fall | -2.2% | 0.7% | -2.2% | +0.03% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | fall_transition | +1.4% | 0.2% | +1.3% | +0.08% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | cell_rise | -3.7% | 0.7% | -3.7% | +0.08% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | rise_transition | +2.4% | 0.3% | +2.3% | +0.22% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | cell_fall | -4.3% | 0.8% | -4.4% | +0.08% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | fall_transition | +1.3% | 0.3% | +1.3% | +0.23% | yes | n/a |
| sg13g2_xor2_1 | A | - | cell_rise | -2.0% | 0.7% | -2.0% | +0.02% | yes | 1.1% |
| sg13g2_xor2_1 | A | - | rise_transition | +1.1% | 0.5% | +1.1% | +0.13% | yes | 0.7% |
| sg13g2_xor2_1 | A | - | cell_fall | -4.0% | 1.0% | -4.0% | -0.06% | yes | 0.5% |
| sg13g2_xor2_1 | A | - | fall_transition | -2.1% | 0.4% | -2.2% | +0.05% | yes | 0.4% |
| sg13g2_xor2_1 | A | !B | cell_rise | -2.0% | 0.4% | -2.0% | +0.02% | yes | 0.5% |
| sg13g2_xor2_1 | A | !B | rise_transition | +2.7% | 0.1% | +2.7% | +0.14% | yes | 0.3% |
| sg13g2_xor2_1 | A | !B | cell_fall | -4.0% | 0.6% | -4.0% | -0.07% | yes | 0.5% |
| sg13g2_xor2_1 | A | !B | fall_transition | -0.8% | 0.2% | -0.7% | +0.10% | yes | 1.2% |
| sg13g2_xor2_1 | A | B | cell_rise | -5.1% | 0.7% | -5.0% | -0.13% | grid | 0.8% |
| sg13g2_xor2_1 | A | B | rise_transition | +1.1% | 0.5% | +1.1% | +0.13% | yes | 0.7% |
| sg13g2_xor2_1 | A | B | cell_fall | -5.6% | 1.0% | -5.6% | +0.01% | grid | 0.5% |
| sg13g2_xor2_1 | A | B | fall_transition | -2.1% | 0.4% | -2.2% | +0.05% | yes | 0.4% |
| sg13g2_xor2_1 | B | - | cell_rise | -1.4% | 0.5% | -1.3% | +0.04% | yes | 1.2% |
| sg13g2_xor2_1 | B | - | rise_transition | -1.6% | 0.3% | -1.7% | +0.15% | yes | 0.6% |
| sg13g2_xor2_1 | B | - | cell_fall | -1.8% | 1.2% | -1.8% | -0.02% | yes | 0.5% |
| sg13g2_xor2_1 | B | - | fall_transition | -4.4% | 0.6% | -4.5% | +0.11% | yes | 0.4% |
| sg13g2_xor2_1 | B | !A | cell_rise | -1.2% | 0.5% | -1.2% | +0.02% | yes | 0.4% |
| sg13g2_xor2_1 | B | !A | rise_transition | +1.8% | 0.1% | +1.8% | +0.06% | yes | 0.8% |
| sg13g2_xor2_1 | B | !A | cell_fall | -3.1% | 0.6% | -3.1% | +0.02% | yes | 0.7% |
| sg13g2_xor2_1 | B | !A | fall_transition | +1.3% | 0.3% | +1.3% | +0.17% | yes | 1.1% |
| sg13g2_xor2_1 | B | A | cell_rise | -6.6% | 0.9% | -6.5% | -0.08% | grid | 0.9% |
| sg13g2_xor2_1 | B | A | rise_transition | -1.6% | 0.4% | -1.7% | +0.17% | yes | 0.4% |
| sg13g2_xor2_1 | B | A | cell_fall | -6.2% | 1.4% | -6.2% | -0.02% | grid | 0.5% |
| sg13g2_xor2_1 | B | A | fall_transition | -4.4% | 0.6% | -4.5% | +0.11% | yes | 0.4% |

## Whole path (tests/cases/chain8.v, all eight cells), OpenSTA vs ngspice; bound 10%

| launch | input transition | load | OpenSTA | ngspice | error |
|---|---|---|---|---|---|
| rise | 80 ps | 20 fF | 595.3 ps | 586.1 ps | +1.6% |
| fall | 80 ps | 20 fF | 602.2 ps | 588.2 ps | +2.4% |
| rise | 400 ps | 100 fF | 684.4 ps | 682.5 ps | +0.3% |
| fall | 400 ps | 100 fF | 683.3 ps | 676.0 ps | +1.1% |

## Planted faults

| fault | planted on | caught | flagged | worst / bound |
|---|---|---|---|---|
| cell_rise/cell_fall swapped | sg13g2_o21ai_1 A2 when '-' | yes | A2 cell_rise; A2 cell_fall | 12.7x |
| one table's values x1000 (ps written under time_unit 1ns) | sg13g2_nand2_1 B rise_transition | yes | B rise_transition | 20423.7x |
| capacitive_load_unit (1,ff) with pF numbers | sg13g2_inv_1 (per-cell file) | yes | A cell_rise; A rise_transition; A cell_fall; A fall_transition | 18371.2x |
| timing_sense negative_unate -> positive_unate | sg13g2_nor2_2 B | yes | B timing_sense | sense |
| XN0 (gate A, pull-down) l doubled, re-characterised | sg13g2_nor2_2 XN0 | yes | A cell_rise; A cell_fall; A fall_transition | 5.5x |

Regenerate: `make accuracy` (runs `epric validate`).
