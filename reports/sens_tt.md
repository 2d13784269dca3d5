# Delay and transition sensitivities to Vth and L (tt)

Made by `epric sens-lib` (`make sens-lib`). Every number from ngspice: the library at tt and at +-h of dVthp, dVthn, dL (h = 10 mV, 10 mV, 1 nm), the monitor's shift hooks on every device of each cell (`epric char --shift`). Per timing group, table and point:

    k = D0 (y(+h) - y(-h)) / (2 h y0)   (D0 = 10 mV, 10 mV, 1 nm)    s = k * y0 (library units per D0)

Positive dVthp/dVthn is a larger |Vth| (a slower device), as in the monitor. Files: `sg13g2_inv_1.sens.csv`, `sg13g2_nand2_1.sens.csv`, `sg13g2_nor2_2.sens.csv`, `sg13g2_a21oi_1.sens.csv`, `sg13g2_o21ai_1.sens.csv`, `sg13g2_mux2_1.sens.csv`, `sg13g2_xor2_1.sens.csv`, `sg13g2_buf_8.sens.csv` (beside each per-cell Liberty, CSV: one row per point with value, kp, kn, kl, sp, sn, sl; JSON: the same as 7x7 arrays).

Characterisation: char tt,tt_dvp10mV,tt_dvpm10mV,tt_dvn10mV,tt_dvnm10mV,tt_dl1nm,tt_dlm1nm,tt_dvp30mV,tt_dvpm30mV,tt_dvn30mV,tt_dvnm30mV,tt_dl3nm,tt_dlm3nm: 0 cell-corners run, 104 skipped, 0 points, 0 decks, wall 12.7 s (pool 0.0 s on 2 workers), ngspice CPU 0.0 s.

## Per cell (points at >= 10 % of their table's largest |value|; median [min, max] over every timing group)

| cell | table | kP | kN | kL |
|---|---|---|---|---|
| sg13g2_a21oi_1 | cell_rise | +0.0223 [+0.0195, +0.0490] | -0.0001 [-0.0144, +0.0003] | +0.0087 [+0.0066, +0.0111] |
| sg13g2_a21oi_1 | cell_fall | -0.0002 [-0.0433, +0.0003] | +0.0238 [+0.0190, +0.0856] | -0.0007 [-0.0108, +0.0011] |
| sg13g2_a21oi_1 | rise_transition | +0.0183 [+0.0039, +0.0197] | -0.0000 [-0.0006, +0.0066] | +0.0097 [-0.0006, +0.0108] |
| sg13g2_a21oi_1 | fall_transition | +0.0000 [-0.0019, +0.0044] | +0.0161 [+0.0041, +0.0234] | +0.0008 [-0.0018, +0.0012] |
| sg13g2_buf_8 | cell_rise | +0.0108 [-0.0253, +0.0195] | +0.0135 [+0.0009, +0.0659] | +0.0066 [-0.0060, +0.0113] |
| sg13g2_buf_8 | cell_fall | +0.0138 [+0.0010, +0.0674] | +0.0103 [-0.0304, +0.0205] | +0.0058 [+0.0019, +0.0178] |
| sg13g2_buf_8 | rise_transition | +0.0181 [+0.0059, +0.0190] | -0.0000 [-0.0008, +0.0051] | +0.0106 [+0.0035, +0.0114] |
| sg13g2_buf_8 | fall_transition | +0.0000 [-0.0010, +0.0054] | +0.0207 [+0.0073, +0.0214] | +0.0011 [-0.0004, +0.0020] |
| sg13g2_inv_1 | cell_rise | +0.0203 [+0.0183, +0.0524] | -0.0002 [-0.0154, +0.0001] | +0.0080 [+0.0069, +0.0116] |
| sg13g2_inv_1 | cell_fall | -0.0002 [-0.0123, +0.0003] | +0.0215 [+0.0191, +0.0531] | -0.0008 [-0.0057, +0.0012] |
| sg13g2_inv_1 | rise_transition | +0.0135 [+0.0066, +0.0191] | +0.0003 [-0.0005, +0.0059] | +0.0082 [-0.0011, +0.0113] |
| sg13g2_inv_1 | fall_transition | +0.0002 [-0.0016, +0.0048] | +0.0143 [+0.0079, +0.0212] | +0.0007 [-0.0027, +0.0014] |
| sg13g2_mux2_1 | cell_rise | +0.0124 [-0.0198, +0.0636] | +0.0112 [-0.0259, +0.0664] | +0.0073 [-0.0060, +0.0152] |
| sg13g2_mux2_1 | cell_fall | +0.0111 [-0.0173, +0.0577] | +0.0115 [-0.0242, +0.0559] | +0.0056 [-0.0038, +0.0138] |
| sg13g2_mux2_1 | rise_transition | +0.0181 [+0.0016, +0.0191] | +0.0001 [-0.0008, +0.0105] | +0.0106 [+0.0026, +0.0115] |
| sg13g2_mux2_1 | fall_transition | +0.0004 [-0.0006, +0.0175] | +0.0203 [+0.0025, +0.0214] | +0.0014 [+0.0006, +0.0039] |
| sg13g2_nand2_1 | cell_rise | +0.0203 [+0.0182, +0.0534] | -0.0002 [-0.0139, +0.0001] | +0.0081 [+0.0069, +0.0118] |
| sg13g2_nand2_1 | cell_fall | -0.0001 [-0.0120, +0.0001] | +0.0246 [+0.0219, +0.0495] | -0.0005 [-0.0058, +0.0007] |
| sg13g2_nand2_1 | rise_transition | +0.0137 [+0.0065, +0.0187] | +0.0000 [-0.0006, +0.0056] | +0.0082 [-0.0004, +0.0109] |
| sg13g2_nand2_1 | fall_transition | +0.0000 [-0.0002, +0.0052] | +0.0206 [+0.0034, +0.0234] | +0.0007 [-0.0008, +0.0012] |
| sg13g2_nor2_2 | cell_rise | +0.0226 [+0.0203, +0.0609] | -0.0003 [-0.0263, +0.0001] | +0.0083 [+0.0066, +0.0130] |
| sg13g2_nor2_2 | cell_fall | -0.0004 [-0.0648, +0.0000] | +0.0236 [+0.0190, +0.1238] | -0.0013 [-0.0162, +0.0011] |
| sg13g2_nor2_2 | rise_transition | +0.0158 [+0.0045, +0.0197] | +0.0001 [-0.0004, +0.0066] | +0.0086 [-0.0008, +0.0106] |
| sg13g2_nor2_2 | fall_transition | +0.0001 [-0.0042, +0.0037] | +0.0110 [+0.0069, +0.0213] | +0.0005 [-0.0019, +0.0013] |
| sg13g2_o21ai_1 | cell_rise | +0.0213 [+0.0180, +0.0665] | -0.0001 [-0.0435, +0.0001] | +0.0056 [+0.0044, +0.0119] |
| sg13g2_o21ai_1 | cell_fall | -0.0002 [-0.0136, +0.0002] | +0.0232 [+0.0201, +0.0564] | -0.0005 [-0.0059, +0.0006] |
| sg13g2_o21ai_1 | rise_transition | +0.0164 [+0.0040, +0.0195] | +0.0000 [-0.0009, +0.0060] | +0.0067 [-0.0004, +0.0084] |
| sg13g2_o21ai_1 | fall_transition | -0.0000 [-0.0026, +0.0038] | +0.0185 [+0.0030, +0.0217] | +0.0007 [-0.0010, +0.0012] |
| sg13g2_xor2_1 | cell_rise | +0.0219 [-0.0211, +0.0490] | +0.0005 [-0.0109, +0.0651] | +0.0084 [-0.0064, +0.0109] |
| sg13g2_xor2_1 | cell_fall | -0.0001 [-0.0432, +0.0740] | +0.0233 [-0.0334, +0.0856] | +0.0005 [-0.0108, +0.0172] |
| sg13g2_xor2_1 | rise_transition | +0.0194 [+0.0039, +0.0198] | -0.0000 [-0.0006, +0.0048] | +0.0102 [+0.0015, +0.0104] |
| sg13g2_xor2_1 | fall_transition | -0.0001 [-0.0020, +0.0047] | +0.0205 [+0.0045, +0.0233] | +0.0009 [-0.0006, +0.0027] |

## First order against libraries shifted directly by +-30 mV / +-3 nm

Prediction y0 + s dx / D0 per point against the library characterised at the shift. `worst`/`median`: |prediction - direct| / |direct| over every point of the cell's groups; `worst ps`: the largest absolute difference; `curvature share`: median of |prediction - direct| / |direct - y0| (the part of the change the first order misses). `state` groups hold one sensitising state (a single-state arc or a `when` group); `default` groups of state-dependent arcs are the point-wise worst of their states, and where two states cross (xor2, mux2 S at slow input and light load) the worst changes state inside the +-h step: the table has a kink there and its first order is only as good as the kink allows.

**state groups**: worst 3.74% (sg13g2_mux2_1 A1|A0&S rise_transition (6,0), shift +0, +30, +0), median over rows 0.113%, curvature share median 5.8%.

| cell | kind | shift (mV, mV, nm) | worst | worst ps | median | curvature share | worst at |
|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | delay | +30, +0, +0 | 0.59% | 8.31 | 0.191% | 5.4% | B1|!A1&!A2 cell_fall (6,0) |
| sg13g2_a21oi_1 | transition | +30, +0, +0 | 0.49% | 11.36 | 0.095% | 6.8% | B1|!A1&!A2 rise_transition (5,4) |
| sg13g2_buf_8 | delay | +30, +0, +0 | 0.50% | 4.74 | 0.201% | 4.8% | A cell_rise (0,6) |
| sg13g2_buf_8 | transition | +30, +0, +0 | 0.55% | 5.38 | 0.182% | 9.2% | A rise_transition (0,5) |
| sg13g2_inv_1 | delay | +30, +0, +0 | 0.83% | 4.43 | 0.152% | 6.3% | A cell_fall (6,0) |
| sg13g2_inv_1 | transition | +30, +0, +0 | 0.59% | 5.96 | 0.097% | 8.3% | A rise_transition (2,3) |
| sg13g2_mux2_1 | delay | +30, +0, +0 | 0.40% | 4.46 | 0.198% | 5.3% | A0|A1&!S cell_rise (0,5) |
| sg13g2_mux2_1 | transition | +30, +0, +0 | 2.30% | 8.21 | 0.197% | 8.5% | A0|!A1&!S fall_transition (6,0) |
| sg13g2_nand2_1 | delay | +30, +0, +0 | 0.58% | 3.48 | 0.142% | 5.6% | A cell_fall (6,0) |
| sg13g2_nand2_1 | transition | +30, +0, +0 | 0.45% | 4.66 | 0.068% | 8.2% | A rise_transition (1,5) |
| sg13g2_nor2_2 | delay | +30, +0, +0 | 0.85% | 4.39 | 0.208% | 5.1% | B cell_fall (6,0) |
| sg13g2_nor2_2 | transition | +30, +0, +0 | 0.48% | 5.65 | 0.111% | 7.3% | A rise_transition (2,5) |
| sg13g2_o21ai_1 | delay | +30, +0, +0 | 0.97% | 9.28 | 0.163% | 5.4% | B1|A1&A2 cell_fall (6,0) |
| sg13g2_o21ai_1 | transition | +30, +0, +0 | 0.52% | 11.78 | 0.089% | 7.2% | B1|!A1&A2 rise_transition (2,6) |
| sg13g2_xor2_1 | delay | +30, +0, +0 | 0.54% | 8.65 | 0.232% | 5.4% | B|A cell_rise (5,0) |
| sg13g2_xor2_1 | transition | +30, +0, +0 | 0.48% | 10.64 | 0.113% | 6.5% | B|A fall_transition (5,0) |
| sg13g2_a21oi_1 | delay | -30, +0, +0 | 1.02% | 7.28 | 0.201% | 5.5% | A1 cell_rise (6,0) |
| sg13g2_a21oi_1 | transition | -30, +0, +0 | 0.49% | 10.29 | 0.105% | 7.2% | B1|!A1&!A2 rise_transition (6,6) |
| sg13g2_buf_8 | delay | -30, +0, +0 | 0.46% | 4.10 | 0.215% | 4.6% | A cell_fall (6,0) |
| sg13g2_buf_8 | transition | -30, +0, +0 | 0.60% | 6.32 | 0.153% | 9.7% | A rise_transition (5,3) |
| sg13g2_inv_1 | delay | -30, +0, +0 | 2.38% | 3.71 | 0.146% | 5.9% | A cell_rise (6,0) |
| sg13g2_inv_1 | transition | -30, +0, +0 | 0.65% | 6.86 | 0.103% | 9.3% | A rise_transition (1,1) |
| sg13g2_mux2_1 | delay | -30, +0, +0 | 0.45% | 4.39 | 0.198% | 5.3% | S|!A0&A1 cell_fall (6,0) |
| sg13g2_mux2_1 | transition | -30, +0, +0 | 2.19% | 6.49 | 0.186% | 8.9% | A1|!A0&S fall_transition (6,0) |
| sg13g2_nand2_1 | delay | -30, +0, +0 | 1.65% | 3.21 | 0.153% | 5.6% | A cell_rise (6,0) |
| sg13g2_nand2_1 | transition | -30, +0, +0 | 0.54% | 5.53 | 0.088% | 8.9% | B rise_transition (6,0) |
| sg13g2_nor2_2 | delay | -30, +0, +0 | 1.37% | 3.80 | 0.206% | 5.0% | A cell_rise (6,0) |
| sg13g2_nor2_2 | transition | -30, +0, +0 | 0.47% | 4.99 | 0.114% | 7.1% | A rise_transition (1,1) |
| sg13g2_o21ai_1 | delay | -30, +0, +0 | 1.08% | 8.39 | 0.168% | 5.5% | B1|A1&!A2 cell_rise (6,0) |
| sg13g2_o21ai_1 | transition | -30, +0, +0 | 0.63% | 10.77 | 0.074% | 7.6% | B1|A1&A2 rise_transition (1,4) |
| sg13g2_xor2_1 | delay | -30, +0, +0 | 1.01% | 7.81 | 0.240% | 5.3% | B|A cell_rise (6,0) |
| sg13g2_xor2_1 | transition | -30, +0, +0 | 0.48% | 10.50 | 0.135% | 7.3% | B|A rise_transition (0,2) |
| sg13g2_a21oi_1 | delay | +0, +30, +0 | 1.13% | 7.41 | 0.185% | 6.1% | B1|!A1&!A2 cell_rise (6,0) |
| sg13g2_a21oi_1 | transition | +0, +30, +0 | 0.52% | 8.77 | 0.100% | 7.3% | B1|A1&!A2 fall_transition (1,0) |
| sg13g2_buf_8 | delay | +0, +30, +0 | 0.51% | 4.42 | 0.208% | 5.7% | A cell_fall (6,0) |
| sg13g2_buf_8 | transition | +0, +30, +0 | 0.52% | 4.99 | 0.239% | 8.1% | A fall_transition (0,6) |
| sg13g2_inv_1 | delay | +0, +30, +0 | 1.87% | 3.90 | 0.184% | 5.9% | A cell_rise (6,0) |
| sg13g2_inv_1 | transition | +0, +30, +0 | 0.55% | 5.11 | 0.145% | 8.3% | A fall_transition (6,0) |
| sg13g2_mux2_1 | delay | +0, +30, +0 | 0.47% | 4.80 | 0.191% | 5.2% | A1|!A0&S cell_fall (2,6) |
| sg13g2_mux2_1 | transition | +0, +30, +0 | 3.74% | 5.68 | 0.279% | 9.8% | A1|A0&S rise_transition (6,0) |
| sg13g2_nand2_1 | delay | +0, +30, +0 | 1.29% | 7.46 | 0.220% | 6.0% | A cell_rise (6,0) |
| sg13g2_nand2_1 | transition | +0, +30, +0 | 0.56% | 8.79 | 0.146% | 7.4% | B rise_transition (6,0) |
| sg13g2_nor2_2 | delay | +0, +30, +0 | 1.17% | 2.42 | 0.182% | 5.6% | B cell_rise (6,0) |
| sg13g2_nor2_2 | transition | +0, +30, +0 | 0.43% | 3.63 | 0.090% | 7.3% | A fall_transition (0,1) |
| sg13g2_o21ai_1 | delay | +0, +30, +0 | 0.54% | 6.83 | 0.202% | 5.8% | A2 cell_fall (6,0) |
| sg13g2_o21ai_1 | transition | +0, +30, +0 | 0.48% | 8.46 | 0.131% | 6.9% | B1|!A1&A2 fall_transition (1,6) |
| sg13g2_xor2_1 | delay | +0, +30, +0 | 0.80% | 7.48 | 0.188% | 5.7% | B|A cell_rise (6,0) |
| sg13g2_xor2_1 | transition | +0, +30, +0 | 0.66% | 8.57 | 0.084% | 7.9% | A|!B rise_transition (6,0) |
| sg13g2_a21oi_1 | delay | +0, -30, +0 | 2.00% | 6.66 | 0.197% | 6.1% | B1|A1&!A2 cell_fall (6,0) |
| sg13g2_a21oi_1 | transition | +0, -30, +0 | 0.50% | 7.57 | 0.100% | 7.7% | A2 fall_transition (2,4) |
| sg13g2_buf_8 | delay | +0, -30, +0 | 0.41% | 3.95 | 0.213% | 5.8% | A cell_fall (3,6) |
| sg13g2_buf_8 | transition | +0, -30, +0 | 0.54% | 4.02 | 0.204% | 9.7% | A rise_transition (5,0) |
| sg13g2_inv_1 | delay | +0, -30, +0 | 1.05% | 4.07 | 0.191% | 5.8% | A cell_fall (6,0) |
| sg13g2_inv_1 | transition | +0, -30, +0 | 0.49% | 4.18 | 0.133% | 8.0% | A fall_transition (2,6) |
| sg13g2_mux2_1 | delay | +0, -30, +0 | 0.50% | 4.43 | 0.198% | 5.2% | S|!A0&A1 cell_rise (5,0) |
| sg13g2_mux2_1 | transition | +0, -30, +0 | 3.70% | 4.47 | 0.260% | 11.3% | A0|A1&!S rise_transition (6,0) |
| sg13g2_nand2_1 | delay | +0, -30, +0 | 0.72% | 6.71 | 0.258% | 6.2% | B cell_fall (4,0) |
| sg13g2_nand2_1 | transition | +0, -30, +0 | 0.56% | 8.66 | 0.146% | 8.2% | B fall_transition (3,6) |
| sg13g2_nor2_2 | delay | +0, -30, +0 | 2.61% | 2.43 | 0.184% | 5.5% | B cell_fall (6,0) |
| sg13g2_nor2_2 | transition | +0, -30, +0 | 0.53% | 2.28 | 0.105% | 8.1% | B fall_transition (0,0) |
| sg13g2_o21ai_1 | delay | +0, -30, +0 | 1.69% | 6.16 | 0.219% | 5.9% | A2 cell_fall (6,0) |
| sg13g2_o21ai_1 | transition | +0, -30, +0 | 0.49% | 7.39 | 0.137% | 7.4% | B1|A1&A2 fall_transition (0,5) |
| sg13g2_xor2_1 | delay | +0, -30, +0 | 0.56% | 6.66 | 0.198% | 5.7% | A|B cell_fall (5,0) |
| sg13g2_xor2_1 | transition | +0, -30, +0 | 0.65% | 8.12 | 0.103% | 8.5% | B|A fall_transition (0,0) |
| sg13g2_a21oi_1 | delay | +0, +0, +3 | 0.21% | 2.44 | 0.042% | 3.0% | B1|!A1&A2 cell_rise (5,0) |
| sg13g2_a21oi_1 | transition | +0, +0, +3 | 0.35% | 4.43 | 0.038% | 4.7% | A1 fall_transition (4,0) |
| sg13g2_buf_8 | delay | +0, +0, +3 | 0.17% | 1.46 | 0.045% | 2.7% | A cell_fall (2,6) |
| sg13g2_buf_8 | transition | +0, +0, +3 | 0.30% | 3.00 | 0.049% | 5.1% | A fall_transition (6,1) |
| sg13g2_inv_1 | delay | +0, +0, +3 | 0.28% | 1.39 | 0.048% | 3.6% | A cell_rise (5,0) |
| sg13g2_inv_1 | transition | +0, +0, +3 | 0.33% | 4.09 | 0.053% | 10.2% | A rise_transition (2,6) |
| sg13g2_mux2_1 | delay | +0, +0, +3 | 0.12% | 1.17 | 0.045% | 2.7% | A0|!A1&!S cell_fall (0,6) |
| sg13g2_mux2_1 | transition | +0, +0, +3 | 0.38% | 4.78 | 0.046% | 4.3% | A0|A1&!S rise_transition (5,6) |
| sg13g2_nand2_1 | delay | +0, +0, +3 | 0.26% | 1.34 | 0.044% | 3.2% | A cell_rise (6,0) |
| sg13g2_nand2_1 | transition | +0, +0, +3 | 0.25% | 1.53 | 0.037% | 7.0% | B rise_transition (3,0) |
| sg13g2_nor2_2 | delay | +0, +0, +3 | 0.16% | 1.19 | 0.045% | 3.1% | B cell_rise (6,2) |
| sg13g2_nor2_2 | transition | +0, +0, +3 | 0.29% | 1.44 | 0.034% | 5.7% | A fall_transition (3,0) |
| sg13g2_o21ai_1 | delay | +0, +0, +3 | 0.18% | 0.78 | 0.020% | 2.3% | B1|A1&A2 cell_fall (6,0) |
| sg13g2_o21ai_1 | transition | +0, +0, +3 | 0.35% | 4.75 | 0.026% | 5.4% | B1|A1&A2 rise_transition (6,0) |
| sg13g2_xor2_1 | delay | +0, +0, +3 | 0.12% | 2.01 | 0.047% | 2.7% | B|A cell_rise (0,4) |
| sg13g2_xor2_1 | transition | +0, +0, +3 | 0.25% | 3.43 | 0.039% | 3.0% | B|A fall_transition (6,0) |
| sg13g2_a21oi_1 | delay | +0, +0, -3 | 0.26% | 2.22 | 0.053% | 3.3% | B1|!A1&!A2 cell_fall (0,4) |
| sg13g2_a21oi_1 | transition | +0, +0, -3 | 0.41% | 4.23 | 0.049% | 6.4% | A1 fall_transition (4,0) |
| sg13g2_buf_8 | delay | +0, +0, -3 | 0.15% | 1.26 | 0.057% | 2.9% | A cell_fall (1,6) |
| sg13g2_buf_8 | transition | +0, +0, -3 | 0.25% | 2.97 | 0.052% | 4.4% | A rise_transition (5,6) |
| sg13g2_inv_1 | delay | +0, +0, -3 | 0.25% | 1.32 | 0.050% | 3.9% | A cell_rise (6,0) |
| sg13g2_inv_1 | transition | +0, +0, -3 | 0.37% | 2.91 | 0.052% | 9.9% | A rise_transition (1,3) |
| sg13g2_mux2_1 | delay | +0, +0, -3 | 0.15% | 1.40 | 0.056% | 3.0% | A1|!A0&S cell_fall (1,6) |
| sg13g2_mux2_1 | transition | +0, +0, -3 | 0.51% | 5.95 | 0.058% | 4.1% | A1|!A0&S rise_transition (5,6) |
| sg13g2_nand2_1 | delay | +0, +0, -3 | 0.37% | 2.14 | 0.058% | 3.9% | A cell_rise (6,0) |
| sg13g2_nand2_1 | transition | +0, +0, -3 | 0.38% | 2.34 | 0.051% | 8.1% | B rise_transition (4,1) |
| sg13g2_nor2_2 | delay | +0, +0, -3 | 0.18% | 1.41 | 0.053% | 3.1% | B cell_rise (6,0) |
| sg13g2_nor2_2 | transition | +0, +0, -3 | 0.28% | 1.47 | 0.042% | 6.4% | A fall_transition (6,3) |
| sg13g2_o21ai_1 | delay | +0, +0, -3 | 0.17% | 0.78 | 0.021% | 2.3% | B1|!A1&A2 cell_rise (6,0) |
| sg13g2_o21ai_1 | transition | +0, +0, -3 | 0.28% | 5.06 | 0.029% | 5.3% | B1|A1&!A2 rise_transition (6,6) |
| sg13g2_xor2_1 | delay | +0, +0, -3 | 0.22% | 2.05 | 0.057% | 3.0% | B|!A cell_fall (2,6) |
| sg13g2_xor2_1 | transition | +0, +0, -3 | 0.28% | 1.92 | 0.048% | 3.6% | B|A fall_transition (6,0) |

**default groups**: worst 19.18% (sg13g2_xor2_1 B cell_fall (6,0), shift -30, +0, +0), median over rows 0.093%, curvature share median 5.7%.

| cell | kind | shift (mV, mV, nm) | worst | worst ps | median | curvature share | worst at |
|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | delay | +30, +0, +0 | 1.20% | 7.54 | 0.186% | 5.4% | B1 cell_fall (6,0) |
| sg13g2_a21oi_1 | transition | +30, +0, +0 | 0.39% | 9.76 | 0.080% | 7.1% | B1 rise_transition (1,3) |
| sg13g2_mux2_1 | delay | +30, +0, +0 | 13.52% | 55.67 | 0.218% | 5.6% | S cell_rise (6,0) |
| sg13g2_mux2_1 | transition | +30, +0, +0 | 2.30% | 6.76 | 0.218% | 8.3% | A0 fall_transition (6,0) |
| sg13g2_o21ai_1 | delay | +30, +0, +0 | 0.55% | 4.09 | 0.153% | 4.9% | B1 cell_rise (6,0) |
| sg13g2_o21ai_1 | transition | +30, +0, +0 | 0.41% | 4.99 | 0.046% | 6.7% | B1 rise_transition (0,5) |
| sg13g2_xor2_1 | delay | +30, +0, +0 | 7.51% | 27.93 | 0.212% | 5.8% | A cell_fall (6,0) |
| sg13g2_xor2_1 | transition | +30, +0, +0 | 0.90% | 9.63 | 0.075% | 6.5% | B rise_transition (1,0) |
| sg13g2_a21oi_1 | delay | -30, +0, +0 | 1.00% | 6.92 | 0.203% | 5.5% | B1 cell_fall (6,0) |
| sg13g2_a21oi_1 | transition | -30, +0, +0 | 0.40% | 9.25 | 0.116% | 6.9% | B1 rise_transition (1,6) |
| sg13g2_mux2_1 | delay | -30, +0, +0 | 12.01% | 61.81 | 0.211% | 5.7% | S cell_fall (6,1) |
| sg13g2_mux2_1 | transition | -30, +0, +0 | 2.19% | 6.91 | 0.207% | 8.7% | A1 fall_transition (6,0) |
| sg13g2_o21ai_1 | delay | -30, +0, +0 | 1.08% | 3.78 | 0.165% | 4.8% | B1 cell_rise (6,0) |
| sg13g2_o21ai_1 | transition | -30, +0, +0 | 0.54% | 6.65 | 0.063% | 7.0% | B1 rise_transition (1,4) |
| sg13g2_xor2_1 | delay | -30, +0, +0 | 19.18% | 60.19 | 0.214% | 6.0% | B cell_fall (6,0) |
| sg13g2_xor2_1 | transition | -30, +0, +0 | 0.84% | 10.06 | 0.082% | 7.0% | B rise_transition (2,1) |
| sg13g2_a21oi_1 | delay | +0, +30, +0 | 0.98% | 3.90 | 0.182% | 5.9% | B1 cell_fall (6,0) |
| sg13g2_a21oi_1 | transition | +0, +30, +0 | 0.52% | 3.86 | 0.086% | 6.8% | B1 fall_transition (1,0) |
| sg13g2_mux2_1 | delay | +0, +30, +0 | 11.16% | 64.93 | 0.204% | 5.3% | S cell_fall (6,1) |
| sg13g2_mux2_1 | transition | +0, +30, +0 | 3.74% | 5.30 | 0.284% | 9.8% | A1 rise_transition (6,0) |
| sg13g2_o21ai_1 | delay | +0, +30, +0 | 0.51% | 6.43 | 0.206% | 5.9% | B1 cell_rise (6,0) |
| sg13g2_o21ai_1 | transition | +0, +30, +0 | 0.44% | 7.58 | 0.141% | 7.1% | B1 fall_transition (0,1) |
| sg13g2_xor2_1 | delay | +0, +30, +0 | 18.16% | 62.81 | 0.217% | 5.0% | B cell_fall (6,0) |
| sg13g2_xor2_1 | transition | +0, +30, +0 | 0.51% | 8.57 | 0.071% | 7.6% | B fall_transition (0,2) |
| sg13g2_a21oi_1 | delay | +0, -30, +0 | 3.08% | 3.71 | 0.194% | 5.5% | B1 cell_fall (6,0) |
| sg13g2_a21oi_1 | transition | +0, -30, +0 | 0.49% | 3.85 | 0.095% | 7.4% | B1 fall_transition (2,4) |
| sg13g2_mux2_1 | delay | +0, -30, +0 | 18.29% | 68.21 | 0.228% | 5.9% | S cell_rise (6,0) |
| sg13g2_mux2_1 | transition | +0, -30, +0 | 3.70% | 4.34 | 0.272% | 10.5% | A0 rise_transition (6,0) |
| sg13g2_o21ai_1 | delay | +0, -30, +0 | 0.59% | 6.03 | 0.211% | 5.9% | B1 cell_fall (6,0) |
| sg13g2_o21ai_1 | transition | +0, -30, +0 | 0.48% | 6.99 | 0.161% | 7.2% | B1 fall_transition (1,1) |
| sg13g2_xor2_1 | delay | +0, -30, +0 | 8.65% | 28.55 | 0.221% | 4.9% | A cell_fall (6,0) |
| sg13g2_xor2_1 | transition | +0, -30, +0 | 0.65% | 8.12 | 0.091% | 7.5% | B fall_transition (0,0) |
| sg13g2_a21oi_1 | delay | +0, +0, +3 | 0.10% | 1.64 | 0.043% | 2.8% | B1 cell_rise (6,0) |
| sg13g2_a21oi_1 | transition | +0, +0, +3 | 0.22% | 2.40 | 0.033% | 3.6% | B1 fall_transition (3,2) |
| sg13g2_mux2_1 | delay | +0, +0, +3 | 1.81% | 6.82 | 0.046% | 2.7% | S cell_rise (5,0) |
| sg13g2_mux2_1 | transition | +0, +0, +3 | 0.23% | 2.79 | 0.044% | 3.9% | A0 rise_transition (1,2) |
| sg13g2_o21ai_1 | delay | +0, +0, +3 | 0.10% | 0.55 | 0.020% | 2.3% | B1 cell_rise (6,0) |
| sg13g2_o21ai_1 | transition | +0, +0, +3 | 0.28% | 4.18 | 0.023% | 4.2% | B1 rise_transition (2,6) |
| sg13g2_xor2_1 | delay | +0, +0, +3 | 0.91% | 2.01 | 0.042% | 3.0% | A cell_fall (1,1) |
| sg13g2_xor2_1 | transition | +0, +0, +3 | 0.25% | 2.25 | 0.037% | 3.9% | B fall_transition (6,0) |
| sg13g2_a21oi_1 | delay | +0, +0, -3 | 0.11% | 1.66 | 0.053% | 3.1% | B1 cell_rise (5,0) |
| sg13g2_a21oi_1 | transition | +0, +0, -3 | 0.21% | 2.99 | 0.042% | 4.9% | B1 fall_transition (6,6) |
| sg13g2_mux2_1 | delay | +0, +0, -3 | 0.75% | 2.95 | 0.056% | 3.0% | S cell_fall (5,1) |
| sg13g2_mux2_1 | transition | +0, +0, -3 | 0.35% | 4.07 | 0.057% | 3.8% | A1 rise_transition (5,6) |
| sg13g2_o21ai_1 | delay | +0, +0, -3 | 0.12% | 0.53 | 0.022% | 2.3% | B1 cell_rise (6,0) |
| sg13g2_o21ai_1 | transition | +0, +0, -3 | 0.28% | 5.06 | 0.028% | 5.9% | B1 rise_transition (6,6) |
| sg13g2_xor2_1 | delay | +0, +0, -3 | 2.48% | 7.36 | 0.054% | 3.3% | A cell_fall (6,0) |
| sg13g2_xor2_1 | transition | +0, +0, -3 | 0.28% | 1.64 | 0.047% | 5.7% | B fall_transition (6,0) |


## Step study (the monitor's, repeated for cells)

On inv_1, nand2_1, xor2_1: |k(h) - k(default h)| over every point at >= 10 % of its table's largest value, in units of k (0.001 = 0.1 % of the value per 10 mV or 1 nm):

| half step Vth / L | kP median | kP 95 % | kN median | kN 95 % | kL median | kL 95 % |
|---|---|---|---|---|---|---|
| 2.5 mV / 0.25 nm | 0.00008 | 0.00114 | 0.00008 | 0.00108 | 0.00007 | 0.00103 |
| 5 mV / 0.5 nm | 0.00004 | 0.00057 | 0.00004 | 0.00061 | 0.00004 | 0.00053 |
| 20 mV / 2 nm | 0.00003 | 0.00034 | 0.00003 | 0.00031 | 0.00002 | 0.00026 |
