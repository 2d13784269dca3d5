# epric across corners and PVTs

Per corner and cell: the median over the cell's tables of the per-table median |error| and the worst |error| of any point, against the kit's shipped file of the same PVT (ss <-> slow, ff <-> fast, tt <-> typ; sf/fs have none), and against held-out ngspice points (6 per group, independent deck; ok = every table within 5 % or the excess is the grid's own interpolation error, as at tt).

Worst per-table median vs shipped, per PVT: tt 8.9%, tt_1p50V_25C 14.1%, ss 7.4%, ss_1p35V_125C 9.7%, ff 11.3%, ff_1p65V_m40C 18.2% (bound 25 %, as at tt); held-out: tt 8/8 cells ok, tt_1p50V_25C 8/8 cells ok, ss 8/8 cells ok, ss_1p35V_125C 8/8 cells ok, ff 8/8 cells ok, ff_1p65V_m40C 8/8 cells ok, sf 8/8 cells ok, fs 8/8 cells ok.

| corner | V | T | cell | vs shipped: worst point | median | worst-table median | held-out: median | worst | ok |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 25 | sg13g2_inv_1 | 32.0% | 3.7% | 4.6% | 1.7% | 7.4% | yes |
| tt | 1.2 | 25 | sg13g2_nand2_1 | 36.3% | 2.8% | 6.2% | 1.1% | 10.8% | yes |
| tt | 1.2 | 25 | sg13g2_nor2_2 | 30.3% | 3.8% | 6.4% | 1.7% | 12.9% | yes |
| tt | 1.2 | 25 | sg13g2_a21oi_1 | 34.8% | 1.9% | 6.2% | 1.1% | 12.4% | yes |
| tt | 1.2 | 25 | sg13g2_o21ai_1 | 60.9% | 2.4% | 8.9% | 0.6% | 14.2% | yes |
| tt | 1.2 | 25 | sg13g2_mux2_1 | 55.7% | 1.6% | 5.4% | 0.4% | 5.6% | yes |
| tt | 1.2 | 25 | sg13g2_xor2_1 | 109.8% | 1.5% | 7.4% | 0.9% | 10.6% | yes |
| tt | 1.2 | 25 | sg13g2_buf_8 | 26.4% | 2.8% | 6.3% | 0.6% | 10.4% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_inv_1 | 21.3% | 4.1% | 14.1% | 1.7% | 10.3% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_nand2_1 | 28.2% | 4.0% | 12.3% | 1.2% | 11.3% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_nor2_2 | 94.8% | 4.9% | 14.1% | 1.6% | 14.4% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_a21oi_1 | 37.1% | 3.2% | 13.9% | 1.3% | 17.7% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_o21ai_1 | 106.8% | 3.6% | 13.0% | 0.8% | 12.5% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_mux2_1 | 162.0% | 1.6% | 8.6% | 0.3% | 5.8% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_xor2_1 | 99.8% | 2.1% | 12.0% | 0.9% | 9.5% | yes |
| tt_1p50V_25C | 1.5 | 25 | sg13g2_buf_8 | 20.6% | 2.7% | 4.9% | 0.9% | 7.6% | yes |
| ss | 1.08 | 125 | sg13g2_inv_1 | 22.9% | 3.0% | 3.6% | 1.3% | 4.8% | yes |
| ss | 1.08 | 125 | sg13g2_nand2_1 | 28.9% | 1.8% | 3.8% | 0.6% | 10.3% | yes |
| ss | 1.08 | 125 | sg13g2_nor2_2 | 22.4% | 3.3% | 4.9% | 1.3% | 8.6% | yes |
| ss | 1.08 | 125 | sg13g2_a21oi_1 | 28.7% | 2.0% | 4.1% | 0.8% | 17.4% | yes |
| ss | 1.08 | 125 | sg13g2_o21ai_1 | 58.8% | 2.3% | 7.4% | 0.4% | 12.3% | yes |
| ss | 1.08 | 125 | sg13g2_mux2_1 | 51.4% | 1.4% | 6.6% | 0.3% | 5.7% | yes |
| ss | 1.08 | 125 | sg13g2_xor2_1 | 112.8% | 1.1% | 4.7% | 0.5% | 7.7% | yes |
| ss | 1.08 | 125 | sg13g2_buf_8 | 21.9% | 2.6% | 6.0% | 0.7% | 8.3% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_inv_1 | 23.5% | 3.2% | 6.1% | 1.4% | 6.8% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_nand2_1 | 29.6% | 2.9% | 7.7% | 0.9% | 10.4% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_nor2_2 | 23.5% | 3.7% | 6.2% | 1.5% | 12.6% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_a21oi_1 | 28.9% | 2.7% | 7.8% | 1.1% | 12.7% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_o21ai_1 | 72.7% | 2.9% | 9.7% | 0.5% | 10.6% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_mux2_1 | 40.9% | 1.3% | 6.9% | 0.4% | 5.5% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_xor2_1 | 105.0% | 1.7% | 8.3% | 0.7% | 9.7% | yes |
| ss_1p35V_125C | 1.35 | 125 | sg13g2_buf_8 | 21.8% | 2.2% | 5.2% | 0.7% | 8.9% | yes |
| ff | 1.32 | -40 | sg13g2_inv_1 | 26.1% | 4.3% | 5.5% | 1.8% | 11.1% | yes |
| ff | 1.32 | -40 | sg13g2_nand2_1 | 30.7% | 3.9% | 7.9% | 1.3% | 12.7% | yes |
| ff | 1.32 | -40 | sg13g2_nor2_2 | 25.9% | 4.7% | 6.2% | 1.7% | 15.0% | yes |
| ff | 1.32 | -40 | sg13g2_a21oi_1 | 30.0% | 3.5% | 7.6% | 1.5% | 17.8% | yes |
| ff | 1.32 | -40 | sg13g2_o21ai_1 | 73.6% | 3.8% | 11.3% | 0.9% | 12.1% | yes |
| ff | 1.32 | -40 | sg13g2_mux2_1 | 37.3% | 1.9% | 5.8% | 0.4% | 6.2% | yes |
| ff | 1.32 | -40 | sg13g2_xor2_1 | 179.9% | 1.8% | 7.6% | 1.2% | 12.2% | yes |
| ff | 1.32 | -40 | sg13g2_buf_8 | 20.4% | 3.1% | 5.2% | 0.9% | 7.3% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_inv_1 | 21.5% | 6.0% | 16.4% | 2.2% | 12.7% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_nand2_1 | 73.3% | 5.9% | 15.2% | 1.2% | 15.0% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_nor2_2 | 289.1% | 6.8% | 15.3% | 2.0% | 14.6% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_a21oi_1 | 181.0% | 6.6% | 18.2% | 1.5% | 19.8% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_o21ai_1 | 252.9% | 7.6% | 15.9% | 1.0% | 15.6% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_mux2_1 | 41.0% | 2.2% | 10.9% | 0.5% | 6.6% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_xor2_1 | 155.2% | 3.1% | 15.0% | 1.4% | 7.9% | yes |
| ff_1p65V_m40C | 1.65 | -40 | sg13g2_buf_8 | 20.0% | 3.0% | 4.0% | 0.9% | 7.9% | yes |
| sf | 1.2 | 25 | sg13g2_inv_1 | n/a | n/a | n/a | 1.4% | 6.9% | yes |
| sf | 1.2 | 25 | sg13g2_nand2_1 | n/a | n/a | n/a | 0.9% | 12.3% | yes |
| sf | 1.2 | 25 | sg13g2_nor2_2 | n/a | n/a | n/a | 1.7% | 11.6% | yes |
| sf | 1.2 | 25 | sg13g2_a21oi_1 | n/a | n/a | n/a | 1.2% | 14.2% | yes |
| sf | 1.2 | 25 | sg13g2_o21ai_1 | n/a | n/a | n/a | 0.6% | 14.6% | yes |
| sf | 1.2 | 25 | sg13g2_mux2_1 | n/a | n/a | n/a | 0.4% | 5.7% | yes |
| sf | 1.2 | 25 | sg13g2_xor2_1 | n/a | n/a | n/a | 1.0% | 9.0% | yes |
| sf | 1.2 | 25 | sg13g2_buf_8 | n/a | n/a | n/a | 0.9% | 6.9% | yes |
| fs | 1.2 | 25 | sg13g2_inv_1 | n/a | n/a | n/a | 1.6% | 8.2% | yes |
| fs | 1.2 | 25 | sg13g2_nand2_1 | n/a | n/a | n/a | 0.9% | 11.3% | yes |
| fs | 1.2 | 25 | sg13g2_nor2_2 | n/a | n/a | n/a | 1.7% | 13.7% | yes |
| fs | 1.2 | 25 | sg13g2_a21oi_1 | n/a | n/a | n/a | 1.1% | 15.9% | yes |
| fs | 1.2 | 25 | sg13g2_o21ai_1 | n/a | n/a | n/a | 0.7% | 10.2% | yes |
| fs | 1.2 | 25 | sg13g2_mux2_1 | n/a | n/a | n/a | 0.4% | 6.5% | yes |
| fs | 1.2 | 25 | sg13g2_xor2_1 | n/a | n/a | n/a | 0.8% | 11.2% | yes |
| fs | 1.2 | 25 | sg13g2_buf_8 | n/a | n/a | n/a | 0.9% | 10.8% | yes |

## Extracted netlists at tt (Magic, C only: build/extract/c3aa7230/sg13g2_stdcell_extracted.spice)

Median over the cell's tables of the per-table median |error| vs the shipped typ 1.20 V tables (mission bound 10 % per table), beside the plain schematic netlist; held-out ngspice runs use the extracted netlist.

| cell | extracted C [fF] | plain: median | worst-table median | extracted: median | worst-table median | held-out (extracted): median | worst | ok |
|---|---|---|---|---|---|---|---|---|
Tables over the 10 % mission bound with the extracted netlist (7): sg13g2_mux2_1 A0 - cell_rise 11.2% (bias +11.2%); sg13g2_mux2_1 A1 - cell_rise 11.2% (bias +11.2%); sg13g2_mux2_1 S - cell_rise 13.1% (bias +13.1%); sg13g2_mux2_1 S - cell_fall 20.2% (bias +20.2%); sg13g2_mux2_1 S A0&!A1 cell_rise 10.6% (bias +10.6%); sg13g2_mux2_1 S A0&!A1 cell_fall 14.7% (bias +14.7%); sg13g2_nor2_2 B - cell_fall 10.5% (bias +10.5%).

| sg13g2_inv_1 | 0.89 | 3.7% | 4.6% | 3.7% | 8.0% | 1.7% | 7.2% | yes |
| sg13g2_nand2_1 | 1.59 | 2.8% | 6.2% | 3.1% | 7.1% | 1.1% | 10.0% | yes |
| sg13g2_nor2_2 | 2.36 | 3.8% | 6.4% | 4.1% | 10.5% | 1.8% | 10.3% | yes |
| sg13g2_a21oi_1 | 1.93 | 1.9% | 6.2% | 2.6% | 8.1% | 1.1% | 11.4% | yes |
| sg13g2_o21ai_1 | 2.14 | 2.4% | 8.9% | 2.7% | 9.3% | 0.6% | 14.0% | yes |
| sg13g2_mux2_1 | 5.00 | 1.6% | 5.4% | 2.9% | 20.2% | 0.4% | 4.1% | yes |
| sg13g2_xor2_1 | 3.31 | 1.5% | 7.4% | 2.0% | 8.2% | 0.9% | 9.6% | yes |
| sg13g2_buf_8 | 5.94 | 2.8% | 6.3% | 2.0% | 4.9% | 0.5% | 7.4% | yes |

## Ordering ff < tt < ss (ff: sg13g2_epric_ff.lib, tt: sg13g2_epric_tt.lib, ss: sg13g2_epric_ss.lib)

6468 table points in 33 timing groups; 0 violate ff < tt < ss.

Regenerate: `make corners corners-report` (libraries), `make check-corners` (held-out, whole path and planted faults at every corner: reports/accuracy_<corner>.md).
