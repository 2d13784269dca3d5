# Power against the kit and against ngspice (tt)

Library `build/library/sg13g2_epric_tt.lib`. Internal energy per edge = vdd·(Q_VDD + Q_VSS)/2 − vdd·|Q_load|/2 − leakage × time over the edge's window (README "Power"), in the header's units (pJ; leakage pW). The kit's Liberty of the same PVT is a reference only (compared, never copied).

## Against the kit

Targets: per family of single-output combinational cells, the median over its arcs and state groups of the per-arc median |difference| of rise+fall (the energy of one output cycle; how it splits between the two edges is a convention) ≤ 25%; per family, the median |difference| over its leakage states ≤ 10% (antennanp apart: the kit writes one value for both states, reason below). Three-state families are shown with their reasons below. Differences are (epric − kit)/kit, over max(|kit|, a tenth of the table's largest) for energies. Where the kit books an input's own stage on the input pin for every toggle (an input-pin group without `when`), that group is added to the kit's side of the cycle (column 'kit input booked'); a three-state output's own capacitance, which the kit's arcs charge and epric leaves to the switching term, is added to epric's side (C_Z·vdd² per cycle). Enable arcs (three-state, Hi-Z → driven) are shown apart: not in the target.

- combinational families over the cycle target: 0
- families over the leakage target: 0

| family | cells | cycle: arcs and states median (min–max) | cycle: default groups | cycle: enable arcs | rise/fall tables median (min–max) | input tables median | leakage median (bias, worst) | kit input booked |
|---|---|---|---|---|---|---|---|---|
| a21o | 2 | 3.2% (1.0%–5.2%) | 4.4% | – | 4.3% (0.9%–14.4%) | – | 4.6% (-4.6%, -6.8%) | – |
| a21oi | 2 | 7.8% (5.7%–10.5%) | 13.8% | – | 11.5% (3.1%–47.1%) | – | 4.0% (-4.0%, -9.8%) | – |
| a221oi | 1 | 2.9% (1.3%–5.4%) | 9.1% | – | 15.7% (1.8%–97.0%) | – | 1.7% (-1.7%, -10.0%) | – |
| a22oi | 1 | 10.6% (9.4%–12.1%) | 12.5% | – | 21.2% (5.2%–80.8%) | – | 5.0% (-5.0%, -11.7%) | – |
| and2 | 2 | 3.5% (1.4%–5.9%) | – | – | 6.0% (2.5%–18.3%) | – | 4.6% (-4.6%, -6.8%) | – |
| and3 | 2 | 3.6% (0.9%–5.7%) | – | – | 11.2% (3.5%–33.1%) | – | 4.6% (-4.6%, -8.6%) | – |
| and4 | 2 | 3.4% (0.9%–5.9%) | – | – | 14.1% (4.1%–42.1%) | – | 4.4% (-4.4%, -10.4%) | – |
| antennanp | 1 | – | – | – | – | – | 1180.2% (+1180.2%, +2360.3%) | – |
| buf | 5 | 11.1% (1.7%–13.5%) | – | – | 10.6% (1.5%–15.0%) | – | 4.7% (-4.7%, -6.5%) | – |
| decap | 2 | – | – | – | – | – | 0.7% (+0.7%, +1.5%) | – |
| dlygate4sd1 | 1 | 4.5% (4.5%–4.5%) | – | – | 4.6% (4.3%–4.9%) | – | 6.2% (-6.2%, -6.5%) | – |
| dlygate4sd2 | 1 | 3.3% (3.3%–3.3%) | – | – | 3.4% (3.2%–3.5%) | – | 6.1% (-6.1%, -6.4%) | – |
| dlygate4sd3 | 1 | 2.0% (2.0%–2.0%) | – | – | 2.0% (1.7%–2.4%) | – | 2.9% (-2.9%, -3.0%) | – |
| ebufn | 3 | 26.3% (21.2%–28.8%) | – | 48.1% | 56.2% (29.0%–703.1%) | – | 4.2% (-4.2%, -8.3%) | ebufn_2 A, ebufn_2 TE_B, ebufn_4 A, ebufn_4 TE_B, ebufn_8 A, ebufn_8 TE_B |
| einvn | 3 | 7.9% (6.1%–9.4%) | – | – | 92.0% (16.3%–102.3%) | – | 4.0% (-4.0%, -40.3%) | einvn_2 A, einvn_4 A, einvn_8 A |
| fill | 4 | – | – | – | – | – | 0.0% (+0.0%, +0.0%) | – |
| inv | 5 | 8.4% (2.4%–10.9%) | – | – | 8.3% (3.0%–16.3%) | – | 4.5% (-4.5%, -7.8%) | – |
| mux2 | 2 | 5.4% (2.8%–7.6%) | 7.2% | – | 23.9% (3.9%–48.0%) | 15.0% | 4.9% (-4.9%, -6.2%) | mux2_1 S, mux2_2 S |
| mux4 | 1 | 7.5% (2.1%–34.9%) | 19.4% | – | 68.6% (2.2%–1761.3%) | 33.1% | 6.5% (-6.5%, -8.2%) | mux4_1 S0, mux4_1 S1 |
| nand2 | 2 | 9.8% (5.6%–12.4%) | – | – | 21.3% (2.7%–77.3%) | – | 4.5% (-4.5%, -12.5%) | – |
| nand2b | 2 | 7.4% (1.9%–10.3%) | – | – | 24.3% (3.1%–262.7%) | 18.0% | 5.0% (-5.0%, -10.6%) | nand2b_1 A_N, nand2b_2 A_N |
| nand3 | 1 | 9.6% (9.2%–10.1%) | – | – | 33.2% (7.1%–118.9%) | – | 4.9% (-4.9%, -16.2%) | – |
| nand3b | 1 | 8.5% (1.8%–8.6%) | – | – | 36.3% (1.6%–272.8%) | 13.4% | 4.8% (-4.8%, -13.3%) | nand3b_1 A_N |
| nand4 | 1 | 14.3% (12.5%–15.8%) | – | – | 41.2% (3.5%–156.7%) | – | 5.2% (-5.2%, -20.4%) | – |
| nor2 | 2 | 8.0% (6.5%–12.1%) | – | – | 15.4% (3.0%–79.0%) | – | 4.6% (-4.6%, -7.3%) | – |
| nor2b | 2 | 6.5% (3.3%–9.9%) | – | – | 35.2% (4.5%–264.0%) | 16.3% | 5.1% (-5.1%, -7.3%) | nor2b_1 B_N, nor2b_2 B_N |
| nor3 | 2 | 7.0% (5.8%–7.4%) | – | – | 32.0% (3.5%–112.6%) | – | 5.1% (-5.1%, -9.3%) | – |
| nor4 | 2 | 9.0% (7.3%–11.1%) | – | – | 38.2% (2.9%–141.0%) | – | 4.1% (-4.1%, -12.2%) | – |
| o21ai | 1 | 10.1% (10.1%–12.1%) | 31.7% | – | 21.0% (2.0%–51.3%) | – | 3.0% (-3.0%, -7.4%) | – |
| or2 | 2 | 4.0% (1.0%–6.8%) | – | – | 6.7% (1.6%–16.1%) | – | 5.9% (-5.9%, -7.8%) | – |
| or3 | 2 | 3.4% (0.8%–7.2%) | – | – | 14.6% (4.3%–38.9%) | – | 6.0% (-6.0%, -9.4%) | – |
| or4 | 2 | 3.6% (2.4%–5.6%) | – | – | 16.7% (3.0%–48.8%) | – | 6.0% (-6.0%, -11.3%) | – |
| sighold | 1 | – | – | – | – | – | 3.6% (-3.6%, -4.1%) | – |
| tiehi | 1 | – | – | – | – | – | 0.1% (-0.1%, -0.1%) | – |
| tielo | 1 | – | – | – | – | – | 0.0% (-0.0%, -0.0%) | – |
| xnor2 | 1 | 5.1% (3.0%–10.2%) | 17.7% | – | 12.5% (3.0%–30.4%) | – | 5.1% (-5.1%, -7.7%) | – |
| xor2 | 1 | 2.3% (1.8%–2.8%) | 19.2% | – | 9.3% (1.3%–32.5%) | – | 5.3% (-5.3%, -6.2%) | – |

Groups only in epric: 585; only in the kit: 28 (the kit's input-pin groups without `when`; epric writes input groups only for states the output does not follow, with their `when`).

### Measured reasons where epric and the kit differ

- *Energy booked on the input* (45 arcs: inverted inputs, mux selects, three-state data): the kit charges the input's own stage on an input-pin group without `when` and leaves it out of the output arc. Cycle median 78.5% as written, 6.6% with that group added to the kit's side. (OpenSTA 3.1.0 adds every input group, the default one too, so the kit's masked input toggles count twice: README "Power".)
- *Three-state output capacitance* (6 data arcs): the kit's arcs include charging the output's own capacitance, which its Liberty also gives Z (so OpenSTA counts it twice); epric takes it off (OpenSTA adds the pin's capacitance to the switched net). Cycle median 68.4% as written, 15.3% with C_Z·vdd² added to epric (C_Z 4.91, 4.92, 9.16, 9.22, 17.68, 17.80 fF).
- *Enable arcs*: ebufn_2 TE_B 47.7% (bias -43.7%); ebufn_4 TE_B 48.1% (bias -48.1%); ebufn_8 TE_B 50.7% (bias -50.7%). The kit's fall_power of these grows with the load (ebufn_2 TE_B: 2.0 fJ at 1 fF to 156 fJ at 0.6 pF, i.e. load energy left in); epric's enabling edge is flat over the load (the load's ½C·vdd² is the switching term's).
- *Default groups* (30): epric's is the mean over the states (energy adds up), the kit's one state's tables (README "Default groups"): cycle median 9.8% against 4.8% for the state groups themselves.
- *cell_leakage_power* sg13g2_antennanp: 55.30 pW against 4.32 pW (+1180.2%): see the per-state rows.
- *cell_leakage_power* sg13g2_einvn_2: 154.45 pW against 240.42 pW (-35.8%): the kit lists only the driven states and averages those; epric averages every state, the Hi-Z ones too.
- *cell_leakage_power* sg13g2_einvn_4: 302.14 pW against 477.27 pW (-36.7%): the kit lists only the driven states and averages those; epric averages every state, the Hi-Z ones too.
- *cell_leakage_power* sg13g2_einvn_8: 544.22 pW against 911.00 pW (-40.3%): the kit lists only the driven states and averages those; epric averages every state, the Hi-Z ones too.
- *Leakage* is below the kit's in nearly every state (bias about −4.5 %, up to −20 % in states with one off device deep in a stack, nand4_1 A&B&C&!D); Magic-extracted netlists give the same values as the schematic (nand3_1, nand4_1, inv_1, every state), so layout parasitics are not the reason; the kit's tables were not made from this netlist (README "Baseline").
- *antennanp* with A high: the only leakage is the reverse current of the diode to VSS, fed by the pin (ngspice 106 pW); the kit writes its A-low value (4.32 pW, the diode to VDD) for both states.

## Held-out points against an independent deck

Plain `.tran` + `.meas integ` decks (templates/power_check.sp) at points strictly inside grid intervals, every state of every group; leakage taken off from independent DC points. Bound 5% (error over max(|ngspice|, a tenth of the table's largest |value|, vdd·chgtol/1 %), README "Power"), or the excess is bilinear interpolation on the kit's grid: table values within 1 % of independent runs at the grid nodes and the error within the grid error + 1 %.

- 142 tables, worst 20.4%, failing 0, passing by the grid reason 15: a21oi_1 Y<-B1 !A1&A2 fall_power -5.6% (grid -5.7%); ebufn_2 TE_B<-self !A rise_power +11.4% (grid +11.1%); ebufn_2 TE_B<-self A rise_power +5.9% (grid +5.7%); ebufn_2 Z<-A - fall_power -5.5% (grid -5.5%); einvn_2 TE_B<-self A rise_power +8.7% (grid +8.4%); einvn_2 Z<-A - rise_power +14.3% (grid +14.3%); einvn_2 Z<-A - fall_power -20.4% (grid -20.5%); nor2_2 A<-self B rise_power +5.0% (grid +4.9%); o21ai_1 Y<-B1 - rise_power +7.8% (grid +7.7%); o21ai_1 Y<-B1 - fall_power +6.1% (grid +6.1%); o21ai_1 Y<-B1 !A1&A2 rise_power +8.6% (grid +8.6%); o21ai_1 Y<-B1 !A1&A2 fall_power +7.6% (grid +7.5%)
- not judged: none

## Leakage against independent DC points

A plain `.dc` deck per state (templates/leakage_check.sp): 522 rows, worst 0.00%, failing 0 (bound 5%).

## Planted faults

| fault | target | caught on that group only | × bound |
|---|---|---|---|
| rise_power/fall_power swapped | sg13g2_mux2_1 A1 - A0&!S | yes | 29 |
| leakage x1000 (leakage_power_unit 1pW, values in fW) | sg13g2_a21o_1 | yes | 19980 |

## Whole-design energy

`adder4.v` mapped onto the library (23 cells: a21oi_1, and2_1, mux2_1, nand2_1, nor2_1, nor4_1, o21ai_1, xnor2_1, xor2_1), 49 vectors every 2 ns (fixed seed, the last the first again), inputs 100 ps ramps, outputs 10 fF. ngspice at transistor level: 6.7000 pJ. OpenSTA `report_power` with `read_vcd` of an Icarus run of the same vectors (the kit's cell models, delays from OpenSTA's SDF of our library), times the run's length:

| Liberty | internal pJ | switching pJ | leakage pJ | total pJ | vs ngspice |
|---|---|---|---|---|---|
| epric | 3.1702 | 3.2469 | 0.00034 | 6.4175 | -4.2% |
| kit | 3.5958 | 3.3845 | 0.00036 | 6.9807 | +4.2% |

Bound ±15% for epric's Liberty: met.

Regenerate: `make power-report CORNER=tt`.
