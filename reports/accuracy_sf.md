# epric accuracy report (sf)

Held-out points: 6 per timing group, strictly inside grid intervals (seed 20261216), simulated with an independent deck (`heldout.sp`: plain `.tran`/`.meas`, CROSS edges, no sense assumed) and compared with Liberty bilinear interpolation of the written tables (checked against OpenSTA's `report_dcalc` table values in the tests).

- error = liberty/ngspice - 1 at the held-out point; bound 5%.
- grid = the same interpolation of independent ngspice runs at the four surrounding grid nodes, vs the held-out point: the error the kit's own index grid imposes on any NLDM table.
- table = (liberty - grid interpolation)/ngspice: the error of our values; bound 1%.

**Measured reason for a wider bound:** 50 of 132 tables exceed 5% at some held-out point; in every one the excess is the grid's own interpolation error (column grid), while our values are within 0.16% of independent ngspice at the nodes. Such a table passes only when |table| <= 1 % and |error| <= |grid| + 1 % at every point.

Timing sense: 33/33 groups agree with the edge direction ngspice produced.

| cell | related_pin | when | table | worst | median | grid (worst) | table (worst) | ok | vs kit median |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | - | cell_rise | -3.3% | 0.6% | -3.2% | -0.12% | yes | n/a |
| sg13g2_a21oi_1 | A1 | - | rise_transition | +3.8% | 0.9% | +3.8% | +0.03% | yes | n/a |
| sg13g2_a21oi_1 | A1 | - | cell_fall | -2.7% | 0.6% | -2.7% | +0.01% | yes | n/a |
| sg13g2_a21oi_1 | A1 | - | fall_transition | +4.2% | 1.0% | +4.2% | +0.03% | yes | n/a |
| sg13g2_a21oi_1 | A2 | - | cell_rise | -2.7% | 1.5% | -2.6% | -0.12% | yes | n/a |
| sg13g2_a21oi_1 | A2 | - | rise_transition | +2.8% | 1.1% | +2.8% | +0.04% | yes | n/a |
| sg13g2_a21oi_1 | A2 | - | cell_fall | -2.5% | 1.4% | -2.5% | -0.01% | yes | n/a |
| sg13g2_a21oi_1 | A2 | - | fall_transition | +2.6% | 1.1% | +2.6% | -0.03% | yes | n/a |
| sg13g2_a21oi_1 | B1 | - | cell_rise | -7.9% | 0.5% | -7.9% | -0.01% | grid | n/a |
| sg13g2_a21oi_1 | B1 | - | rise_transition | -9.4% | 1.2% | -9.4% | -0.03% | grid | n/a |
| sg13g2_a21oi_1 | B1 | - | cell_fall | -11.2% | 1.4% | -11.2% | +0.01% | grid | n/a |
| sg13g2_a21oi_1 | B1 | - | fall_transition | -9.1% | 1.6% | -9.1% | +0.03% | grid | n/a |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | cell_rise | -11.9% | 0.9% | -11.9% | -0.01% | grid | n/a |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | rise_transition | +8.7% | 1.3% | +8.8% | -0.05% | grid | n/a |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | cell_fall | -11.5% | 1.4% | -11.5% | +0.02% | grid | n/a |
| sg13g2_a21oi_1 | B1 | !A1&!A2 | fall_transition | -14.2% | 1.7% | -14.2% | -0.04% | grid | n/a |
| sg13g2_a21oi_1 | B1 | !A1&A2 | cell_rise | -10.7% | 0.5% | -10.7% | -0.01% | grid | n/a |
| sg13g2_a21oi_1 | B1 | !A1&A2 | rise_transition | -9.0% | 1.2% | -9.0% | -0.03% | grid | n/a |
| sg13g2_a21oi_1 | B1 | !A1&A2 | cell_fall | -11.4% | 1.4% | -11.5% | +0.02% | grid | n/a |
| sg13g2_a21oi_1 | B1 | !A1&A2 | fall_transition | -14.1% | 1.6% | -14.1% | -0.04% | grid | n/a |
| sg13g2_a21oi_1 | B1 | A1&!A2 | cell_rise | -7.9% | 0.5% | -7.9% | -0.01% | grid | n/a |
| sg13g2_a21oi_1 | B1 | A1&!A2 | rise_transition | -9.4% | 1.2% | -9.4% | -0.03% | grid | n/a |
| sg13g2_a21oi_1 | B1 | A1&!A2 | cell_fall | -11.2% | 1.4% | -11.2% | +0.01% | grid | n/a |
| sg13g2_a21oi_1 | B1 | A1&!A2 | fall_transition | -9.1% | 1.6% | -9.1% | +0.03% | grid | n/a |
| sg13g2_buf_8 | A | - | cell_rise | -5.9% | 0.9% | -5.9% | +0.03% | grid | n/a |
| sg13g2_buf_8 | A | - | rise_transition | +6.9% | 0.4% | +7.1% | -0.16% | grid | n/a |
| sg13g2_buf_8 | A | - | cell_fall | -5.6% | 1.0% | -5.6% | +0.02% | grid | n/a |
| sg13g2_buf_8 | A | - | fall_transition | +3.9% | 1.0% | +4.0% | -0.08% | yes | n/a |
| sg13g2_inv_1 | A | - | cell_rise | -6.9% | 1.9% | -6.9% | -0.02% | grid | n/a |
| sg13g2_inv_1 | A | - | rise_transition | +6.0% | 1.1% | +6.1% | +0.02% | grid | n/a |
| sg13g2_inv_1 | A | - | cell_fall | -6.5% | 1.6% | -6.5% | -0.02% | grid | n/a |
| sg13g2_inv_1 | A | - | fall_transition | +6.1% | 0.8% | +6.1% | +0.03% | grid | n/a |
| sg13g2_mux2_1 | A0 | - | cell_rise | -1.7% | 0.5% | -1.7% | +0.01% | yes | n/a |
| sg13g2_mux2_1 | A0 | - | rise_transition | +1.4% | 0.2% | +1.4% | +0.04% | yes | n/a |
| sg13g2_mux2_1 | A0 | - | cell_fall | -1.8% | 0.4% | -1.8% | -0.07% | yes | n/a |
| sg13g2_mux2_1 | A0 | - | fall_transition | +0.4% | 0.1% | +0.4% | -0.03% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | cell_rise | -1.7% | 0.5% | -1.7% | +0.01% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | rise_transition | +1.3% | 0.1% | +1.3% | -0.03% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | cell_fall | -2.6% | 0.4% | -2.5% | -0.07% | yes | n/a |
| sg13g2_mux2_1 | A0 | !A1&!S | fall_transition | +0.4% | 0.1% | +0.4% | -0.03% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | cell_rise | -2.7% | 0.5% | -2.7% | +0.01% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | rise_transition | +1.4% | 0.2% | +1.4% | +0.04% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | cell_fall | -1.8% | 0.3% | -1.8% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A0 | A1&!S | fall_transition | +0.4% | 0.1% | +0.4% | +0.02% | yes | n/a |
| sg13g2_mux2_1 | A1 | - | cell_rise | -3.4% | 0.7% | -3.4% | +0.01% | yes | n/a |
| sg13g2_mux2_1 | A1 | - | rise_transition | +2.0% | 0.4% | +2.1% | -0.06% | yes | n/a |
| sg13g2_mux2_1 | A1 | - | cell_fall | -3.2% | 0.9% | -3.2% | -0.06% | yes | n/a |
| sg13g2_mux2_1 | A1 | - | fall_transition | -1.6% | 0.3% | -1.4% | -0.15% | yes | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | cell_rise | -3.4% | 0.7% | -3.4% | +0.01% | yes | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | rise_transition | +4.0% | 0.3% | +4.1% | -0.12% | yes | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | cell_fall | -5.2% | 0.9% | -5.2% | -0.06% | grid | n/a |
| sg13g2_mux2_1 | A1 | !A0&S | fall_transition | -1.6% | 0.3% | -1.4% | -0.15% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | cell_rise | -5.7% | 0.7% | -5.7% | +0.02% | grid | n/a |
| sg13g2_mux2_1 | A1 | A0&S | rise_transition | +2.0% | 0.4% | +2.1% | -0.06% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | cell_fall | -3.6% | 0.8% | -3.6% | +0.01% | yes | n/a |
| sg13g2_mux2_1 | A1 | A0&S | fall_transition | -1.1% | 0.2% | -1.1% | -0.05% | yes | n/a |
| sg13g2_mux2_1 | S | - | cell_rise | -1.8% | 0.8% | -1.8% | -0.04% | yes | n/a |
| sg13g2_mux2_1 | S | - | rise_transition | +1.0% | 0.0% | +1.1% | -0.02% | yes | n/a |
| sg13g2_mux2_1 | S | - | cell_fall | -1.9% | 0.7% | -1.9% | +0.06% | yes | n/a |
| sg13g2_mux2_1 | S | - | fall_transition | +0.1% | 0.0% | +0.1% | +0.01% | yes | n/a |
| sg13g2_mux2_1 | S | !A0&A1 | cell_rise | -1.4% | 0.4% | -1.4% | -0.01% | yes | n/a |
| sg13g2_mux2_1 | S | !A0&A1 | rise_transition | +1.0% | 0.0% | +1.0% | -0.02% | yes | n/a |
| sg13g2_mux2_1 | S | !A0&A1 | cell_fall | -1.8% | 0.4% | -1.7% | -0.05% | yes | n/a |
| sg13g2_mux2_1 | S | !A0&A1 | fall_transition | +0.2% | 0.0% | +0.1% | +0.01% | yes | n/a |
| sg13g2_mux2_1 | S | A0&!A1 | cell_rise | -1.8% | 0.8% | -1.8% | +0.05% | yes | n/a |
| sg13g2_mux2_1 | S | A0&!A1 | rise_transition | +0.8% | 0.0% | +0.9% | -0.03% | yes | n/a |
| sg13g2_mux2_1 | S | A0&!A1 | cell_fall | -1.9% | 0.7% | -1.9% | +0.06% | yes | n/a |
| sg13g2_mux2_1 | S | A0&!A1 | fall_transition | -0.1% | 0.0% | -0.1% | +0.02% | yes | n/a |
| sg13g2_nand2_1 | A | - | cell_rise | -12.2% | 1.5% | -12.2% | -0.01% | grid | n/a |
| sg13g2_nand2_1 | A | - | rise_transition | -12.3% | 1.3% | -12.3% | +0.03% | grid | n/a |
| sg13g2_nand2_1 | A | - | cell_fall | -9.4% | 0.6% | -9.4% | +0.01% | grid | n/a |
| sg13g2_nand2_1 | A | - | fall_transition | -5.5% | 0.8% | -5.5% | +0.03% | grid | n/a |
| sg13g2_nand2_1 | B | - | cell_rise | -5.6% | 1.4% | -5.6% | -0.02% | grid | n/a |
| sg13g2_nand2_1 | B | - | rise_transition | +6.0% | 1.0% | +6.0% | -0.03% | grid | n/a |
| sg13g2_nand2_1 | B | - | cell_fall | -2.5% | 0.5% | -2.5% | +0.01% | yes | n/a |
| sg13g2_nand2_1 | B | - | fall_transition | +2.8% | 0.7% | +2.8% | +0.02% | yes | n/a |
| sg13g2_nor2_2 | A | - | cell_rise | -7.0% | 1.4% | -6.9% | -0.13% | grid | n/a |
| sg13g2_nor2_2 | A | - | rise_transition | +7.3% | 1.2% | +7.3% | +0.04% | grid | n/a |
| sg13g2_nor2_2 | A | - | cell_fall | -9.7% | 1.7% | -9.8% | +0.03% | grid | n/a |
| sg13g2_nor2_2 | A | - | fall_transition | +4.4% | 2.2% | +4.5% | -0.08% | yes | n/a |
| sg13g2_nor2_2 | B | - | cell_rise | -9.3% | 2.0% | -9.3% | -0.01% | grid | n/a |
| sg13g2_nor2_2 | B | - | rise_transition | -3.8% | 0.9% | -3.8% | -0.04% | yes | n/a |
| sg13g2_nor2_2 | B | - | cell_fall | -11.6% | 2.4% | -11.6% | -0.02% | grid | n/a |
| sg13g2_nor2_2 | B | - | fall_transition | -4.2% | 1.7% | -4.2% | +0.07% | yes | n/a |
| sg13g2_o21ai_1 | A1 | - | cell_rise | -2.4% | 0.2% | -2.4% | -0.06% | yes | n/a |
| sg13g2_o21ai_1 | A1 | - | rise_transition | +1.2% | 0.4% | +1.2% | +0.01% | yes | n/a |
| sg13g2_o21ai_1 | A1 | - | cell_fall | -2.3% | 0.4% | -2.3% | -0.01% | yes | n/a |
| sg13g2_o21ai_1 | A1 | - | fall_transition | -1.4% | 0.6% | -1.4% | +0.01% | yes | n/a |
| sg13g2_o21ai_1 | A2 | - | cell_rise | -9.4% | 0.6% | -9.4% | -0.01% | grid | n/a |
| sg13g2_o21ai_1 | A2 | - | rise_transition | -14.6% | 1.7% | -14.6% | -0.01% | grid | n/a |
| sg13g2_o21ai_1 | A2 | - | cell_fall | -9.9% | 1.1% | -9.9% | +0.01% | grid | n/a |
| sg13g2_o21ai_1 | A2 | - | fall_transition | -12.3% | 1.1% | -12.3% | -0.02% | grid | n/a |
| sg13g2_o21ai_1 | B1 | - | cell_rise | -4.0% | 1.0% | -4.0% | -0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | - | rise_transition | +4.6% | 0.4% | +4.7% | -0.10% | yes | n/a |
| sg13g2_o21ai_1 | B1 | - | cell_fall | -1.8% | 0.6% | -1.8% | +0.01% | yes | n/a |
| sg13g2_o21ai_1 | B1 | - | fall_transition | +2.3% | 0.1% | +2.3% | +0.03% | yes | n/a |
| sg13g2_o21ai_1 | B1 | !A1&A2 | cell_rise | -4.2% | 1.0% | -4.2% | -0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | !A1&A2 | rise_transition | +4.8% | 0.4% | +4.8% | +0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | !A1&A2 | cell_fall | -2.5% | 0.6% | -2.5% | +0.01% | yes | n/a |
| sg13g2_o21ai_1 | B1 | !A1&A2 | fall_transition | +3.1% | 0.1% | +3.2% | +0.03% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | cell_rise | -4.0% | 1.0% | -4.0% | -0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | rise_transition | +4.6% | 0.4% | +4.7% | -0.10% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | cell_fall | -1.8% | 0.6% | -1.8% | +0.01% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&!A2 | fall_transition | +2.3% | 0.1% | +2.3% | +0.03% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | cell_rise | -4.2% | 1.0% | -4.2% | -0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | rise_transition | +4.8% | 0.4% | +4.9% | +0.02% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | cell_fall | -3.7% | 0.9% | -3.7% | -0.01% | yes | n/a |
| sg13g2_o21ai_1 | B1 | A1&A2 | fall_transition | +3.9% | 0.4% | +3.9% | +0.03% | yes | n/a |
| sg13g2_xor2_1 | A | - | cell_rise | -1.8% | 1.3% | -1.8% | -0.01% | yes | n/a |
| sg13g2_xor2_1 | A | - | rise_transition | -4.1% | 1.5% | -4.2% | +0.08% | yes | n/a |
| sg13g2_xor2_1 | A | - | cell_fall | -1.0% | 0.5% | -1.0% | -0.06% | yes | n/a |
| sg13g2_xor2_1 | A | - | fall_transition | -3.1% | 1.2% | -3.1% | -0.03% | yes | n/a |
| sg13g2_xor2_1 | A | !B | cell_rise | -1.8% | 0.5% | -1.8% | -0.01% | yes | n/a |
| sg13g2_xor2_1 | A | !B | rise_transition | +5.2% | 0.0% | +5.2% | -0.08% | grid | n/a |
| sg13g2_xor2_1 | A | !B | cell_fall | -4.3% | 0.8% | -4.2% | -0.08% | yes | n/a |
| sg13g2_xor2_1 | A | !B | fall_transition | +0.7% | 0.1% | +0.7% | -0.05% | yes | n/a |
| sg13g2_xor2_1 | A | B | cell_rise | -8.5% | 1.0% | -8.4% | -0.14% | grid | n/a |
| sg13g2_xor2_1 | A | B | rise_transition | -4.1% | 1.5% | -4.2% | +0.08% | yes | n/a |
| sg13g2_xor2_1 | A | B | cell_fall | -7.1% | 1.0% | -7.1% | -0.01% | grid | n/a |
| sg13g2_xor2_1 | A | B | fall_transition | -3.1% | 1.2% | -3.1% | -0.03% | yes | n/a |
| sg13g2_xor2_1 | B | - | cell_rise | -2.8% | 1.0% | -2.7% | -0.03% | yes | n/a |
| sg13g2_xor2_1 | B | - | rise_transition | -8.3% | 1.1% | -8.4% | +0.07% | grid | n/a |
| sg13g2_xor2_1 | B | - | cell_fall | -6.2% | 1.7% | -6.2% | -0.01% | grid | n/a |
| sg13g2_xor2_1 | B | - | fall_transition | -8.3% | 1.0% | -8.3% | +0.02% | grid | n/a |
| sg13g2_xor2_1 | B | !A | cell_rise | -1.6% | 0.6% | -1.6% | +0.01% | yes | n/a |
| sg13g2_xor2_1 | B | !A | rise_transition | +3.1% | 0.1% | +3.1% | -0.02% | yes | n/a |
| sg13g2_xor2_1 | B | !A | cell_fall | -3.1% | 0.5% | -3.1% | +0.04% | yes | n/a |
| sg13g2_xor2_1 | B | !A | fall_transition | +1.4% | 0.2% | +1.4% | -0.03% | yes | n/a |
| sg13g2_xor2_1 | B | A | cell_rise | -9.0% | 1.7% | -8.9% | -0.11% | grid | n/a |
| sg13g2_xor2_1 | B | A | rise_transition | -8.3% | 1.1% | -8.4% | +0.07% | grid | n/a |
| sg13g2_xor2_1 | B | A | cell_fall | -7.9% | 1.6% | -7.9% | +0.01% | grid | n/a |
| sg13g2_xor2_1 | B | A | fall_transition | -8.3% | 1.0% | -8.3% | +0.02% | grid | n/a |

## Whole path (tests/cases/chain8.v, all eight cells), OpenSTA vs ngspice; bound 10%

| launch | input transition | load | OpenSTA | ngspice | error |
|---|---|---|---|---|---|
| rise | 80 ps | 20 fF | 605.6 ps | 573.6 ps | +5.6% |
| fall | 80 ps | 20 fF | 625.9 ps | 588.2 ps | +6.4% |
| rise | 400 ps | 100 fF | 699.2 ps | 676.1 ps | +3.4% |
| fall | 400 ps | 100 fF | 697.5 ps | 659.7 ps | +5.7% |

## Planted faults

| fault | planted on | caught | flagged | worst / bound |
|---|---|---|---|---|
| cell_rise/cell_fall swapped | sg13g2_nand2_1 A when '-' | yes | A cell_rise; A cell_fall | 14.7x |
| one table's values x1000 (ps written under time_unit 1ns) | sg13g2_nand2_1 B rise_transition | yes | B rise_transition | 21179.3x |
| capacitive_load_unit (1,ff) with pF numbers | sg13g2_inv_1 (per-cell file) | yes | A cell_rise; A rise_transition; A cell_fall; A fall_transition | 18290.5x |
| timing_sense negative_unate -> positive_unate | sg13g2_nor2_2 B | yes | B timing_sense | sense |
| XN0 (gate A, pull-down) l doubled, re-characterised | sg13g2_nor2_2 XN0 | yes | A cell_rise; A rise_transition; A cell_fall; A fall_transition | 5.1x |

Regenerate: `make accuracy` (runs `epric validate`).
