# epric char, corner tt: written tables vs the kit's shipped tables

Library: `build/lib/sg13g2_epric_tt.lib`; reference: `sg13g2_stdcell_typ_1p20V_25C.lib` (only compared, never copied).
Relative error = ours / kit - 1 over all 49 points of each table. Groups are matched by the
meaning of `when` (epric's single state inside a kit condition is compared with it; the note
says so); groups with no counterpart are listed at the end.
Bounds: median |error| per table <= 25%; pin capacitance within 25%.

**Largest per-table median: 7.0%. Largest pin-capacitance error: 19.1%.**

| cell | pin | related_pin | when | table | median abs | median (signed) | worst | note |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | Y | A1 | - | cell_rise | 0.4% | -0.3% | +7.3% |  |
| sg13g2_a21oi_1 | Y | A1 | - | cell_fall | 0.5% | +0.4% | +7.9% |  |
| sg13g2_a21oi_1 | Y | A1 | - | rise_transition | 0.4% | -0.3% | +8.2% |  |
| sg13g2_a21oi_1 | Y | A1 | - | fall_transition | 0.4% | -0.1% | +7.7% |  |
| sg13g2_a21oi_1 | Y | A2 | - | cell_rise | 0.5% | -0.2% | +7.7% |  |
| sg13g2_a21oi_1 | Y | A2 | - | cell_fall | 0.6% | +0.6% | +8.3% |  |
| sg13g2_a21oi_1 | Y | A2 | - | rise_transition | 0.7% | -0.6% | +6.6% |  |
| sg13g2_a21oi_1 | Y | A2 | - | fall_transition | 0.4% | -0.2% | +7.3% |  |
| sg13g2_a21oi_1 | Y | B1 | - | cell_rise | 0.6% | -0.3% | +6.9% |  |
| sg13g2_a21oi_1 | Y | B1 | - | cell_fall | 0.5% | -0.1% | +7.1% |  |
| sg13g2_a21oi_1 | Y | B1 | - | rise_transition | 0.7% | -0.6% | +6.5% |  |
| sg13g2_a21oi_1 | Y | B1 | - | fall_transition | 0.9% | -0.7% | +10.4% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | cell_rise | 0.6% | -0.3% | +6.9% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | cell_fall | 0.5% | -0.1% | +7.3% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | rise_transition | 0.6% | -0.5% | +6.9% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | fall_transition | 1.1% | -1.0% | +8.9% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | cell_rise | 0.4% | -0.2% | +6.6% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | cell_fall | 0.5% | -0.1% | +7.5% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | rise_transition | 0.4% | -0.3% | +6.3% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | fall_transition | 1.1% | -1.0% | +8.9% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | cell_rise | 0.6% | -0.3% | +6.9% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | cell_fall | 0.5% | -0.1% | +7.1% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | rise_transition | 0.7% | -0.6% | +6.5% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | fall_transition | 0.9% | -0.7% | +10.4% |  |
| sg13g2_buf_8 | X | A | - | cell_rise | 5.2% | -5.2% | -12.7% |  |
| sg13g2_buf_8 | X | A | - | cell_fall | 7.0% | -7.0% | -13.4% |  |
| sg13g2_buf_8 | X | A | - | rise_transition | 1.9% | -1.9% | -19.3% |  |
| sg13g2_buf_8 | X | A | - | fall_transition | 3.9% | -3.9% | -21.0% |  |
| sg13g2_inv_1 | Y | A | - | cell_rise | 0.4% | -0.1% | +2.9% |  |
| sg13g2_inv_1 | Y | A | - | cell_fall | 0.3% | -0.0% | +4.1% |  |
| sg13g2_inv_1 | Y | A | - | rise_transition | 0.7% | -0.3% | +4.0% |  |
| sg13g2_inv_1 | Y | A | - | fall_transition | 0.9% | -0.6% | +4.9% |  |
| sg13g2_mux2_1 | X | A0 | - | cell_rise | 1.1% | +1.1% | +4.2% |  |
| sg13g2_mux2_1 | X | A0 | - | cell_fall | 0.4% | -0.2% | +7.3% |  |
| sg13g2_mux2_1 | X | A0 | - | rise_transition | 0.8% | -0.4% | +27.8% |  |
| sg13g2_mux2_1 | X | A0 | - | fall_transition | 1.6% | -1.6% | -9.7% |  |
| sg13g2_mux2_1 | X | A1 | - | cell_rise | 1.0% | +1.0% | +11.4% |  |
| sg13g2_mux2_1 | X | A1 | - | cell_fall | 0.5% | -0.3% | +7.2% |  |
| sg13g2_mux2_1 | X | A1 | - | rise_transition | 0.9% | -0.9% | -6.6% |  |
| sg13g2_mux2_1 | X | A1 | - | fall_transition | 1.6% | -1.6% | -10.5% |  |
| sg13g2_mux2_1 | X | S | - | cell_rise | 3.8% | +3.8% | +39.1% |  |
| sg13g2_mux2_1 | X | S | - | cell_fall | 4.6% | +4.6% | +27.4% |  |
| sg13g2_mux2_1 | X | S | - | rise_transition | 0.9% | -0.9% | -6.3% |  |
| sg13g2_mux2_1 | X | S | - | fall_transition | 1.6% | -1.6% | -5.8% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | cell_rise | 1.2% | +1.2% | +3.8% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | cell_fall | 0.6% | +0.5% | +2.3% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | rise_transition | 0.9% | -0.9% | -6.3% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | fall_transition | 1.6% | -1.6% | -5.8% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | cell_rise | 1.2% | -1.2% | -3.0% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | cell_fall | 0.5% | -0.5% | -1.1% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | rise_transition | 0.9% | -0.9% | -7.6% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | fall_transition | 1.6% | -1.6% | -6.5% |  |
| sg13g2_nand2_1 | Y | A | - | cell_rise | 0.5% | +0.2% | +9.7% |  |
| sg13g2_nand2_1 | Y | A | - | cell_fall | 0.4% | +0.3% | +9.8% |  |
| sg13g2_nand2_1 | Y | A | - | rise_transition | 0.6% | -0.2% | +12.2% |  |
| sg13g2_nand2_1 | Y | A | - | fall_transition | 0.3% | -0.1% | +11.5% |  |
| sg13g2_nand2_1 | Y | B | - | cell_rise | 0.6% | +0.4% | +10.3% |  |
| sg13g2_nand2_1 | Y | B | - | cell_fall | 0.5% | +0.5% | +10.3% |  |
| sg13g2_nand2_1 | Y | B | - | rise_transition | 0.7% | -0.3% | +11.9% |  |
| sg13g2_nand2_1 | Y | B | - | fall_transition | 0.3% | -0.1% | +9.9% |  |
| sg13g2_nor2_2 | Y | A | - | cell_rise | 1.7% | -1.7% | -9.1% |  |
| sg13g2_nor2_2 | Y | A | - | cell_fall | 0.8% | -0.8% | -4.2% |  |
| sg13g2_nor2_2 | Y | A | - | rise_transition | 1.4% | -1.3% | -7.5% |  |
| sg13g2_nor2_2 | Y | A | - | fall_transition | 1.7% | -1.7% | -3.3% |  |
| sg13g2_nor2_2 | Y | B | - | cell_rise | 1.2% | -1.2% | -6.7% |  |
| sg13g2_nor2_2 | Y | B | - | cell_fall | 0.8% | -0.8% | -6.4% |  |
| sg13g2_nor2_2 | Y | B | - | rise_transition | 1.4% | -1.4% | -5.8% |  |
| sg13g2_nor2_2 | Y | B | - | fall_transition | 1.7% | -1.7% | -3.3% |  |
| sg13g2_o21ai_1 | Y | A1 | - | cell_rise | 0.6% | +0.4% | +6.4% |  |
| sg13g2_o21ai_1 | Y | A1 | - | cell_fall | 0.6% | +0.3% | +11.4% |  |
| sg13g2_o21ai_1 | Y | A1 | - | rise_transition | 0.3% | +0.2% | +8.5% |  |
| sg13g2_o21ai_1 | Y | A1 | - | fall_transition | 0.9% | -0.7% | +8.8% |  |
| sg13g2_o21ai_1 | Y | A2 | - | cell_rise | 0.4% | +0.3% | +6.9% |  |
| sg13g2_o21ai_1 | Y | A2 | - | cell_fall | 0.4% | +0.3% | +11.4% |  |
| sg13g2_o21ai_1 | Y | A2 | - | rise_transition | 0.4% | +0.1% | +8.4% |  |
| sg13g2_o21ai_1 | Y | A2 | - | fall_transition | 0.5% | -0.4% | +9.3% |  |
| sg13g2_o21ai_1 | Y | B1 | - | cell_rise | 0.5% | +0.4% | +15.1% |  |
| sg13g2_o21ai_1 | Y | B1 | - | cell_fall | 3.0% | +3.0% | +63.0% |  |
| sg13g2_o21ai_1 | Y | B1 | - | rise_transition | 2.1% | +2.1% | +55.7% |  |
| sg13g2_o21ai_1 | Y | B1 | - | fall_transition | 1.2% | +1.2% | +51.7% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | cell_rise | 0.5% | -0.0% | +8.3% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | cell_fall | 0.4% | +0.1% | +10.5% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | rise_transition | 0.5% | -0.2% | +12.0% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | fall_transition | 0.5% | -0.3% | +11.1% |  |
| sg13g2_xor2_1 | X | A | - | cell_rise | 1.1% | +0.2% | +81.6% |  |
| sg13g2_xor2_1 | X | A | - | cell_fall | 0.5% | +0.4% | +99.3% |  |
| sg13g2_xor2_1 | X | A | - | rise_transition | 0.7% | -0.5% | +10.6% |  |
| sg13g2_xor2_1 | X | A | - | fall_transition | 0.4% | -0.2% | +6.9% |  |
| sg13g2_xor2_1 | X | A | !B | cell_rise | 0.5% | +0.5% | +3.7% |  |
| sg13g2_xor2_1 | X | A | !B | cell_fall | 0.5% | -0.1% | +1.9% |  |
| sg13g2_xor2_1 | X | A | !B | rise_transition | 0.3% | -0.3% | +4.3% |  |
| sg13g2_xor2_1 | X | A | !B | fall_transition | 1.2% | -1.2% | -2.0% |  |
| sg13g2_xor2_1 | X | A | B | cell_rise | 0.8% | -0.7% | +8.1% |  |
| sg13g2_xor2_1 | X | A | B | cell_fall | 0.5% | +0.4% | +8.1% |  |
| sg13g2_xor2_1 | X | A | B | rise_transition | 0.7% | -0.5% | +10.6% |  |
| sg13g2_xor2_1 | X | A | B | fall_transition | 0.4% | -0.2% | +6.9% |  |
| sg13g2_xor2_1 | X | B | - | cell_rise | 1.1% | +0.5% | +106.6% |  |
| sg13g2_xor2_1 | X | B | - | cell_fall | 0.5% | +0.4% | +107.4% |  |
| sg13g2_xor2_1 | X | B | - | rise_transition | 0.6% | +0.1% | +32.0% |  |
| sg13g2_xor2_1 | X | B | - | fall_transition | 0.4% | -0.1% | +7.5% |  |
| sg13g2_xor2_1 | X | B | !A | cell_rise | 0.4% | -0.0% | +2.4% |  |
| sg13g2_xor2_1 | X | B | !A | cell_fall | 0.7% | -0.7% | -1.1% |  |
| sg13g2_xor2_1 | X | B | !A | rise_transition | 0.8% | -0.7% | +6.4% |  |
| sg13g2_xor2_1 | X | B | !A | fall_transition | 1.2% | -1.2% | -3.6% |  |
| sg13g2_xor2_1 | X | B | A | cell_rise | 0.9% | -0.9% | +7.1% |  |
| sg13g2_xor2_1 | X | B | A | cell_fall | 0.5% | +0.4% | +7.8% |  |
| sg13g2_xor2_1 | X | B | A | rise_transition | 0.4% | -0.3% | +13.5% |  |
| sg13g2_xor2_1 | X | B | A | fall_transition | 0.4% | -0.1% | +7.5% |  |

## Pin capacitance (pF)

| cell | pin | attribute | epric | kit | error |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | capacitance | 0.00000 | 0.00000 | -10.0% |
| sg13g2_a21oi_1 | A1 | rise_capacitance | 0.00000 | 0.00000 | -9.4% |
| sg13g2_a21oi_1 | A1 | fall_capacitance | 0.00000 | 0.00000 | -10.5% |
| sg13g2_a21oi_1 | A2 | capacitance | 0.00000 | 0.00000 | -5.3% |
| sg13g2_a21oi_1 | A2 | rise_capacitance | 0.00000 | 0.00000 | -5.3% |
| sg13g2_a21oi_1 | A2 | fall_capacitance | 0.00000 | 0.00000 | -5.3% |
| sg13g2_a21oi_1 | B1 | capacitance | 0.00000 | 0.00000 | -8.3% |
| sg13g2_a21oi_1 | B1 | rise_capacitance | 0.00000 | 0.00000 | -7.2% |
| sg13g2_a21oi_1 | B1 | fall_capacitance | 0.00000 | 0.00000 | -9.4% |
| sg13g2_buf_8 | A | capacitance | 0.00000 | 0.00000 | +17.8% |
| sg13g2_buf_8 | A | rise_capacitance | 0.00000 | 0.00000 | +17.9% |
| sg13g2_buf_8 | A | fall_capacitance | 0.00000 | 0.00000 | +17.8% |
| sg13g2_inv_1 | A | capacitance | 0.00000 | 0.00000 | +0.2% |
| sg13g2_inv_1 | A | rise_capacitance | 0.00000 | 0.00000 | +0.4% |
| sg13g2_inv_1 | A | fall_capacitance | 0.00000 | 0.00000 | +0.0% |
| sg13g2_mux2_1 | A0 | capacitance | 0.00000 | 0.00000 | -2.4% |
| sg13g2_mux2_1 | A0 | rise_capacitance | 0.00000 | 0.00000 | -0.1% |
| sg13g2_mux2_1 | A0 | fall_capacitance | 0.00000 | 0.00000 | -4.8% |
| sg13g2_mux2_1 | A1 | capacitance | 0.00000 | 0.00000 | -6.0% |
| sg13g2_mux2_1 | A1 | rise_capacitance | 0.00000 | 0.00000 | -3.7% |
| sg13g2_mux2_1 | A1 | fall_capacitance | 0.00000 | 0.00000 | -8.3% |
| sg13g2_mux2_1 | S | capacitance | 0.00000 | 0.00000 | +13.7% |
| sg13g2_mux2_1 | S | rise_capacitance | 0.00000 | 0.00000 | +14.1% |
| sg13g2_mux2_1 | S | fall_capacitance | 0.00000 | 0.00000 | +13.3% |
| sg13g2_nand2_1 | A | capacitance | 0.00000 | 0.00000 | -11.0% |
| sg13g2_nand2_1 | A | rise_capacitance | 0.00000 | 0.00000 | -11.8% |
| sg13g2_nand2_1 | A | fall_capacitance | 0.00000 | 0.00000 | -10.3% |
| sg13g2_nand2_1 | B | capacitance | 0.00000 | 0.00000 | -2.1% |
| sg13g2_nand2_1 | B | rise_capacitance | 0.00000 | 0.00000 | -2.0% |
| sg13g2_nand2_1 | B | fall_capacitance | 0.00000 | 0.00000 | -2.3% |
| sg13g2_nor2_2 | A | capacitance | 0.00000 | 0.00000 | -8.3% |
| sg13g2_nor2_2 | A | rise_capacitance | 0.00000 | 0.00000 | -7.3% |
| sg13g2_nor2_2 | A | fall_capacitance | 0.00000 | 0.00000 | -9.2% |
| sg13g2_nor2_2 | B | capacitance | 0.00000 | 0.00000 | -18.8% |
| sg13g2_nor2_2 | B | rise_capacitance | 0.00000 | 0.00000 | -18.5% |
| sg13g2_nor2_2 | B | fall_capacitance | 0.00000 | 0.00000 | -19.1% |
| sg13g2_o21ai_1 | A1 | capacitance | 0.00000 | 0.00000 | -4.4% |
| sg13g2_o21ai_1 | A1 | rise_capacitance | 0.00000 | 0.00000 | -5.4% |
| sg13g2_o21ai_1 | A1 | fall_capacitance | 0.00000 | 0.00000 | -3.4% |
| sg13g2_o21ai_1 | A2 | capacitance | 0.00000 | 0.00000 | -11.3% |
| sg13g2_o21ai_1 | A2 | rise_capacitance | 0.00000 | 0.00000 | -13.4% |
| sg13g2_o21ai_1 | A2 | fall_capacitance | 0.00000 | 0.00000 | -8.9% |
| sg13g2_o21ai_1 | B1 | capacitance | 0.00000 | 0.00000 | -7.2% |
| sg13g2_o21ai_1 | B1 | rise_capacitance | 0.00000 | 0.00000 | -8.7% |
| sg13g2_o21ai_1 | B1 | fall_capacitance | 0.00000 | 0.00000 | -5.7% |
| sg13g2_xor2_1 | A | capacitance | 0.00000 | 0.00000 | -1.5% |
| sg13g2_xor2_1 | A | rise_capacitance | 0.00000 | 0.00000 | -0.6% |
| sg13g2_xor2_1 | A | fall_capacitance | 0.00000 | 0.00000 | -2.4% |
| sg13g2_xor2_1 | B | capacitance | 0.00000 | 0.00000 | +1.3% |
| sg13g2_xor2_1 | B | rise_capacitance | 0.00000 | 0.00000 | +2.2% |
| sg13g2_xor2_1 | B | fall_capacitance | 0.00000 | 0.00000 | +0.5% |

## epric groups with no kit counterpart

- sg13g2_mux2_1 X <- A0 when !A1&!S
- sg13g2_mux2_1 X <- A0 when A1&!S
- sg13g2_mux2_1 X <- A1 when !A0&S
- sg13g2_mux2_1 X <- A1 when A0&S
- sg13g2_o21ai_1 Y <- B1 when A1&!A2
- sg13g2_o21ai_1 Y <- B1 when A1&A2

Regenerate: `make report` (runs `epric report`).
