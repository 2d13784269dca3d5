# epric across corners and PVTs

Per corner and cell: the median over the cell's tables of the per-table median |error| and the worst |error| of any point, against the kit's shipped file of the same PVT (ss <-> slow, ff <-> fast, tt <-> typ; sf/fs have none), and against held-out ngspice points (6 per group, independent deck; ok = every table within 5 % or the excess is the grid's own interpolation error, as at tt).

Worst per-table median vs shipped, per PVT: tt 7.0%, tt_1p50V_25C 6.5%, ss 6.1%, ss_1p35V_125C 7.0%, ff 6.8%, ff_1p65V_m40C 7.1% (bound 25 %, as at tt); held-out: tt 8/8 cells ok, tt_1p50V_25C 8/8 cells ok, ss 8/8 cells ok, ss_1p35V_125C 8/8 cells ok, ff 8/8 cells ok, ff_1p65V_m40C 8/8 cells ok, sf 8/8 cells ok, fs 8/8 cells ok.

| corner | V | T | cell | vs shipped: worst point | median | worst-table median | held-out: median | worst | ok |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 25 | sg13g2_inv_1 | 4.8% | 0.7% | 1.1% | 0.9% | 8.1% | yes |
| tt | 1.2 | 25 | sg13g2_nand2_1 | 12.3% | 0.5% | 0.7% | 0.6% | 8.9% | yes |
| tt | 1.2 | 25 | sg13g2_nor2_2 | 9.1% | 1.6% | 1.7% | 1.3% | 10.0% | yes |
| tt | 1.2 | 25 | sg13g2_a21oi_1 | 10.5% | 0.6% | 1.3% | 0.5% | 14.9% | yes |
| tt | 1.2 | 25 | sg13g2_o21ai_1 | 63.2% | 0.5% | 3.0% | 0.4% | 10.7% | yes |
| tt | 1.2 | 25 | sg13g2_mux2_1 | 39.1% | 1.1% | 4.7% | 0.3% | 5.9% | yes |
| tt | 1.2 | 25 | sg13g2_xor2_1 | 107.4% | 0.5% | 1.3% | 0.5% | 6.6% | yes |
| tt | 1.2 | 25 | sg13g2_buf_8 | 20.9% | 4.6% | 7.0% | 0.9% | 7.0% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_inv_1 | 3.7% | 0.7% | 1.7% | 1.1% | 9.8% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_nand2_1 | 10.6% | 0.8% | 1.1% | 0.7% | 9.7% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_nor2_2 | 134.8% | 1.6% | 2.4% | 1.2% | 14.0% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_a21oi_1 | 66.7% | 0.8% | 2.0% | 0.9% | 19.0% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_o21ai_1 | 99.6% | 0.8% | 2.4% | 0.5% | 13.8% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_mux2_1 | 134.6% | 1.1% | 2.7% | 0.5% | 6.0% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_xor2_1 | 96.7% | 0.7% | 1.4% | 0.6% | 6.7% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_buf_8 | 19.5% | 4.6% | 6.5% | 0.8% | 6.7% | yes |
| ss | 1.08 | 125 | sg13g2_inv_1 | 5.7% | 0.3% | 0.5% | 0.8% | 5.2% | yes |
| ss | 1.08 | 125 | sg13g2_nand2_1 | 11.9% | 0.4% | 0.8% | 0.4% | 7.7% | yes |
| ss | 1.08 | 125 | sg13g2_nor2_2 | 9.1% | 1.2% | 1.4% | 0.8% | 9.7% | yes |
| ss | 1.08 | 125 | sg13g2_a21oi_1 | 11.4% | 0.4% | 1.0% | 0.5% | 14.5% | yes |
| ss | 1.08 | 125 | sg13g2_o21ai_1 | 52.8% | 0.6% | 3.4% | 0.2% | 8.8% | yes |
| ss | 1.08 | 125 | sg13g2_mux2_1 | 39.3% | 1.1% | 6.1% | 0.3% | 5.8% | yes |
| ss | 1.08 | 125 | sg13g2_xor2_1 | 111.1% | 0.5% | 1.5% | 0.4% | 5.5% | yes |
| ss | 1.08 | 125 | sg13g2_buf_8 | 21.3% | 3.9% | 6.1% | 0.8% | 7.0% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_inv_1 | 4.9% | 0.7% | 0.9% | 0.9% | 7.3% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_nand2_1 | 13.5% | 0.5% | 0.6% | 0.6% | 8.6% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_nor2_2 | 30.7% | 1.7% | 2.0% | 1.1% | 11.5% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_a21oi_1 | 11.7% | 0.6% | 0.9% | 0.5% | 16.1% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_o21ai_1 | 67.7% | 0.6% | 3.2% | 0.3% | 11.2% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_mux2_1 | 39.0% | 1.2% | 5.5% | 0.3% | 5.8% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_xor2_1 | 102.3% | 0.5% | 1.1% | 0.5% | 6.2% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_buf_8 | 20.8% | 4.2% | 7.0% | 0.8% | 6.5% | yes |
| ff | 1.32 | -40 | sg13g2_inv_1 | 12.8% | 0.9% | 1.3% | 1.2% | 11.5% | yes |
| ff | 1.32 | -40 | sg13g2_nand2_1 | 21.5% | 0.6% | 1.0% | 0.7% | 11.4% | yes |
| ff | 1.32 | -40 | sg13g2_nor2_2 | 10.6% | 1.7% | 2.4% | 1.3% | 10.6% | yes |
| ff | 1.32 | -40 | sg13g2_a21oi_1 | 17.3% | 1.0% | 1.7% | 0.7% | 15.8% | yes |
| ff | 1.32 | -40 | sg13g2_o21ai_1 | 68.3% | 0.7% | 2.7% | 0.6% | 12.6% | yes |
| ff | 1.32 | -40 | sg13g2_mux2_1 | 37.5% | 1.1% | 4.3% | 0.5% | 6.5% | yes |
| ff | 1.32 | -40 | sg13g2_xor2_1 | 173.3% | 0.8% | 1.8% | 0.6% | 7.4% | yes |
| ff | 1.32 | -40 | sg13g2_buf_8 | 18.4% | 5.2% | 6.8% | 0.9% | 6.7% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_inv_1 | 10.0% | 1.4% | 2.5% | 1.2% | 12.0% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_nand2_1 | 116.9% | 1.1% | 1.5% | 0.9% | 12.4% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_nor2_2 | 357.7% | 2.5% | 3.5% | 1.2% | 19.9% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_a21oi_1 | 231.0% | 1.4% | 2.9% | 0.9% | 23.4% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_o21ai_1 | 318.6% | 1.2% | 2.1% | 0.7% | 17.0% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_mux2_1 | 36.2% | 1.5% | 6.1% | 0.5% | 6.1% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_xor2_1 | 121.2% | 1.2% | 1.8% | 0.7% | 7.4% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_buf_8 | 18.0% | 5.6% | 7.1% | 0.8% | 6.7% | yes |
| sf | 1.2 | 25 | sg13g2_inv_1 | n/a | n/a | n/a | 0.8% | 9.5% | yes |
| sf | 1.2 | 25 | sg13g2_nand2_1 | n/a | n/a | n/a | 0.6% | 10.1% | yes |
| sf | 1.2 | 25 | sg13g2_nor2_2 | n/a | n/a | n/a | 1.3% | 11.1% | yes |
| sf | 1.2 | 25 | sg13g2_a21oi_1 | n/a | n/a | n/a | 0.7% | 17.3% | yes |
| sf | 1.2 | 25 | sg13g2_o21ai_1 | n/a | n/a | n/a | 0.3% | 9.2% | yes |
| sf | 1.2 | 25 | sg13g2_mux2_1 | n/a | n/a | n/a | 0.4% | 6.7% | yes |
| sf | 1.2 | 25 | sg13g2_xor2_1 | n/a | n/a | n/a | 0.6% | 7.7% | yes |
| sf | 1.2 | 25 | sg13g2_buf_8 | n/a | n/a | n/a | 0.9% | 6.1% | yes |
| fs | 1.2 | 25 | sg13g2_inv_1 | n/a | n/a | n/a | 0.8% | 8.7% | yes |
| fs | 1.2 | 25 | sg13g2_nand2_1 | n/a | n/a | n/a | 0.7% | 8.0% | yes |
| fs | 1.2 | 25 | sg13g2_nor2_2 | n/a | n/a | n/a | 1.1% | 14.6% | yes |
| fs | 1.2 | 25 | sg13g2_a21oi_1 | n/a | n/a | n/a | 0.5% | 19.6% | yes |
| fs | 1.2 | 25 | sg13g2_o21ai_1 | n/a | n/a | n/a | 0.5% | 12.7% | yes |
| fs | 1.2 | 25 | sg13g2_mux2_1 | n/a | n/a | n/a | 0.4% | 6.8% | yes |
| fs | 1.2 | 25 | sg13g2_xor2_1 | n/a | n/a | n/a | 0.5% | 7.1% | yes |
| fs | 1.2 | 25 | sg13g2_buf_8 | n/a | n/a | n/a | 0.9% | 7.1% | yes |

## Extracted netlists at tt (Magic, C only: build/extract/c3aa7230/sg13g2_stdcell_extracted.spice)

Median over the cell's tables of the per-table median |error| vs the shipped typ 1.20 V tables (mission bound 10 % per table), beside the plain schematic netlist; held-out ngspice runs use the extracted netlist.

Tables over the 10 % mission bound with the extracted netlist (4): sg13g2_mux2_1 S - cell_rise 14.6% (bias +14.6%); sg13g2_mux2_1 S - cell_fall 17.5% (bias +17.5%); sg13g2_mux2_1 S A0&!A1 cell_rise 11.8% (bias +11.8%); sg13g2_mux2_1 S A0&!A1 cell_fall 13.6% (bias +13.6%).

| cell | extracted C [fF] | plain: median | worst-table median | extracted: median | worst-table median | held-out (extracted): median | worst | ok |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 0.89 | 0.7% | 1.1% | 0.6% | 0.8% | 0.9% | 7.4% | yes |
| sg13g2_nand2_1 | 1.59 | 0.5% | 0.7% | 0.8% | 1.0% | 0.6% | 8.2% | yes |
| sg13g2_nor2_2 | 2.36 | 1.6% | 1.7% | 0.8% | 1.0% | 1.2% | 8.4% | yes |
| sg13g2_a21oi_1 | 1.93 | 0.6% | 1.3% | 0.6% | 1.1% | 0.5% | 13.7% | yes |
| sg13g2_o21ai_1 | 2.14 | 0.5% | 3.0% | 0.7% | 3.2% | 0.4% | 9.8% | yes |
| sg13g2_mux2_1 | 5.00 | 1.1% | 4.7% | 3.4% | 17.5% | 0.3% | 4.4% | yes |
| sg13g2_xor2_1 | 3.31 | 0.5% | 1.3% | 0.6% | 9.3% | 0.6% | 6.1% | yes |
| sg13g2_buf_8 | 5.94 | 4.6% | 7.0% | 2.5% | 3.3% | 0.9% | 5.6% | yes |

## Ordering ff < tt < ss (ff: sg13g2_epric_ff.lib, tt: sg13g2_epric_tt.lib, ss: sg13g2_epric_ss.lib)

6468 table points in 33 timing groups; 0 violate ff < tt < ss.

Regenerate: `make corners corners-report` (libraries), `make check-corners` (held-out, whole path and planted faults at every corner: reports/accuracy_<corner>.md).
