# epric char, corner tt: written tables vs the kit's shipped tables

Library: `build/lib/sg13g2_epric_tt.lib`; reference: `sg13g2_stdcell_typ_1p20V_25C.lib` (only compared, never copied).
Relative error = ours / kit - 1 over all 49 points of each table. Arcs whose `when` state
the kit does not list are listed at the end, not compared with another state.
Bounds: median |error| per table <= 25%; pin capacitance within 25%.

**Largest per-table median: 8.9%. Largest pin-capacitance error: 20.1%.**

| cell | pin | related_pin | when | table | median abs | median (signed) | worst | note |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | Y | A1 | - | cell_rise | 1.4% | +1.3% | -5.2% |  |
| sg13g2_a21oi_1 | Y | A1 | - | cell_fall | 4.7% | +4.7% | +21.0% |  |
| sg13g2_a21oi_1 | Y | A1 | - | rise_transition | 0.6% | -0.3% | +16.1% |  |
| sg13g2_a21oi_1 | Y | A1 | - | fall_transition | 2.2% | -0.3% | +27.9% |  |
| sg13g2_a21oi_1 | Y | A2 | - | cell_rise | 1.3% | +1.3% | +6.6% |  |
| sg13g2_a21oi_1 | Y | A2 | - | cell_fall | 5.9% | +5.9% | +22.5% |  |
| sg13g2_a21oi_1 | Y | A2 | - | rise_transition | 0.8% | -0.3% | +17.0% |  |
| sg13g2_a21oi_1 | Y | A2 | - | fall_transition | 1.9% | -0.3% | +30.7% |  |
| sg13g2_a21oi_1 | Y | B1 | - | cell_rise | 1.6% | +1.4% | +10.6% |  |
| sg13g2_a21oi_1 | Y | B1 | - | cell_fall | 6.0% | +6.0% | +19.4% |  |
| sg13g2_a21oi_1 | Y | B1 | - | rise_transition | 0.9% | -0.6% | -13.0% |  |
| sg13g2_a21oi_1 | Y | B1 | - | fall_transition | 4.2% | -1.0% | +34.6% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | cell_rise | 1.8% | +1.4% | +9.1% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | cell_fall | 6.0% | +6.0% | +19.4% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | rise_transition | 1.4% | -0.7% | -13.2% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | fall_transition | 4.4% | -1.2% | +34.8% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | cell_rise | 1.7% | +1.3% | +8.3% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | cell_fall | 6.2% | +6.2% | +19.4% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | rise_transition | 0.8% | -0.4% | -13.1% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | fall_transition | 4.4% | -1.2% | +34.7% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | cell_rise | 1.6% | +1.4% | +10.6% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | cell_fall | 6.0% | +6.0% | +19.4% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | rise_transition | 0.9% | -0.6% | -13.0% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | fall_transition | 4.2% | -1.0% | +34.6% |  |
| sg13g2_buf_8 | X | A | - | cell_rise | 2.2% | -2.0% | -12.4% |  |
| sg13g2_buf_8 | X | A | - | cell_fall | 6.3% | -6.3% | -17.7% |  |
| sg13g2_buf_8 | X | A | - | rise_transition | 1.6% | -1.6% | -20.7% |  |
| sg13g2_buf_8 | X | A | - | fall_transition | 3.5% | -3.5% | -26.4% |  |
| sg13g2_inv_1 | Y | A | - | cell_rise | 2.9% | +1.5% | +8.9% |  |
| sg13g2_inv_1 | Y | A | - | cell_fall | 4.4% | +4.4% | +19.3% |  |
| sg13g2_inv_1 | Y | A | - | rise_transition | 1.6% | -0.5% | -15.7% |  |
| sg13g2_inv_1 | Y | A | - | fall_transition | 4.6% | -0.8% | +32.0% |  |
| sg13g2_mux2_1 | X | A0 | - | cell_rise | 2.8% | +2.8% | +14.5% |  |
| sg13g2_mux2_1 | X | A0 | - | cell_fall | 1.9% | +0.2% | +12.0% |  |
| sg13g2_mux2_1 | X | A0 | - | rise_transition | 1.0% | -0.5% | +55.7% |  |
| sg13g2_mux2_1 | X | A0 | - | fall_transition | 1.4% | -1.4% | -18.4% |  |
| sg13g2_mux2_1 | X | A1 | - | cell_rise | 3.0% | +3.0% | +22.0% |  |
| sg13g2_mux2_1 | X | A1 | - | cell_fall | 1.8% | +0.1% | +12.0% |  |
| sg13g2_mux2_1 | X | A1 | - | rise_transition | 0.8% | -0.6% | +16.9% |  |
| sg13g2_mux2_1 | X | A1 | - | fall_transition | 1.5% | -1.5% | -19.5% |  |
| sg13g2_mux2_1 | X | S | - | cell_rise | 5.4% | +5.4% | +39.9% |  |
| sg13g2_mux2_1 | X | S | - | cell_fall | 5.4% | +5.2% | +29.6% |  |
| sg13g2_mux2_1 | X | S | - | rise_transition | 0.9% | -0.7% | +15.8% |  |
| sg13g2_mux2_1 | X | S | - | fall_transition | 1.5% | -1.5% | -14.8% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | cell_rise | 2.7% | +2.7% | +15.3% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | cell_fall | 1.7% | +0.5% | -6.0% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | rise_transition | 0.9% | -0.7% | +15.8% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | fall_transition | 1.5% | -1.5% | -14.8% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | cell_rise | 1.5% | -1.5% | -8.5% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | cell_fall | 1.9% | +0.2% | +6.2% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | rise_transition | 1.0% | -1.0% | -11.2% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | fall_transition | 1.8% | -1.8% | -7.9% |  |
| sg13g2_nand2_1 | Y | A | - | cell_rise | 3.0% | +2.5% | +12.0% |  |
| sg13g2_nand2_1 | Y | A | - | cell_fall | 4.8% | +4.8% | +20.6% |  |
| sg13g2_nand2_1 | Y | A | - | rise_transition | 1.3% | -0.2% | +13.9% |  |
| sg13g2_nand2_1 | Y | A | - | fall_transition | 2.6% | -0.3% | +32.3% |  |
| sg13g2_nand2_1 | Y | B | - | cell_rise | 3.4% | +2.7% | +11.5% |  |
| sg13g2_nand2_1 | Y | B | - | cell_fall | 6.2% | +6.2% | +21.8% |  |
| sg13g2_nand2_1 | Y | B | - | rise_transition | 1.5% | -0.2% | +17.3% |  |
| sg13g2_nand2_1 | Y | B | - | fall_transition | 1.7% | -0.3% | +36.3% |  |
| sg13g2_nor2_2 | Y | A | - | cell_rise | 2.1% | -0.8% | -11.3% |  |
| sg13g2_nor2_2 | Y | A | - | cell_fall | 5.3% | +5.1% | +18.5% |  |
| sg13g2_nor2_2 | Y | A | - | rise_transition | 2.0% | -1.1% | -16.7% |  |
| sg13g2_nor2_2 | Y | A | - | fall_transition | 6.4% | -1.5% | +30.3% |  |
| sg13g2_nor2_2 | Y | B | - | cell_rise | 2.3% | -0.0% | -11.9% |  |
| sg13g2_nor2_2 | Y | B | - | cell_fall | 5.5% | +4.5% | +18.4% |  |
| sg13g2_nor2_2 | Y | B | - | rise_transition | 2.2% | -1.2% | -17.4% |  |
| sg13g2_nor2_2 | Y | B | - | fall_transition | 6.2% | -1.7% | +30.2% |  |
| sg13g2_o21ai_1 | Y | A1 | - | cell_rise | 2.2% | +1.7% | +8.3% |  |
| sg13g2_o21ai_1 | Y | A1 | - | cell_fall | 5.8% | +5.8% | +21.8% |  |
| sg13g2_o21ai_1 | Y | A1 | - | rise_transition | 0.8% | +0.6% | +17.1% |  |
| sg13g2_o21ai_1 | Y | A1 | - | fall_transition | 1.8% | -0.8% | +28.2% |  |
| sg13g2_o21ai_1 | Y | A2 | - | cell_rise | 2.4% | +1.9% | +10.7% |  |
| sg13g2_o21ai_1 | Y | A2 | - | cell_fall | 5.9% | +5.9% | +19.9% |  |
| sg13g2_o21ai_1 | Y | A2 | - | rise_transition | 0.8% | +0.4% | +16.5% |  |
| sg13g2_o21ai_1 | Y | A2 | - | fall_transition | 1.5% | -0.5% | +34.1% |  |
| sg13g2_o21ai_1 | Y | B1 | - | cell_rise | 2.8% | +2.8% | +13.5% |  |
| sg13g2_o21ai_1 | Y | B1 | - | cell_fall | 8.9% | +8.9% | +60.9% |  |
| sg13g2_o21ai_1 | Y | B1 | - | rise_transition | 5.1% | +5.1% | +60.6% |  |
| sg13g2_o21ai_1 | Y | B1 | - | fall_transition | 2.4% | +2.2% | +49.3% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | cell_rise | 2.5% | +1.8% | +11.2% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | cell_fall | 5.1% | +5.1% | +19.9% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | rise_transition | 1.5% | -0.3% | +17.6% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | fall_transition | 2.4% | -0.6% | +27.1% |  |
| sg13g2_xor2_1 | X | A | - | cell_rise | 3.4% | +3.4% | +74.0% |  |
| sg13g2_xor2_1 | X | A | - | cell_fall | 7.4% | +7.4% | +101.5% |  |
| sg13g2_xor2_1 | X | A | - | rise_transition | 0.8% | -0.3% | +20.7% |  |
| sg13g2_xor2_1 | X | A | - | fall_transition | 1.7% | -0.3% | +31.8% |  |
| sg13g2_xor2_1 | X | A | !B | cell_rise | 1.1% | +1.1% | +15.4% |  |
| sg13g2_xor2_1 | X | A | !B | cell_fall | 1.5% | -0.5% | -5.2% |  |
| sg13g2_xor2_1 | X | A | !B | rise_transition | 0.5% | -0.3% | +18.0% |  |
| sg13g2_xor2_1 | X | A | !B | fall_transition | 1.2% | -1.2% | -11.5% |  |
| sg13g2_xor2_1 | X | A | B | cell_rise | 1.1% | +0.5% | -4.8% |  |
| sg13g2_xor2_1 | X | A | B | cell_fall | 5.8% | +5.8% | +21.1% |  |
| sg13g2_xor2_1 | X | A | B | rise_transition | 0.8% | -0.3% | +20.7% |  |
| sg13g2_xor2_1 | X | A | B | fall_transition | 1.7% | -0.3% | +31.8% |  |
| sg13g2_xor2_1 | X | B | - | cell_rise | 3.3% | +3.2% | +99.2% |  |
| sg13g2_xor2_1 | X | B | - | cell_fall | 5.7% | +5.7% | +109.8% |  |
| sg13g2_xor2_1 | X | B | - | rise_transition | 1.5% | +1.3% | +31.8% |  |
| sg13g2_xor2_1 | X | B | - | fall_transition | 2.2% | -0.3% | +27.7% |  |
| sg13g2_xor2_1 | X | B | !A | cell_rise | 1.2% | +0.3% | +12.9% |  |
| sg13g2_xor2_1 | X | B | !A | cell_fall | 1.5% | -0.6% | -7.3% |  |
| sg13g2_xor2_1 | X | B | !A | rise_transition | 0.8% | -0.7% | +13.7% |  |
| sg13g2_xor2_1 | X | B | !A | fall_transition | 1.3% | -1.2% | -13.1% |  |
| sg13g2_xor2_1 | X | B | A | cell_rise | 1.0% | +0.1% | -5.5% |  |
| sg13g2_xor2_1 | X | B | A | cell_fall | 4.7% | +4.7% | +20.8% |  |
| sg13g2_xor2_1 | X | B | A | rise_transition | 0.6% | -0.2% | +20.0% |  |
| sg13g2_xor2_1 | X | B | A | fall_transition | 2.2% | -0.3% | +27.7% |  |

## Pin capacitance (pF)

| cell | pin | attribute | epric | kit | error |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | capacitance | 0.00272 | 0.00301 | -9.7% |
| sg13g2_a21oi_1 | A1 | rise_capacitance | 0.00271 | 0.00299 | -9.2% |
| sg13g2_a21oi_1 | A1 | fall_capacitance | 0.00273 | 0.00304 | -10.3% |
| sg13g2_a21oi_1 | A2 | capacitance | 0.00289 | 0.00305 | -5.1% |
| sg13g2_a21oi_1 | A2 | rise_capacitance | 0.00294 | 0.00310 | -5.2% |
| sg13g2_a21oi_1 | A2 | fall_capacitance | 0.00285 | 0.00300 | -5.0% |
| sg13g2_a21oi_1 | B1 | capacitance | 0.00267 | 0.00288 | -7.2% |
| sg13g2_a21oi_1 | B1 | rise_capacitance | 0.00276 | 0.00295 | -6.3% |
| sg13g2_a21oi_1 | B1 | fall_capacitance | 0.00258 | 0.00281 | -8.3% |
| sg13g2_buf_8 | A | capacitance | 0.01020 | 0.00857 | +19.1% |
| sg13g2_buf_8 | A | rise_capacitance | 0.01029 | 0.00871 | +18.1% |
| sg13g2_buf_8 | A | fall_capacitance | 0.01011 | 0.00842 | +20.1% |
| sg13g2_inv_1 | A | capacitance | 0.00293 | 0.00287 | +2.0% |
| sg13g2_inv_1 | A | rise_capacitance | 0.00297 | 0.00292 | +1.6% |
| sg13g2_inv_1 | A | fall_capacitance | 0.00289 | 0.00282 | +2.5% |
| sg13g2_mux2_1 | A0 | capacitance | 0.00282 | 0.00278 | +1.3% |
| sg13g2_mux2_1 | A0 | rise_capacitance | 0.00288 | 0.00282 | +1.9% |
| sg13g2_mux2_1 | A0 | fall_capacitance | 0.00275 | 0.00274 | +0.6% |
| sg13g2_mux2_1 | A1 | capacitance | 0.00282 | 0.00288 | -2.4% |
| sg13g2_mux2_1 | A1 | rise_capacitance | 0.00288 | 0.00293 | -1.7% |
| sg13g2_mux2_1 | A1 | fall_capacitance | 0.00275 | 0.00284 | -3.1% |
| sg13g2_mux2_1 | S | capacitance | 0.00577 | 0.00505 | +14.3% |
| sg13g2_mux2_1 | S | rise_capacitance | 0.00583 | 0.00510 | +14.4% |
| sg13g2_mux2_1 | S | fall_capacitance | 0.00571 | 0.00500 | +14.2% |
| sg13g2_nand2_1 | A | capacitance | 0.00259 | 0.00289 | -10.2% |
| sg13g2_nand2_1 | A | rise_capacitance | 0.00260 | 0.00293 | -11.3% |
| sg13g2_nand2_1 | A | fall_capacitance | 0.00259 | 0.00284 | -9.1% |
| sg13g2_nand2_1 | B | capacitance | 0.00294 | 0.00298 | -1.4% |
| sg13g2_nand2_1 | B | rise_capacitance | 0.00304 | 0.00310 | -1.7% |
| sg13g2_nand2_1 | B | fall_capacitance | 0.00283 | 0.00286 | -1.1% |
| sg13g2_nor2_2 | A | capacitance | 0.00537 | 0.00580 | -7.4% |
| sg13g2_nor2_2 | A | rise_capacitance | 0.00539 | 0.00576 | -6.3% |
| sg13g2_nor2_2 | A | fall_capacitance | 0.00536 | 0.00585 | -8.4% |
| sg13g2_nor2_2 | B | capacitance | 0.00461 | 0.00560 | -17.7% |
| sg13g2_nor2_2 | B | rise_capacitance | 0.00474 | 0.00575 | -17.5% |
| sg13g2_nor2_2 | B | fall_capacitance | 0.00448 | 0.00546 | -17.9% |
| sg13g2_o21ai_1 | A1 | capacitance | 0.00323 | 0.00337 | -4.2% |
| sg13g2_o21ai_1 | A1 | rise_capacitance | 0.00328 | 0.00346 | -5.2% |
| sg13g2_o21ai_1 | A1 | fall_capacitance | 0.00318 | 0.00328 | -3.1% |
| sg13g2_o21ai_1 | A2 | capacitance | 0.00297 | 0.00334 | -11.0% |
| sg13g2_o21ai_1 | A2 | rise_capacitance | 0.00306 | 0.00353 | -13.2% |
| sg13g2_o21ai_1 | A2 | fall_capacitance | 0.00288 | 0.00315 | -8.6% |
| sg13g2_o21ai_1 | B1 | capacitance | 0.00301 | 0.00321 | -6.2% |
| sg13g2_o21ai_1 | B1 | rise_capacitance | 0.00304 | 0.00330 | -8.0% |
| sg13g2_o21ai_1 | B1 | fall_capacitance | 0.00299 | 0.00312 | -4.3% |
| sg13g2_xor2_1 | A | capacitance | 0.00570 | 0.00575 | -0.8% |
| sg13g2_xor2_1 | A | rise_capacitance | 0.00580 | 0.00581 | -0.3% |
| sg13g2_xor2_1 | A | fall_capacitance | 0.00560 | 0.00568 | -1.4% |
| sg13g2_xor2_1 | B | capacitance | 0.00521 | 0.00514 | +1.5% |
| sg13g2_xor2_1 | B | rise_capacitance | 0.00530 | 0.00522 | +1.5% |
| sg13g2_xor2_1 | B | fall_capacitance | 0.00513 | 0.00505 | +1.4% |

## epric arcs with no kit counterpart

- sg13g2_mux2_1 / X / A0 / !A1&!S
- sg13g2_mux2_1 / X / A0 / A1&!S
- sg13g2_mux2_1 / X / A1 / !A0&S
- sg13g2_mux2_1 / X / A1 / A0&S
- sg13g2_o21ai_1 / Y / B1 / A1&!A2
- sg13g2_o21ai_1 / Y / B1 / A1&A2

Regenerate: `make report` (runs `epric report`).
