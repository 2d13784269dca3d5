# Figures not yet met

The one list of figures epric does not meet yet. `.ci/run` prints it at the end of every run;
`make release` refuses while it holds a row. A row leaves only when its figure is met and a test
asserts it. Tests never skip or xfail except by naming a row's id here.

| id | figure | bound | measured | where | measured reason | plan |
|---|---|---|---|---|---|---|
| extracted-mux2-s | per-table median vs the kit, Magic-extracted netlists, tt | ≤ 10 % | 4 of 108 tables over: mux2_1 `S` cell_rise 14.6 %, cell_fall 17.5 %, `A0&!A1` 11.8 % / 13.6 % | reports/corners.md | the extracted coupling/ground C on mux2_1's S net (devices alone within −2.2 … +4.5 %) | issue 15 (extracted netlists for the whole library) |
| inverted-input-cap | pin capacitance of inputs that drive an internal inverter vs the kit (nand2b `A_N`, nor2b `B_N`, ebufn `A`) | ≤ 25 % (the eight cells' bound) | +32 %, +31 %, +33 % | `epric report` on the library; README "Inverted inputs' capacitance" | measured with a kit inv_1 driving the pin (tt): the C that gives the driver the same 50 % delay equals the charge to the 50 % point (nand2b_1 `A_N` 1.98–2.08 fF, to 0.01 fF), the C that gives the same 20–80 % transition ≈ the 20–80 % charge (2.2–3.3 fF, the internal inverter's Miller charge lands after 50 %); the kit (2.27 fF) sits near the first, epric's 80 % window between. On a path through both inverted inputs (inv_1 → nand2_1 → nand2b_1 `A_N` → ebufn_2 `A`, 0/5/20 fF wire) OpenSTA with epric's values is −0.7 … +0.7 % from ngspice, with the kit's values planted into the same library −1.7 … −4.0 % (every launch faster and farther; tests/test_library.py): the kit's value is the less accurate one for timing, so epric keeps its own | the figure compares with a reference that is measured to be off on paths; the lead to decide whether the path figure (met, tested) replaces it |
| tristate-heldout | held-out (off-grid, independent deck) check of three_state_disable tables | ≤ 5 % | not measured (the enable tables are checked against an independent bus enable, −1.2 … −3.6 %) | tests/test_library.py | a disable has no output edge to measure independently; the held-output current method is the only measurement made | an independent disable check with a bus keeper or a second driver taking the net over |
| awe3-vs-awe2 | `epric dcalc --wire awe3` never worse than awe2 by more than 1 point, per sink and edge, vs ngspice (issue 19) | ≤ 1 point | 5 of 42 sink edges of tests/cases/branch_nets 1.2–1.5 points behind awe2: u1→l11 fall (−4.4 % vs −3.2 %), u5→l51…l54 rise (+2.1…+2.3 % vs +0.6…+1.0 %) | tests/test_dcalc_nets.py, reports/dcalc_nets_tt.md | measured split: awe3's own part (`rest`: propagated slew, moment matching) is under 1 % on each; the error is the Thevenin source's waveform near the driver (l11: `driver` −4.5 %) or the input edge's shape (u5: `shape` +2.3…+2.5 %), and awe2's ramp at the driver pin happens to cancel part of it | a driver-pin waveform from a nonlinear driver model (current-source output tables) instead of the linear Thevenin source |
| nldm-first-load-interval | the driver model alone (NLDM + Thevenin, played back in ngspice) vs the transistor-level stage (issue 21 playback) | ≤ 10 % | branch_nets u6 (inv_1 into 3.4 fF at 770–960 ps input): −13.6 % / −14.8 %; std ring met2:10um (~5 fF per stage): −10.5 % / −9.5 % | tests/test_dcalc_nets.py, tests/test_dcalc.py, reports/dcalc_playback_tt.md | the load lies inside the kit grid's first load interval (1 → 23.4 fF) where cell_rise is concave in load at slow input: bilinear gives 100 ps, ngspice 123 ps (inv_1, 3.4 fF, 772 ps); the split puts it all in `driver`; OpenSTA's three calculators are −12 … −16 % there too | an extra index_2 point near 5 fF in the ring and dcalc Liberty (epric's own grid, not the kit's) |
| ring-stage-rise-fall | ring stage delay per edge (rise and fall apart) vs ngspice, awe3 | ≤ 5 % (the branched nets' bound) | over on 13 of 21 rings in reports/dcalc_tt.md (within on tgate at all three wires, std met2:150um and met2:1000um, nrich/prich/moscap met2:1000um), worst npass met2:10um −26.8 % / +14.4 %, ppass met2:10um +24.1 % / −16.8 %, npass met2:150um −9.1 % / +6.0 %; awe3's loop within 10 % on all 21 (rise and fall errors cancel) | reports/dcalc_tt.md, tests/test_dcalc.py | measured split per stage (`epric/dcalc/decompose.py`): npass met2:150um rise = shape −3.5 × receiver −1.2 × driver −1.6 × rest −3.1 %, fall = +3.2 / +3.4 / −0.3 / −0.4 %: the ring's own stage edges are not the characterisation's inverter edges, and a pass-gate input's charge depends on the edge (conducting up to VDD − Vt on a rising pin, off at first on a falling one) so one capacitance per edge (charge to 80 %) is off before the 50 % point; at met2:10um the first-load-interval error adds | characterise ring stage cells with their own stage's output edge as the input waveform, and a receiver capacitance before/after the delay threshold (CCS receiver_capacitance1/2) |
| pocv-chain-sigma | OpenSTA POCV (LVF) arrival sigma of a 10-stage chain against a transistor-level Monte Carlo of the same chain (200 samples) | ≤ 15 % | chain10_inv, rise launch −15.9 % (fall −2.7 %) | reports/variation_tt.md, tests/test_variation.py | OpenSTA 3.1.0 adds the stages' delay sigmas as independent (its path sigma does not change when every ocv_sigma_*_transition is zeroed), while adjacent stages of the chain correlate (ρ = +0.16 … +0.36 from the same samples: a slow stage hands the next a slow edge, and the next stage's input capacitance varies with its own devices); the same independent sum of the chain's own stage variances is 3.31 ps against OpenSTA's 3.26 ps (−1.5 %), so the LVF tables are right stage by stage | a covariance-aware path sigma (the next stage's d delay / d input transition times the driver's transition sigma, correlated with the driver's delay), outside OpenSTA or as an OpenSTA change |
| tristate-vs-kit | per-table median vs the kit of the three-state enable/disable tables (tt) | ≤ 25 % (as every table) | ebufn_2/4/8 `three_state_enable` cell_fall 34 %; `three_state_disable` rise/fall_transition 59–346 % (ebufn), 60–64 % (einvn); every other enable/disable table within 15 %, every data arc within 20 % (a221oi_1 `C1` default 19.8 %) | reports/library_tt.md | enable fall: the kit's own tables disagree with each other: once enabled, ebufn_2 discharges the load through the same NMOS stack as on its data arc, and the kit's data-arc cell_fall rises by 1,248 ps from the first to the last load against 2,111 ps on its enable arc, with equal fall_transition tables (1,669 ps at both); epric's rise by 1,227 and 1,222 ps, and its enable delays agree with an independent bus enable within −1.2 … −3.6 %. Disable transition: a disabled output has no voltage edge; the kit writes transition = delay, epric the driver current's fall from 80 % to 20 % (held output at VDD/2), so the two tables measure different things | the lead to decide whether the enable fall is judged against the independent bus check and the disable transition by its own definition; or adopt the kit's convention for the disable transition (a choice, not a measurement) |
| seq-offgrid-constraint | each constraint table at 3 off-grid points: the interpolated value 5 ps inside fails, 5 ps outside passes | 5 ps | 27 of 42 points (dfrbpq_1, dlhq_1, tt) pass outright; 15 need the grid reason, interpolation error 6-28 ps | tests/test_sequential.py, reports/sequential_tt.md | the kit's constraint grid (18.6, 516, 1263, 2507 ps) is coarse: at each failing point the +/-5 ps check holds at the four grid nodes around it, and the search at the point itself is 6-28 ps away from the bilinear interpolation (largest at the pulse-width floor's kink) | none inside the kit's grids; a denser index_1/index_2 would need its own grid |
| seq-ci-time | CI time of the sequential tests (one flop, one latch at tt, their checks) | 5 min of 2-core wall | 900 s CPU = 7.5 min (characterisation 479 s: 176 constraint points at ~6 transients) | tests/test_sequential.py, tests/conftest.py seq_sample | a flip-flop transient costs ~0.3 s (34 devices) and a constraint point ~6 of them; the checks (held-out, off-grid constraints with their grid nodes, pipeline, faults) add ~420 s | fewer transients per point (a better first guess per table); the checks sharing the characterisation's decks |
| corner-heldout-rich | the paper's Table 6 check in simulation: the six rings held out of the wide-angle estimate (std, npass, ppass; 3 Newton rounds) predicted at the estimate vs their ngspice frequency at each cornerMOSlv corner | ≤ 1 % each | moscap, tgate within 0.56 % at all five corners; the rich rings over: prich16 +3.66 %, nrich16 −2.84 %, prich +2.44 %, nrich −1.90 % (sf), prich16 +2.79 % (ss), −2.42 % (fs), nrich16 −1.76 % (ff); 12 mos_tt_stat chips: rich rings' std 0.58–1.26 %, worst +2.66 % | reports/corner_estimate.md; tests/test_monitor.py (sf) | cornerMOSlv moves more than (Vthp, Vthn, L): tox ±4 %, velocity saturation, mobility, junction C. The pass-gate rings turn these into threshold shifts that do not carry over to rings whose delay follows the P/N drive ratio: the small-angle set, which contains nrich and prich, predicts the other rings within 0.84 % at every corner (the paper's Table 6 shows the same for its PMOS-rich rings and names mobility) | a fourth parameter (drive ratio / mobility) with a fourth ring, or least squares over the wide set plus one rich ring |
