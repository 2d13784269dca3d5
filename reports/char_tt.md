# epric char, corner tt: written tables vs the kit's shipped tables

Library: `build/lib/sg13g2_epric_tt.lib`; reference: `sg13g2_stdcell_typ_1p20V_25C.lib` (only compared, never copied).
Relative error = ours / kit - 1 over all 49 points of each table. Arcs whose `when` state
the kit does not list are listed at the end, not compared with another state.
Bounds: median |error| per table <= 25%; pin capacitance within 25%.

**Largest per-table median: 7.0%. Largest pin-capacitance error: 19.1%.**

| cell | pin | related_pin | when | table | median abs | median (signed) | worst | note |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | Y | A1 | - | cell_rise | 0.4% | -0.4% | +7.3% |  |
| sg13g2_a21oi_1 | Y | A1 | - | cell_fall | 0.5% | +0.4% | +8.0% |  |
| sg13g2_a21oi_1 | Y | A1 | - | rise_transition | 0.5% | -0.4% | +8.1% |  |
| sg13g2_a21oi_1 | Y | A1 | - | fall_transition | 0.4% | -0.1% | +7.7% |  |
| sg13g2_a21oi_1 | Y | A2 | - | cell_rise | 0.5% | -0.3% | +7.7% |  |
| sg13g2_a21oi_1 | Y | A2 | - | cell_fall | 0.6% | +0.6% | +8.4% |  |
| sg13g2_a21oi_1 | Y | A2 | - | rise_transition | 0.7% | -0.6% | +6.5% |  |
| sg13g2_a21oi_1 | Y | A2 | - | fall_transition | 0.4% | -0.3% | +7.2% |  |
| sg13g2_a21oi_1 | Y | B1 | - | cell_rise | 0.6% | -0.3% | +6.9% |  |
| sg13g2_a21oi_1 | Y | B1 | - | cell_fall | 0.5% | -0.2% | +7.1% |  |
| sg13g2_a21oi_1 | Y | B1 | - | rise_transition | 0.7% | -0.6% | +6.4% |  |
| sg13g2_a21oi_1 | Y | B1 | - | fall_transition | 1.0% | -0.7% | +10.5% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | cell_rise | 0.6% | -0.4% | +6.9% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | cell_fall | 0.5% | -0.1% | +7.4% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | rise_transition | 0.8% | -0.7% | +6.9% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | fall_transition | 1.2% | -1.2% | +9.0% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | cell_rise | 0.4% | -0.3% | +6.6% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | cell_fall | 0.5% | -0.1% | +7.5% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | rise_transition | 0.5% | -0.4% | +6.3% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | fall_transition | 1.3% | -1.2% | +9.1% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | cell_rise | 0.6% | -0.3% | +6.9% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | cell_fall | 0.5% | -0.2% | +7.1% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | rise_transition | 0.7% | -0.6% | +6.4% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | fall_transition | 1.0% | -0.7% | +10.5% |  |
| sg13g2_buf_8 | X | A | - | cell_rise | 5.2% | -5.2% | -12.7% |  |
| sg13g2_buf_8 | X | A | - | cell_fall | 7.0% | -7.0% | -13.4% |  |
| sg13g2_buf_8 | X | A | - | rise_transition | 2.0% | -2.0% | -19.1% |  |
| sg13g2_buf_8 | X | A | - | fall_transition | 4.0% | -4.0% | -20.9% |  |
| sg13g2_inv_1 | Y | A | - | cell_rise | 0.5% | -0.2% | +2.9% |  |
| sg13g2_inv_1 | Y | A | - | cell_fall | 0.3% | -0.0% | +4.2% |  |
| sg13g2_inv_1 | Y | A | - | rise_transition | 0.9% | -0.5% | +4.1% |  |
| sg13g2_inv_1 | Y | A | - | fall_transition | 1.1% | -0.8% | +4.8% |  |
| sg13g2_mux2_1 | X | A0 | - | cell_rise | 1.1% | +1.1% | +4.2% |  |
| sg13g2_mux2_1 | X | A0 | - | cell_fall | 0.4% | -0.2% | +7.3% |  |
| sg13g2_mux2_1 | X | A0 | - | rise_transition | 0.8% | -0.7% | +27.7% |  |
| sg13g2_mux2_1 | X | A0 | - | fall_transition | 1.7% | -1.7% | -9.8% |  |
| sg13g2_mux2_1 | X | A1 | - | cell_rise | 1.0% | +1.0% | +11.4% |  |
| sg13g2_mux2_1 | X | A1 | - | cell_fall | 0.5% | -0.3% | +7.2% |  |
| sg13g2_mux2_1 | X | A1 | - | rise_transition | 1.0% | -1.0% | -6.6% |  |
| sg13g2_mux2_1 | X | A1 | - | fall_transition | 1.7% | -1.7% | -10.5% |  |
| sg13g2_mux2_1 | X | S | - | cell_rise | 3.8% | +3.8% | +39.1% |  |
| sg13g2_mux2_1 | X | S | - | cell_fall | 4.7% | +4.7% | +27.4% |  |
| sg13g2_mux2_1 | X | S | - | rise_transition | 1.0% | -1.0% | -6.4% |  |
| sg13g2_mux2_1 | X | S | - | fall_transition | 1.7% | -1.7% | -6.0% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | cell_rise | 1.2% | +1.2% | +3.8% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | cell_fall | 0.6% | +0.5% | +2.3% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | rise_transition | 1.0% | -1.0% | -6.4% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | fall_transition | 1.7% | -1.7% | -6.0% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | cell_rise | 1.2% | -1.2% | -3.0% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | cell_fall | 0.4% | -0.4% | -1.1% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | rise_transition | 1.0% | -1.0% | -7.6% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | fall_transition | 1.8% | -1.8% | -6.6% |  |
| sg13g2_nand2_1 | Y | A | - | cell_rise | 0.5% | +0.1% | +9.7% |  |
| sg13g2_nand2_1 | Y | A | - | cell_fall | 0.4% | +0.3% | +9.8% |  |
| sg13g2_nand2_1 | Y | A | - | rise_transition | 0.6% | -0.3% | +12.3% |  |
| sg13g2_nand2_1 | Y | A | - | fall_transition | 0.4% | -0.3% | +11.5% |  |
| sg13g2_nand2_1 | Y | B | - | cell_rise | 0.6% | +0.3% | +10.3% |  |
| sg13g2_nand2_1 | Y | B | - | cell_fall | 0.5% | +0.5% | +10.4% |  |
| sg13g2_nand2_1 | Y | B | - | rise_transition | 0.7% | -0.3% | +11.8% |  |
| sg13g2_nand2_1 | Y | B | - | fall_transition | 0.4% | -0.3% | +9.9% |  |
| sg13g2_nor2_2 | Y | A | - | cell_rise | 1.7% | -1.7% | -9.1% |  |
| sg13g2_nor2_2 | Y | A | - | cell_fall | 0.8% | -0.8% | -4.2% |  |
| sg13g2_nor2_2 | Y | A | - | rise_transition | 1.6% | -1.5% | -7.5% |  |
| sg13g2_nor2_2 | Y | A | - | fall_transition | 1.7% | -1.7% | -3.4% |  |
| sg13g2_nor2_2 | Y | B | - | cell_rise | 1.3% | -1.3% | -6.7% |  |
| sg13g2_nor2_2 | Y | B | - | cell_fall | 0.8% | -0.8% | -6.4% |  |
| sg13g2_nor2_2 | Y | B | - | rise_transition | 1.6% | -1.6% | -5.7% |  |
| sg13g2_nor2_2 | Y | B | - | fall_transition | 1.7% | -1.7% | -3.5% |  |
| sg13g2_o21ai_1 | Y | A1 | - | cell_rise | 0.5% | +0.3% | +6.4% |  |
| sg13g2_o21ai_1 | Y | A1 | - | cell_fall | 0.6% | +0.3% | +11.5% |  |
| sg13g2_o21ai_1 | Y | A1 | - | rise_transition | 0.4% | +0.1% | +8.4% |  |
| sg13g2_o21ai_1 | Y | A1 | - | fall_transition | 0.9% | -0.8% | +8.8% |  |
| sg13g2_o21ai_1 | Y | A2 | - | cell_rise | 0.4% | +0.2% | +6.9% |  |
| sg13g2_o21ai_1 | Y | A2 | - | cell_fall | 0.4% | +0.3% | +11.5% |  |
| sg13g2_o21ai_1 | Y | A2 | - | rise_transition | 0.4% | +0.1% | +8.4% |  |
| sg13g2_o21ai_1 | Y | A2 | - | fall_transition | 0.7% | -0.5% | +9.4% |  |
| sg13g2_o21ai_1 | Y | B1 | - | cell_rise | 0.5% | +0.4% | +15.0% |  |
| sg13g2_o21ai_1 | Y | B1 | - | cell_fall | 3.0% | +3.0% | +63.2% |  |
| sg13g2_o21ai_1 | Y | B1 | - | rise_transition | 1.9% | +1.9% | +55.7% |  |
| sg13g2_o21ai_1 | Y | B1 | - | fall_transition | 1.1% | +1.1% | +51.7% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | cell_rise | 0.5% | -0.1% | +8.4% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | cell_fall | 0.4% | +0.1% | +10.6% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | rise_transition | 0.5% | -0.4% | +12.1% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | fall_transition | 0.6% | -0.5% | +11.1% |  |
| sg13g2_xor2_1 | X | A | - | cell_rise | 1.1% | +0.2% | +81.6% |  |
| sg13g2_xor2_1 | X | A | - | cell_fall | 0.5% | +0.4% | +99.3% |  |
| sg13g2_xor2_1 | X | A | - | rise_transition | 0.7% | -0.5% | +10.5% |  |
| sg13g2_xor2_1 | X | A | - | fall_transition | 0.4% | -0.2% | +6.9% |  |
| sg13g2_xor2_1 | X | A | !B | cell_rise | 0.5% | +0.5% | +3.7% |  |
| sg13g2_xor2_1 | X | A | !B | cell_fall | 0.5% | -0.1% | +1.9% |  |
| sg13g2_xor2_1 | X | A | !B | rise_transition | 0.5% | -0.4% | +4.2% |  |
| sg13g2_xor2_1 | X | A | !B | fall_transition | 1.2% | -1.2% | -2.3% |  |
| sg13g2_xor2_1 | X | A | B | cell_rise | 0.8% | -0.7% | +8.1% |  |
| sg13g2_xor2_1 | X | A | B | cell_fall | 0.5% | +0.4% | +8.2% |  |
| sg13g2_xor2_1 | X | A | B | rise_transition | 0.7% | -0.5% | +10.5% |  |
| sg13g2_xor2_1 | X | A | B | fall_transition | 0.4% | -0.2% | +6.9% |  |
| sg13g2_xor2_1 | X | B | - | cell_rise | 1.1% | +0.4% | +106.7% |  |
| sg13g2_xor2_1 | X | B | - | cell_fall | 0.5% | +0.4% | +107.4% |  |
| sg13g2_xor2_1 | X | B | - | rise_transition | 0.7% | +0.1% | +31.9% |  |
| sg13g2_xor2_1 | X | B | - | fall_transition | 0.4% | -0.1% | +7.5% |  |
| sg13g2_xor2_1 | X | B | !A | cell_rise | 0.4% | -0.0% | +2.4% |  |
| sg13g2_xor2_1 | X | B | !A | cell_fall | 0.7% | -0.7% | -1.2% |  |
| sg13g2_xor2_1 | X | B | !A | rise_transition | 0.8% | -0.8% | +6.3% |  |
| sg13g2_xor2_1 | X | B | !A | fall_transition | 1.3% | -1.3% | -3.8% |  |
| sg13g2_xor2_1 | X | B | A | cell_rise | 0.9% | -0.9% | +7.1% |  |
| sg13g2_xor2_1 | X | B | A | cell_fall | 0.5% | +0.4% | +7.9% |  |
| sg13g2_xor2_1 | X | B | A | rise_transition | 0.5% | -0.4% | +13.4% |  |
| sg13g2_xor2_1 | X | B | A | fall_transition | 0.4% | -0.1% | +7.5% |  |

## Pin capacitance (pF)

| cell | pin | attribute | epric | kit | error |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | capacitance | 0.00271 | 0.00301 | -10.0% |
| sg13g2_a21oi_1 | A1 | rise_capacitance | 0.00270 | 0.00299 | -9.4% |
| sg13g2_a21oi_1 | A1 | fall_capacitance | 0.00272 | 0.00304 | -10.5% |
| sg13g2_a21oi_1 | A2 | capacitance | 0.00289 | 0.00305 | -5.3% |
| sg13g2_a21oi_1 | A2 | rise_capacitance | 0.00293 | 0.00310 | -5.3% |
| sg13g2_a21oi_1 | A2 | fall_capacitance | 0.00285 | 0.00300 | -5.3% |
| sg13g2_a21oi_1 | B1 | capacitance | 0.00264 | 0.00288 | -8.3% |
| sg13g2_a21oi_1 | B1 | rise_capacitance | 0.00274 | 0.00295 | -7.2% |
| sg13g2_a21oi_1 | B1 | fall_capacitance | 0.00254 | 0.00281 | -9.4% |
| sg13g2_buf_8 | A | capacitance | 0.01009 | 0.00857 | +17.8% |
| sg13g2_buf_8 | A | rise_capacitance | 0.01027 | 0.00871 | +17.9% |
| sg13g2_buf_8 | A | fall_capacitance | 0.00992 | 0.00842 | +17.8% |
| sg13g2_inv_1 | A | capacitance | 0.00287 | 0.00287 | +0.1% |
| sg13g2_inv_1 | A | rise_capacitance | 0.00293 | 0.00292 | +0.3% |
| sg13g2_inv_1 | A | fall_capacitance | 0.00282 | 0.00282 | -0.0% |
| sg13g2_mux2_1 | A0 | capacitance | 0.00271 | 0.00278 | -2.4% |
| sg13g2_mux2_1 | A0 | rise_capacitance | 0.00282 | 0.00282 | -0.2% |
| sg13g2_mux2_1 | A0 | fall_capacitance | 0.00261 | 0.00274 | -4.8% |
| sg13g2_mux2_1 | A1 | capacitance | 0.00271 | 0.00288 | -6.0% |
| sg13g2_mux2_1 | A1 | rise_capacitance | 0.00282 | 0.00293 | -3.7% |
| sg13g2_mux2_1 | A1 | fall_capacitance | 0.00261 | 0.00284 | -8.3% |
| sg13g2_mux2_1 | S | capacitance | 0.00574 | 0.00505 | +13.7% |
| sg13g2_mux2_1 | S | rise_capacitance | 0.00582 | 0.00510 | +14.1% |
| sg13g2_mux2_1 | S | fall_capacitance | 0.00567 | 0.00500 | +13.3% |
| sg13g2_nand2_1 | A | capacitance | 0.00257 | 0.00289 | -11.0% |
| sg13g2_nand2_1 | A | rise_capacitance | 0.00258 | 0.00293 | -11.8% |
| sg13g2_nand2_1 | A | fall_capacitance | 0.00255 | 0.00284 | -10.3% |
| sg13g2_nand2_1 | B | capacitance | 0.00291 | 0.00298 | -2.1% |
| sg13g2_nand2_1 | B | rise_capacitance | 0.00303 | 0.00310 | -2.0% |
| sg13g2_nand2_1 | B | fall_capacitance | 0.00280 | 0.00286 | -2.3% |
| sg13g2_nor2_2 | A | capacitance | 0.00532 | 0.00580 | -8.3% |
| sg13g2_nor2_2 | A | rise_capacitance | 0.00534 | 0.00576 | -7.3% |
| sg13g2_nor2_2 | A | fall_capacitance | 0.00531 | 0.00585 | -9.2% |
| sg13g2_nor2_2 | B | capacitance | 0.00455 | 0.00560 | -18.8% |
| sg13g2_nor2_2 | B | rise_capacitance | 0.00469 | 0.00575 | -18.5% |
| sg13g2_nor2_2 | B | fall_capacitance | 0.00441 | 0.00546 | -19.1% |
| sg13g2_o21ai_1 | A1 | capacitance | 0.00322 | 0.00337 | -4.4% |
| sg13g2_o21ai_1 | A1 | rise_capacitance | 0.00328 | 0.00346 | -5.4% |
| sg13g2_o21ai_1 | A1 | fall_capacitance | 0.00317 | 0.00328 | -3.3% |
| sg13g2_o21ai_1 | A2 | capacitance | 0.00296 | 0.00334 | -11.3% |
| sg13g2_o21ai_1 | A2 | rise_capacitance | 0.00306 | 0.00353 | -13.4% |
| sg13g2_o21ai_1 | A2 | fall_capacitance | 0.00287 | 0.00315 | -8.9% |
| sg13g2_o21ai_1 | B1 | capacitance | 0.00298 | 0.00321 | -7.2% |
| sg13g2_o21ai_1 | B1 | rise_capacitance | 0.00301 | 0.00330 | -8.7% |
| sg13g2_o21ai_1 | B1 | fall_capacitance | 0.00294 | 0.00312 | -5.7% |
| sg13g2_xor2_1 | A | capacitance | 0.00566 | 0.00575 | -1.5% |
| sg13g2_xor2_1 | A | rise_capacitance | 0.00578 | 0.00581 | -0.6% |
| sg13g2_xor2_1 | A | fall_capacitance | 0.00554 | 0.00568 | -2.4% |
| sg13g2_xor2_1 | B | capacitance | 0.00520 | 0.00514 | +1.3% |
| sg13g2_xor2_1 | B | rise_capacitance | 0.00533 | 0.00522 | +2.2% |
| sg13g2_xor2_1 | B | fall_capacitance | 0.00508 | 0.00505 | +0.5% |

## epric arcs with no kit counterpart

- sg13g2_mux2_1 / X / A0 / !A1&!S
- sg13g2_mux2_1 / X / A0 / A1&!S
- sg13g2_mux2_1 / X / A1 / !A0&S
- sg13g2_mux2_1 / X / A1 / A0&S
- sg13g2_o21ai_1 / Y / B1 / A1&!A2
- sg13g2_o21ai_1 / Y / B1 / A1&A2

Regenerate: `make report` (runs `epric report`).
