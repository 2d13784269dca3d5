# epric char, corner tt: written tables vs the kit's shipped tables

Library: `build/lib/sg13g2_epric_tt.lib`; reference: `sg13g2_stdcell_typ_1p20V_25C.lib` (only compared, never copied).
Relative error = ours / kit - 1 over all 49 points of each table. Arcs whose `when` state
the kit does not list are listed at the end, not compared with another state.
Bounds: median |error| per table <= 25%; pin capacitance within 25%.

**Largest per-table median: 7.9%. Largest pin-capacitance error: 17.7%.**

| cell | pin | related_pin | when | table | median abs | median (signed) | worst | note |
|---|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | Y | A1 | - | cell_rise | 2.3% | -2.0% | +7.1% |  |
| sg13g2_a21oi_1 | Y | A1 | - | cell_fall | 4.2% | -3.5% | +9.3% |  |
| sg13g2_a21oi_1 | Y | A1 | - | rise_transition | 2.0% | -0.6% | +7.5% |  |
| sg13g2_a21oi_1 | Y | A1 | - | fall_transition | 4.2% | -2.7% | -14.5% |  |
| sg13g2_a21oi_1 | Y | A2 | - | cell_rise | 2.2% | -1.7% | +7.9% |  |
| sg13g2_a21oi_1 | Y | A2 | - | cell_fall | 3.1% | -2.3% | +9.8% |  |
| sg13g2_a21oi_1 | Y | A2 | - | rise_transition | 2.1% | -0.8% | -6.6% |  |
| sg13g2_a21oi_1 | Y | A2 | - | fall_transition | 3.4% | -2.5% | -10.5% |  |
| sg13g2_a21oi_1 | Y | B1 | - | cell_rise | 3.2% | -2.3% | -7.7% |  |
| sg13g2_a21oi_1 | Y | B1 | - | cell_fall | 6.0% | -5.0% | -12.1% |  |
| sg13g2_a21oi_1 | Y | B1 | - | rise_transition | 2.1% | -1.1% | -10.4% |  |
| sg13g2_a21oi_1 | Y | B1 | - | fall_transition | 6.5% | -5.4% | -18.7% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | cell_rise | 3.8% | -2.8% | -8.3% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | cell_fall | 5.9% | -4.9% | -12.1% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | rise_transition | 3.4% | -2.3% | -11.7% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&!A2 | fall_transition | 6.6% | -4.9% | -18.9% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | cell_rise | 3.3% | -2.2% | -7.6% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | cell_fall | 5.9% | -4.9% | -12.0% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | rise_transition | 2.3% | -0.9% | -10.2% |  |
| sg13g2_a21oi_1 | Y | B1 | !A1&A2 | fall_transition | 6.7% | -4.8% | -19.0% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | cell_rise | 3.2% | -2.3% | -7.7% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | cell_fall | 6.0% | -5.0% | -12.1% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | rise_transition | 2.1% | -1.1% | -10.4% |  |
| sg13g2_a21oi_1 | Y | B1 | A1&!A2 | fall_transition | 6.5% | -5.4% | -18.7% |  |
| sg13g2_buf_8 | X | A | - | cell_rise | 5.9% | -5.9% | -20.6% |  |
| sg13g2_buf_8 | X | A | - | cell_fall | 7.9% | -7.9% | -18.0% |  |
| sg13g2_buf_8 | X | A | - | rise_transition | 2.1% | -2.1% | -27.1% |  |
| sg13g2_buf_8 | X | A | - | fall_transition | 4.0% | -4.0% | -27.4% |  |
| sg13g2_inv_1 | Y | A | - | cell_rise | 3.2% | -3.2% | -9.3% |  |
| sg13g2_inv_1 | Y | A | - | cell_fall | 4.7% | -4.7% | -12.1% |  |
| sg13g2_inv_1 | Y | A | - | rise_transition | 4.1% | -4.0% | -13.5% |  |
| sg13g2_inv_1 | Y | A | - | fall_transition | 6.3% | -5.4% | -20.5% |  |
| sg13g2_mux2_1 | X | A0 | - | cell_rise | 1.6% | -0.1% | -7.2% |  |
| sg13g2_mux2_1 | X | A0 | - | cell_fall | 1.2% | -0.8% | +6.7% |  |
| sg13g2_mux2_1 | X | A0 | - | rise_transition | 1.0% | -0.7% | +30.6% |  |
| sg13g2_mux2_1 | X | A0 | - | fall_transition | 2.0% | -2.0% | -14.9% |  |
| sg13g2_mux2_1 | X | A1 | - | cell_rise | 1.2% | +0.2% | +12.3% |  |
| sg13g2_mux2_1 | X | A1 | - | cell_fall | 1.3% | -0.9% | +6.8% |  |
| sg13g2_mux2_1 | X | A1 | - | rise_transition | 1.2% | -1.2% | -16.0% |  |
| sg13g2_mux2_1 | X | A1 | - | fall_transition | 2.1% | -2.1% | -15.2% |  |
| sg13g2_mux2_1 | X | S | - | cell_rise | 3.9% | +3.9% | +35.6% |  |
| sg13g2_mux2_1 | X | S | - | cell_fall | 4.2% | +4.2% | +23.6% |  |
| sg13g2_mux2_1 | X | S | - | rise_transition | 1.1% | -1.1% | -11.5% |  |
| sg13g2_mux2_1 | X | S | - | fall_transition | 1.8% | -1.8% | -8.7% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | cell_rise | 1.2% | -0.2% | +5.0% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | cell_fall | 0.9% | -0.5% | -4.2% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | rise_transition | 1.1% | -1.1% | -11.5% |  |
| sg13g2_mux2_1 | X | S | !A0&A1 | fall_transition | 1.9% | -1.9% | -8.7% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | cell_rise | 1.6% | -1.6% | -5.5% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | cell_fall | 1.2% | -0.9% | -3.9% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | rise_transition | 1.0% | -1.0% | -7.8% |  |
| sg13g2_mux2_1 | X | S | A0&!A1 | fall_transition | 1.8% | -1.8% | -6.6% |  |
| sg13g2_nand2_1 | Y | A | - | cell_rise | 4.4% | -2.7% | -9.2% |  |
| sg13g2_nand2_1 | Y | A | - | cell_fall | 4.3% | -3.4% | +11.3% |  |
| sg13g2_nand2_1 | Y | A | - | rise_transition | 3.8% | -2.6% | -13.4% |  |
| sg13g2_nand2_1 | Y | A | - | fall_transition | 3.4% | -2.5% | -14.7% |  |
| sg13g2_nand2_1 | Y | B | - | cell_rise | 4.3% | -2.6% | +9.9% |  |
| sg13g2_nand2_1 | Y | B | - | cell_fall | 3.3% | -2.3% | +11.7% |  |
| sg13g2_nand2_1 | Y | B | - | rise_transition | 3.9% | -2.8% | -13.3% |  |
| sg13g2_nand2_1 | Y | B | - | fall_transition | 3.8% | -2.1% | -10.6% |  |
| sg13g2_nor2_2 | Y | A | - | cell_rise | 4.0% | -4.0% | -13.5% |  |
| sg13g2_nor2_2 | Y | A | - | cell_fall | 5.5% | -5.5% | -16.5% |  |
| sg13g2_nor2_2 | Y | A | - | rise_transition | 3.6% | -3.6% | -9.8% |  |
| sg13g2_nor2_2 | Y | A | - | fall_transition | 6.8% | -6.8% | -21.2% |  |
| sg13g2_nor2_2 | Y | B | - | cell_rise | 4.0% | -4.0% | -12.2% |  |
| sg13g2_nor2_2 | Y | B | - | cell_fall | 5.8% | -5.8% | -14.3% |  |
| sg13g2_nor2_2 | Y | B | - | rise_transition | 4.1% | -4.1% | -11.5% |  |
| sg13g2_nor2_2 | Y | B | - | fall_transition | 6.7% | -6.4% | -25.3% |  |
| sg13g2_o21ai_1 | Y | A1 | - | cell_rise | 1.6% | -1.0% | +7.0% |  |
| sg13g2_o21ai_1 | Y | A1 | - | cell_fall | 3.0% | -2.2% | +11.4% |  |
| sg13g2_o21ai_1 | Y | A1 | - | rise_transition | 1.1% | -0.2% | +8.4% |  |
| sg13g2_o21ai_1 | Y | A1 | - | fall_transition | 3.2% | -1.7% | +9.9% |  |
| sg13g2_o21ai_1 | Y | A2 | - | cell_rise | 2.8% | -2.0% | -7.3% |  |
| sg13g2_o21ai_1 | Y | A2 | - | cell_fall | 3.1% | -2.3% | +9.6% |  |
| sg13g2_o21ai_1 | Y | A2 | - | rise_transition | 1.2% | -0.2% | -9.8% |  |
| sg13g2_o21ai_1 | Y | A2 | - | fall_transition | 3.0% | -2.0% | +11.5% |  |
| sg13g2_o21ai_1 | Y | B1 | - | cell_rise | 4.2% | -2.9% | +15.6% |  |
| sg13g2_o21ai_1 | Y | B1 | - | cell_fall | 4.2% | -1.0% | +63.6% |  |
| sg13g2_o21ai_1 | Y | B1 | - | rise_transition | 4.1% | +0.3% | +46.6% |  |
| sg13g2_o21ai_1 | Y | B1 | - | fall_transition | 4.1% | -0.1% | +48.8% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | cell_rise | 4.5% | -3.2% | -9.1% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | cell_fall | 4.7% | -3.3% | +10.3% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | rise_transition | 4.3% | -2.0% | -13.4% |  |
| sg13g2_o21ai_1 | Y | B1 | !A1&A2 | fall_transition | 3.4% | -1.7% | -13.6% |  |
| sg13g2_xor2_1 | X | A | - | cell_rise | 2.7% | -0.1% | +84.3% |  |
| sg13g2_xor2_1 | X | A | - | cell_fall | 3.9% | -2.3% | +94.5% |  |
| sg13g2_xor2_1 | X | A | - | rise_transition | 2.0% | -0.8% | +9.1% |  |
| sg13g2_xor2_1 | X | A | - | fall_transition | 3.2% | -2.4% | -10.5% |  |
| sg13g2_xor2_1 | X | A | !B | cell_rise | 1.0% | -0.2% | -5.4% |  |
| sg13g2_xor2_1 | X | A | !B | cell_fall | 1.1% | -0.8% | -3.5% |  |
| sg13g2_xor2_1 | X | A | !B | rise_transition | 0.5% | -0.5% | +4.1% |  |
| sg13g2_xor2_1 | X | A | !B | fall_transition | 1.3% | -1.3% | -3.5% |  |
| sg13g2_xor2_1 | X | A | B | cell_rise | 2.8% | -2.6% | +8.3% |  |
| sg13g2_xor2_1 | X | A | B | cell_fall | 3.2% | -2.3% | +9.6% |  |
| sg13g2_xor2_1 | X | A | B | rise_transition | 2.0% | -0.8% | +9.1% |  |
| sg13g2_xor2_1 | X | A | B | fall_transition | 3.2% | -2.4% | -10.5% |  |
| sg13g2_xor2_1 | X | B | - | cell_rise | 2.8% | -0.1% | +109.2% |  |
| sg13g2_xor2_1 | X | B | - | cell_fall | 5.4% | -3.1% | +101.4% |  |
| sg13g2_xor2_1 | X | B | - | rise_transition | 2.6% | -0.1% | +31.8% |  |
| sg13g2_xor2_1 | X | B | - | fall_transition | 4.2% | -2.7% | -14.5% |  |
| sg13g2_xor2_1 | X | B | !A | cell_rise | 0.9% | -0.5% | -4.0% |  |
| sg13g2_xor2_1 | X | B | !A | cell_fall | 1.2% | -1.2% | -5.5% |  |
| sg13g2_xor2_1 | X | B | !A | rise_transition | 0.8% | -0.7% | +7.1% |  |
| sg13g2_xor2_1 | X | B | !A | fall_transition | 1.4% | -1.4% | -5.6% |  |
| sg13g2_xor2_1 | X | B | A | cell_rise | 3.2% | -2.7% | +6.9% |  |
| sg13g2_xor2_1 | X | B | A | cell_fall | 4.1% | -3.5% | -9.3% |  |
| sg13g2_xor2_1 | X | B | A | rise_transition | 2.0% | -0.6% | +12.5% |  |
| sg13g2_xor2_1 | X | B | A | fall_transition | 4.2% | -2.7% | -14.5% |  |

## Pin capacitance (pF)

| cell | pin | attribute | epric | kit | error |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | capacitance | 0.00273 | 0.00301 | -9.5% |
| sg13g2_a21oi_1 | A1 | rise_capacitance | 0.00269 | 0.00299 | -9.9% |
| sg13g2_a21oi_1 | A1 | fall_capacitance | 0.00277 | 0.00304 | -9.0% |
| sg13g2_a21oi_1 | A2 | capacitance | 0.00290 | 0.00305 | -4.8% |
| sg13g2_a21oi_1 | A2 | rise_capacitance | 0.00293 | 0.00310 | -5.2% |
| sg13g2_a21oi_1 | A2 | fall_capacitance | 0.00287 | 0.00300 | -4.3% |
| sg13g2_a21oi_1 | B1 | capacitance | 0.00274 | 0.00288 | -4.7% |
| sg13g2_a21oi_1 | B1 | rise_capacitance | 0.00290 | 0.00295 | -1.6% |
| sg13g2_a21oi_1 | B1 | fall_capacitance | 0.00258 | 0.00281 | -8.0% |
| sg13g2_buf_8 | A | capacitance | 0.00965 | 0.00857 | +12.6% |
| sg13g2_buf_8 | A | rise_capacitance | 0.00966 | 0.00871 | +11.0% |
| sg13g2_buf_8 | A | fall_capacitance | 0.00963 | 0.00842 | +14.4% |
| sg13g2_inv_1 | A | capacitance | 0.00307 | 0.00287 | +7.0% |
| sg13g2_inv_1 | A | rise_capacitance | 0.00313 | 0.00292 | +7.1% |
| sg13g2_inv_1 | A | fall_capacitance | 0.00301 | 0.00282 | +6.9% |
| sg13g2_mux2_1 | A0 | capacitance | 0.00277 | 0.00278 | -0.2% |
| sg13g2_mux2_1 | A0 | rise_capacitance | 0.00279 | 0.00282 | -1.2% |
| sg13g2_mux2_1 | A0 | fall_capacitance | 0.00276 | 0.00274 | +0.7% |
| sg13g2_mux2_1 | A1 | capacitance | 0.00277 | 0.00288 | -3.8% |
| sg13g2_mux2_1 | A1 | rise_capacitance | 0.00279 | 0.00293 | -4.7% |
| sg13g2_mux2_1 | A1 | fall_capacitance | 0.00276 | 0.00284 | -2.9% |
| sg13g2_mux2_1 | S | capacitance | 0.00557 | 0.00505 | +10.3% |
| sg13g2_mux2_1 | S | rise_capacitance | 0.00560 | 0.00510 | +9.9% |
| sg13g2_mux2_1 | S | fall_capacitance | 0.00555 | 0.00500 | +10.8% |
| sg13g2_nand2_1 | A | capacitance | 0.00263 | 0.00289 | -9.0% |
| sg13g2_nand2_1 | A | rise_capacitance | 0.00257 | 0.00293 | -12.4% |
| sg13g2_nand2_1 | A | fall_capacitance | 0.00269 | 0.00284 | -5.5% |
| sg13g2_nand2_1 | B | capacitance | 0.00297 | 0.00298 | -0.2% |
| sg13g2_nand2_1 | B | rise_capacitance | 0.00305 | 0.00310 | -1.4% |
| sg13g2_nand2_1 | B | fall_capacitance | 0.00289 | 0.00286 | +1.1% |
| sg13g2_nor2_2 | A | capacitance | 0.00548 | 0.00580 | -5.5% |
| sg13g2_nor2_2 | A | rise_capacitance | 0.00553 | 0.00576 | -3.9% |
| sg13g2_nor2_2 | A | fall_capacitance | 0.00543 | 0.00585 | -7.1% |
| sg13g2_nor2_2 | B | capacitance | 0.00477 | 0.00560 | -14.8% |
| sg13g2_nor2_2 | B | rise_capacitance | 0.00506 | 0.00575 | -12.1% |
| sg13g2_nor2_2 | B | fall_capacitance | 0.00449 | 0.00546 | -17.7% |
| sg13g2_o21ai_1 | A1 | capacitance | 0.00323 | 0.00337 | -4.2% |
| sg13g2_o21ai_1 | A1 | rise_capacitance | 0.00325 | 0.00346 | -6.1% |
| sg13g2_o21ai_1 | A1 | fall_capacitance | 0.00321 | 0.00328 | -2.2% |
| sg13g2_o21ai_1 | A2 | capacitance | 0.00297 | 0.00334 | -11.0% |
| sg13g2_o21ai_1 | A2 | rise_capacitance | 0.00307 | 0.00353 | -13.0% |
| sg13g2_o21ai_1 | A2 | fall_capacitance | 0.00288 | 0.00315 | -8.8% |
| sg13g2_o21ai_1 | B1 | capacitance | 0.00305 | 0.00321 | -4.9% |
| sg13g2_o21ai_1 | B1 | rise_capacitance | 0.00301 | 0.00330 | -8.6% |
| sg13g2_o21ai_1 | B1 | fall_capacitance | 0.00309 | 0.00312 | -0.9% |
| sg13g2_xor2_1 | A | capacitance | 0.00564 | 0.00575 | -1.8% |
| sg13g2_xor2_1 | A | rise_capacitance | 0.00569 | 0.00581 | -2.0% |
| sg13g2_xor2_1 | A | fall_capacitance | 0.00558 | 0.00568 | -1.6% |
| sg13g2_xor2_1 | B | capacitance | 0.00513 | 0.00514 | -0.0% |
| sg13g2_xor2_1 | B | rise_capacitance | 0.00518 | 0.00522 | -0.8% |
| sg13g2_xor2_1 | B | fall_capacitance | 0.00509 | 0.00505 | +0.7% |

## epric arcs with no kit counterpart

- sg13g2_mux2_1 / X / A0 / !A1&!S
- sg13g2_mux2_1 / X / A0 / A1&!S
- sg13g2_mux2_1 / X / A1 / !A0&S
- sg13g2_mux2_1 / X / A1 / A0&S
- sg13g2_o21ai_1 / Y / B1 / A1&!A2
- sg13g2_o21ai_1 / Y / B1 / A1&A2

Regenerate: `make report` (runs `epric report`).
