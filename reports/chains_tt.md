# Random whole paths (tt)

`make chains`: 20 chains of 10 stages drawn with seed 20261216 from 56 cells of `build/library/sg13g2_epric_tt.lib`; each stage entered on a random input in a random sensitising state, 1-40 fF of wire on every net, a 50 ps launch edge, 10 fF at the end. OpenSTA with our library against transistor-level ngspice of the same chain (every net probed); the kit's Liberty through OpenSTA beside it; and our tables along the path's own slews (each stage's group chosen by its side state, its load the net capacitance OpenSTA reports, its input transition the previous stage's table transition).

- OpenSTA + epric: median -0.2%, worst +4.6%; over the 10% bound: 0 of 40 launches
- OpenSTA + the kit's Liberty on the same chains: median +2.6%, worst +6.3%
- epric's tables along the path's own slews: median -0.4%, worst -4.0%

OpenSTA keeps one transition per pin and edge, the worst over every timing arc into it: the arcs of a `when` state that `set_case_analysis` turns off, the arcs from a constant side input and the other launch's arcs still set it (report_slews), though the arrival follows the enabled arc only. Behind a non-unate or multi-state cell the next stage then sees a slower input than the circuit has; the column *worst stage* names the stage where OpenSTA's delay departs most from ngspice, with the input transition ngspice saw and the one OpenSTA used.

| chain | launch | ngspice ps | OpenSTA+epric ps | error | kit error | tables along the path | worst stage: cell, ngspice / OpenSTA / tables ps, input transition ngspice / OpenSTA ps | cells |
|---|---|---|---|---|---|---|---|---|
| chain_20261216_0 | rise | 1969.7 | 1957.9 | -0.6% | +0.3% | -0.6% | u7 or3_1 177.6 / 167.3 / 167.3, 29 / 29 | inv_8 mux2_1 dlygate4sd2_1 buf_1 a22oi_1 and2_1 or3_1 a21oi_1 a21oi_1 mux4_1 |
| chain_20261216_0 | fall | 1914.0 | 1935.0 | +1.1% | +1.4% | +0.9% | u3 dlygate4sd2_1 286.0 / 292.9 / 290.7, 89 / 94 | inv_8 mux2_1 dlygate4sd2_1 buf_1 a22oi_1 and2_1 or3_1 a21oi_1 a21oi_1 mux4_1 |
| chain_20261216_1 | rise | 1530.6 | 1495.2 | -2.3% | +0.9% | -3.2% | u9 inv_4 142.0 / 111.4 / 111.4, 424 / 379 | or2_2 a21oi_1 mux2_2 inv_1 xnor2_1 nand3_1 inv_4 nor2_1 inv_4 mux2_1 |
| chain_20261216_1 | fall | 1544.1 | 1539.2 | -0.3% | +4.0% | -2.0% | u6 nand3_1 219.0 / 247.0 / 223.6, 41 / 95 | or2_2 a21oi_1 mux2_2 inv_1 xnor2_1 nand3_1 inv_4 nor2_1 inv_4 mux2_1 |
| chain_20261216_2 | rise | 1546.0 | 1540.7 | -0.3% | +1.7% | -0.4% | u5 and4_1 250.7 / 256.1 / 256.1, 47 / 50 | mux2_1 mux4_1 dlygate4sd2_1 buf_2 and4_1 ebufn_4 and3_2 and2_1 nor4_2 nor2b_1 |
| chain_20261216_2 | fall | 1636.0 | 1632.9 | -0.2% | +2.8% | -0.3% | u1 mux2_1 137.5 / 131.4 / 131.4, 50 / 50 | mux2_1 mux4_1 dlygate4sd2_1 buf_2 and4_1 ebufn_4 and3_2 and2_1 nor4_2 nor2b_1 |
| chain_20261216_3 | rise | 1578.6 | 1572.0 | -0.4% | +3.1% | -0.8% | u5 xnor2_1 250.1 / 259.9 / 259.9, 22 / 22 | and4_1 or4_1 einvn_4 buf_16 xnor2_1 mux2_2 a21oi_2 ebufn_8 inv_16 nand3_1 |
| chain_20261216_3 | fall | 1495.1 | 1500.7 | +0.4% | +5.1% | -0.6% | u8 ebufn_8 132.8 / 144.3 / 133.5, 51 / 79 | and4_1 or4_1 einvn_4 buf_16 xnor2_1 mux2_2 a21oi_2 ebufn_8 inv_16 nand3_1 |
| chain_20261216_4 | rise | 1768.3 | 1781.3 | +0.7% | +2.0% | +0.7% | u3 nand2_1 291.7 / 308.9 / 308.9, 363 / 360 | or4_1 nand3_1 nand2_1 buf_16 buf_8 nand4_1 mux2_1 buf_8 inv_4 a21o_1 |
| chain_20261216_4 | fall | 1532.1 | 1557.7 | +1.7% | +3.5% | +1.5% | u3 nand2_1 261.1 / 286.7 / 286.5, 188 / 190 | or4_1 nand3_1 nand2_1 buf_16 buf_8 nand4_1 mux2_1 buf_8 inv_4 a21o_1 |
| chain_20261216_5 | rise | 1969.7 | 1953.3 | -0.8% | +1.2% | -0.9% | u10 inv_2 85.6 / 67.7 / 67.2, 230 / 219 | dlygate4sd2_1 a21oi_1 and4_2 and2_1 nor4_2 and4_1 buf_2 and3_1 xnor2_1 inv_2 |
| chain_20261216_5 | fall | 1800.4 | 1799.4 | -0.1% | +1.6% | -0.2% | u10 inv_2 102.3 / 81.2 / 81.0, 348 / 325 | dlygate4sd2_1 a21oi_1 and4_2 and2_1 nor4_2 and4_1 buf_2 and3_1 xnor2_1 inv_2 |
| chain_20261216_6 | rise | 1564.3 | 1571.1 | +0.4% | +0.6% | +0.4% | u5 nand3_1 232.5 / 240.3 / 240.3, 46 / 47 | or2_2 or3_1 and2_1 a21o_2 nand3_1 nor2b_2 nand2b_1 nand3b_1 or3_1 buf_1 |
| chain_20261216_6 | fall | 1664.5 | 1671.4 | +0.4% | +2.1% | +0.4% | u4 a21o_2 144.7 / 137.4 / 137.4, 31 / 33 | or2_2 or3_1 and2_1 a21o_2 nand3_1 nor2b_2 nand2b_1 nand3b_1 or3_1 buf_1 |
| chain_20261216_7 | rise | 2179.2 | 2159.1 | -0.9% | +1.2% | -1.2% | u9 nor3_2 159.9 / 145.8 / 145.8, 760 / 725 | nand4_1 a21o_2 or4_2 a221oi_1 o21ai_1 nand2b_1 einvn_2 nor4_1 nor3_2 ebufn_2 |
| chain_20261216_7 | fall | 1478.7 | 1500.2 | +1.4% | +3.4% | +0.8% | u5 o21ai_1 188.9 / 197.5 / 189.2, 68 / 89 | nand4_1 a21o_2 or4_2 a221oi_1 o21ai_1 nand2b_1 einvn_2 nor4_1 nor3_2 ebufn_2 |
| chain_20261216_8 | rise | 1888.5 | 1890.1 | +0.1% | -0.4% | +0.1% | u10 a21oi_1 167.7 / 155.6 / 155.6, 211 / 208 | and3_2 and2_1 and3_1 nand4_1 buf_2 inv_1 buf_1 nand2_1 xnor2_1 a21oi_1 |
| chain_20261216_8 | fall | 1466.5 | 1511.9 | +3.1% | +3.3% | +0.1% | u10 a21oi_1 139.5 / 175.1 / 132.3, 149 / 304 | and3_2 and2_1 and3_1 nand4_1 buf_2 inv_1 buf_1 nand2_1 xnor2_1 a21oi_1 |
| chain_20261216_9 | rise | 1839.6 | 1858.2 | +1.0% | +2.1% | +0.1% | u7 dlygate4sd2_1 239.6 / 257.3 / 242.8, 70 / 97 | mux4_1 nand4_1 nand3b_1 and2_2 and4_1 a21oi_1 dlygate4sd2_1 xnor2_1 ebufn_8 ebufn_2 |
| chain_20261216_9 | fall | 1602.0 | 1675.4 | +4.6% | +6.2% | +1.0% | u9 ebufn_8 151.8 / 190.3 / 149.2, 141 / 293 | mux4_1 nand4_1 nand3b_1 and2_2 and4_1 a21oi_1 dlygate4sd2_1 xnor2_1 ebufn_8 ebufn_2 |
| chain_20261216_10 | rise | 1758.6 | 1753.9 | -0.3% | +2.7% | -0.3% | u7 nor4_1 195.4 / 207.8 / 207.8, 104 / 107 | buf_4 dlygate4sd3_1 nor2b_2 nor3_1 ebufn_2 ebufn_2 nor4_1 buf_16 and4_2 a21oi_1 |
| chain_20261216_10 | fall | 2307.0 | 2325.3 | +0.8% | +3.2% | +0.8% | u7 nor4_1 707.1 / 762.0 / 762.0, 73 / 76 | buf_4 dlygate4sd3_1 nor2b_2 nor3_1 ebufn_2 ebufn_2 nor4_1 buf_16 and4_2 a21oi_1 |
| chain_20261216_11 | rise | 1460.4 | 1457.7 | -0.2% | +1.0% | -0.4% | u8 dlygate4sd3_1 470.6 / 475.5 / 475.5, 107 / 107 | o21ai_1 buf_2 and3_1 inv_2 a21oi_1 nor2b_1 nand3b_1 dlygate4sd3_1 nor2b_2 nor2_1 |
| chain_20261216_11 | fall | 1873.2 | 1897.8 | +1.3% | +2.2% | -0.3% | u2 buf_2 108.9 / 137.2 / 108.6, 69 / 153 | o21ai_1 buf_2 and3_1 inv_2 a21oi_1 nor2b_1 nand3b_1 dlygate4sd3_1 nor2b_2 nor2_1 |
| chain_20261216_12 | rise | 1466.9 | 1472.0 | +0.3% | +3.6% | +0.3% | u1 inv_1 60.1 / 55.2 / 55.2, 50 / 50 | inv_1 nor3_2 xnor2_1 ebufn_2 nand3_1 nand2_1 and2_2 dlygate4sd3_1 inv_2 buf_8 |
| chain_20261216_12 | fall | 1456.3 | 1458.9 | +0.2% | +2.6% | -0.1% | u4 ebufn_2 171.3 / 177.4 / 172.9, 68 / 84 | inv_1 nor3_2 xnor2_1 ebufn_2 nand3_1 nand2_1 and2_2 dlygate4sd3_1 inv_2 buf_8 |
| chain_20261216_13 | rise | 2203.6 | 2184.0 | -0.9% | +2.3% | -0.9% | u10 einvn_8 54.1 / 45.3 / 45.3, 143 / 107 | a21oi_1 dlygate4sd3_1 or2_2 nor2_1 a22oi_1 nand2_2 dlygate4sd2_1 nor3_2 or2_1 einvn_8 |
| chain_20261216_13 | fall | 2279.0 | 2276.5 | -0.1% | +2.7% | -0.3% | u10 einvn_8 57.9 / 45.9 / 45.9, 186 / 138 | a21oi_1 dlygate4sd3_1 or2_2 nor2_1 a22oi_1 nand2_2 dlygate4sd2_1 nor3_2 or2_1 einvn_8 |
| chain_20261216_14 | rise | 1729.2 | 1661.2 | -3.9% | +4.8% | -4.0% | u4 inv_16 123.7 / 74.4 / 74.4, 593 / 446 | mux2_2 nand2b_1 nor2_1 inv_16 buf_16 and3_1 nand3b_1 mux4_1 nor4_2 nor3_2 |
| chain_20261216_14 | fall | 1558.8 | 1535.1 | -1.5% | +5.0% | -1.8% | u4 inv_16 74.5 / 51.3 / 51.3, 253 / 184 | mux2_2 nand2b_1 nor2_1 inv_16 buf_16 and3_1 nand3b_1 mux4_1 nor4_2 nor3_2 |
| chain_20261216_15 | rise | 1666.3 | 1647.4 | -1.1% | +2.2% | -1.1% | u4 inv_2 116.4 / 94.0 / 94.0, 284 / 271 | xor2_1 a21o_2 o21ai_1 inv_2 inv_1 nand2_1 or2_2 and2_1 ebufn_4 inv_16 |
| chain_20261216_15 | fall | 1822.0 | 1819.4 | -0.1% | +3.6% | -1.8% | u4 inv_2 147.4 / 118.1 / 118.1, 499 / 471 | xor2_1 a21o_2 o21ai_1 inv_2 inv_1 nand2_1 or2_2 and2_1 ebufn_4 inv_16 |
| chain_20261216_16 | rise | 1221.9 | 1201.2 | -1.7% | +1.7% | -1.7% | u3 inv_2 122.4 / 110.2 / 110.2, 184 / 180 | dlygate4sd2_1 or2_1 inv_2 inv_4 einvn_2 nand2_1 nand2b_1 buf_2 buf_8 a21oi_1 |
| chain_20261216_16 | fall | 1236.3 | 1217.4 | -1.5% | +2.1% | -1.5% | u3 inv_2 114.8 / 104.7 / 104.7, 142 / 140 | dlygate4sd2_1 or2_1 inv_2 inv_4 einvn_2 nand2_1 nand2b_1 buf_2 buf_8 a21oi_1 |
| chain_20261216_17 | rise | 1053.3 | 1045.2 | -0.8% | +4.5% | -1.9% | u10 ebufn_4 110.4 / 122.0 / 110.5, 70 / 90 | nand2b_2 nor4_2 einvn_8 inv_8 buf_16 and2_1 mux2_1 xnor2_1 a221oi_1 ebufn_4 |
| chain_20261216_17 | fall | 1349.1 | 1314.9 | -2.5% | +6.3% | -3.4% | u3 einvn_8 114.0 / 82.6 / 82.6, 332 / 238 | nand2b_2 nor4_2 einvn_8 inv_8 buf_16 and2_1 mux2_1 xnor2_1 a221oi_1 ebufn_4 |
| chain_20261216_18 | rise | 1679.4 | 1683.0 | +0.2% | +4.3% | -1.2% | u3 xor2_1 264.8 / 289.4 / 267.0, 118 / 170 | nor2_2 a22oi_1 xor2_1 or2_1 ebufn_2 nor2b_2 nand3_1 inv_2 nand2_2 buf_4 |
| chain_20261216_18 | fall | 1553.6 | 1553.2 | -0.0% | +2.1% | -0.3% | u8 inv_2 103.0 / 89.3 / 89.3, 169 / 165 | nor2_2 a22oi_1 xor2_1 or2_1 ebufn_2 nor2b_2 nand3_1 inv_2 nand2_2 buf_4 |
| chain_20261216_19 | rise | 1129.2 | 1117.1 | -1.1% | +4.1% | -1.1% | u4 inv_16 59.0 / 40.5 / 40.5, 174 / 131 | nand2b_2 or4_2 nand2b_2 inv_16 nand2_2 or3_1 a21o_1 buf_16 nand2_2 nand4_1 |
| chain_20261216_19 | fall | 1521.4 | 1508.3 | -0.9% | +5.5% | -0.9% | u4 inv_16 66.9 / 44.8 / 44.8, 230 / 171 | nand2b_2 or4_2 nand2b_2 inv_16 nand2_2 or3_1 a21o_1 buf_16 nand2_2 nand4_1 |

Regenerate: `make chains` (CORNER=..., after `make library`).
