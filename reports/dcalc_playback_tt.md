# Playback of epric dcalc's driver model in ngspice (tt)

The reduced model no tool reads -- the Thevenin ramp + resistor that `epric/dcalc/dmp.py` fits to the driver's NLDM tables (at the input slew ngspice itself measured at the stage input), driving the O'Brien-Savarino pi and the net's whole RC tree with Liberty pin capacitances -- run in ngspice (`epric/dcalc/playback.py`, `templates/dcalc_playback.sp`, no transistor) against the transistor-level stage (input pin 50 % to the sink's 50 %). This is the error the driver model alone makes. Bound: 10% per stage and edge (`tests/test_dcalc.py`, `tests/test_dcalc_nets.py`); the pi run reproduces DMP's closed form to 0.5 %.

| ring | wire | worst rise | worst fall | split at the worst rise: shape / receiver / driver / rest |
|---|---|---|---|---|
| std | met2:10um | -10.5 (u1) | -9.5 (u10) | -0.6 / +2.4 / -12.0 / -1.3 |
| npass | met2:10um | -18.3 (u1) | +15.0 (u2) | -11.0 / -1.3 / -7.0 / -10.4 |
| ppass | met2:10um | +24.2 (u5) | -8.6 (u10) | +3.0 / +27.3 / -5.3 / -0.1 |
| nrich | met2:10um | +14.7 (u2) | -12.9 (u10) | +3.9 / +12.7 / -2.0 / -3.4 |
| prich | met2:10um | -15.0 (u10) | +12.5 (u2) | -0.9 / -0.3 / -13.9 / -2.7 |
| moscap | met2:10um | +5.5 (u3) | -4.3 (u10) | +9.4 / +0.8 / -4.3 / +0.2 |
| tgate | met2:10um | -1.4 (u1) | -4.3 (u10) | -2.7 / +7.7 / -6.0 / -2.2 |
| std | met2:150um | +3.7 (u3) | +4.3 (u2) | +3.9 / +0.3 / -0.5 / +0.1 |
| npass | met2:150um | -6.8 (u10) | +6.4 (u2) | -3.4 / -1.3 / -2.4 / -2.5 |
| ppass | met2:150um | +8.1 (u2) | -3.3 (u10) | +1.6 / +6.6 / -0.3 / -0.3 |
| nrich | met2:150um | +8.4 (u3) | +2.6 (u2) | +4.1 / +3.9 / +0.2 / -1.7 |
| prich | met2:150um | +0.8 (u3) | +11.6 (u2) | +1.0 / +0.2 / -0.4 / -0.6 |
| moscap | met2:150um | +6.1 (u3) | +3.7 (u2) | +6.1 / +0.2 / -0.2 / +0.3 |
| tgate | met2:150um | +3.5 (u3) | +4.2 (u2) | +2.4 / +1.6 / -0.6 / -0.8 |
| std | met2:1000um | +0.6 (u1) | +1.5 (u2) | +0.6 / +0.0 / +0.0 / +1.4 |
| npass | met2:1000um | +7.0 (u1) | +1.7 (u2) | +0.2 / -0.4 / +7.1 / +0.5 |
| ppass | met2:1000um | +1.1 (u0) | +5.1 (u2) | +0.9 / +0.6 / -0.3 / +0.1 |
| nrich | met2:1000um | -2.7 (u10) | -1.5 (u10) | -2.1 / -0.2 / -0.4 / -0.3 |
| prich | met2:1000um | +1.0 (u1) | -1.9 (u10) | +1.0 / -0.0 / +0.1 / +1.4 |
| moscap | met2:1000um | +1.5 (u1) | +2.0 (u2) | +1.0 / +0.0 / +0.5 / +1.2 |
| tgate | met2:1000um | -0.6 (u10) | -1.2 (u0) | +0.3 / -0.0 / -1.0 / +0.7 |

Branched nets (`branch_nets.v`), per stage, worst sink:

| stage | cell | worst rise | worst fall |
|---|---|---|---|
| u1 | sg13g2_buf_8 | -2.7 (l11:A) | -4.5 (l11:A) |
| u2 | sg13g2_inv_1 | -7.0 (l21:A) | -5.5 (l21:A) |
| u3 | sg13g2_nand2_1 | +2.4 (l32:A) | +1.6 (l31:A1) |
| u4 | sg13g2_nor2_2 | -1.5 (u5:A) | -2.0 (l42:B) |
| u5 | sg13g2_inv_1 | +3.6 (u6:A) | +2.0 (u6:A) |
| u6 | sg13g2_inv_1 | -13.6 (out) | -13.5 (out) |

Over the bound: npass met2:10um, nrich met2:10um, ppass met2:10um, prich met2:10um, prich met2:150um, std met2:10um. Branched nets: u6 (inv_1 into 3.4 fF at 770-960 ps input slew) is -13.6 / -14.8 %: its load lies in the kit grid's first load interval (1 -> 23.4 fF) where bilinear interpolation of the delay is that short (the split puts it all in `driver`); UNMET.md `nldm-first-load-interval`.

Regenerate: `make dcalc-report`.
