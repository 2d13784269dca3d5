# epric dcalc at tt: rings, epric vs OpenSTA vs ngspice

11-stage rings (enable nand2 + 10 inverting stages), every stage net an RC pi ladder (SPEF from `epric ring`). Loop delay = period / 2; a stage = its input pin to the next stage's input pin (gate + wire), rise and fall of its output apart. Error = method / ngspice - 1. Bound: awe2 and awe3 loop within 10% of ngspice on every ring; Elmore is reported, not bound.

## Loop delay

| load | wire | elmore | awe2 | awe3 | OpenSTA dmp_ceff_two_pole | OpenSTA arnoldi | OpenSTA prima | ngspice |
|---|---|---|---|---|---|---|---|---|
| std | met2:10um | 367.1 ps (-7.1%) | 366.8 ps (-7.2%) | 366.8 ps (-7.2%) | 368.5 ps (-6.8%) | 372.6 ps (-5.7%) | 368.5 ps (-6.7%) | 395.2 ps |
| npass | met2:10um | 2471.6 ps (-2.9%) | 2471.4 ps (-2.9%) | 2471.4 ps (-2.9%) | 2433.5 ps (-4.4%) | 2439.2 ps (-4.1%) | 2433.5 ps (-4.4%) | 2544.6 ps |
| ppass | met2:10um | 2620.0 ps (+5.7%) | 2619.7 ps (+5.7%) | 2619.7 ps (+5.7%) | 2564.4 ps (+3.4%) | 2571.7 ps (+3.7%) | 2564.4 ps (+3.4%) | 2479.2 ps |
| nrich | met2:10um | 467.1 ps (-1.6%) | 466.3 ps (-1.8%) | 466.3 ps (-1.8%) | 469.3 ps (-1.1%) | 474.9 ps (+0.0%) | 469.4 ps (-1.1%) | 474.7 ps |
| prich | met2:10um | 499.7 ps (-0.6%) | 498.7 ps (-0.8%) | 498.8 ps (-0.8%) | 499.0 ps (-0.7%) | 504.8 ps (+0.4%) | 499.1 ps (-0.7%) | 502.6 ps |
| std | met2:150um | 1728.2 ps (+3.1%) | 1711.6 ps (+2.1%) | 1713.1 ps (+2.2%) | 1689.3 ps (+0.8%) | 1749.3 ps (+4.4%) | 1694.5 ps (+1.1%) | 1675.7 ps |
| npass | met2:150um | 6542.4 ps (+0.4%) | 6523.0 ps (+0.1%) | 6523.2 ps (+0.1%) | 6402.5 ps (-1.7%) | 6461.8 ps (-0.8%) | 6404.9 ps (-1.7%) | 6514.9 ps |
| ppass | met2:150um | 6574.2 ps (+3.0%) | 6552.5 ps (+2.7%) | 6552.6 ps (+2.7%) | 6379.2 ps (-0.1%) | 6435.3 ps (+0.8%) | 6382.0 ps (-0.0%) | 6382.5 ps |
| nrich | met2:150um | 1363.1 ps (+5.7%) | 1328.8 ps (+3.1%) | 1331.1 ps (+3.3%) | 1323.0 ps (+2.6%) | 1369.0 ps (+6.2%) | 1331.0 ps (+3.3%) | 1289.0 ps |
| prich | met2:150um | 1336.1 ps (+6.0%) | 1299.6 ps (+3.1%) | 1303.8 ps (+3.4%) | 1293.3 ps (+2.6%) | 1358.3 ps (+7.7%) | 1302.6 ps (+3.3%) | 1260.8 ps |
| std | met2:1000um | 12178.3 ps (+9.1%) | 10991.2 ps (-1.5%) | 11195.9 ps (+0.3%) | 10721.1 ps (-3.9%) | 12608.9 ps (+13.0%) | 11288.3 ps (+1.2%) | 11159.7 ps |
| npass | met2:1000um | 27999.5 ps (+6.3%) | 26979.5 ps (+2.4%) | 27019.7 ps (+2.5%) | 26438.0 ps (+0.3%) | 27409.9 ps (+4.0%) | 26609.0 ps (+1.0%) | 26348.3 ps |
| ppass | met2:1000um | 27852.3 ps (+6.9%) | 26782.5 ps (+2.8%) | 26805.5 ps (+2.9%) | 25989.3 ps (-0.3%) | 26929.8 ps (+3.3%) | 26148.6 ps (+0.3%) | 26062.3 ps |
| nrich | met2:1000um | 9040.2 ps (+14.4%) | 7350.6 ps (-7.0%) | 7771.9 ps (-1.6%) | 7361.1 ps (-6.8%) | 8792.6 ps (+11.3%) | 8092.3 ps (+2.4%) | 7900.8 ps |
| prich | met2:1000um | 8822.6 ps (+16.7%) | 7071.7 ps (-6.5%) | 7479.3 ps (-1.1%) | 7056.1 ps (-6.7%) | 8910.0 ps (+17.9%) | 7876.5 ps (+4.2%) | 7559.7 ps |

## Worst stage, rise and fall apart, and where its error comes from

Worst per-stage error of each calculator (rise / fall, %), the driver model alone played back in ngspice (Thevenin ramp + rd fitted at ngspice's own input slew, into the stage's RC tree and Liberty pin capacitance: `epric/dcalc/playback.py`), and the split of awe3's error at its worst stage into four measured factors (`epric/dcalc/decompose.py`): **shape** = the stage driven by the tuned characterisation edge / the real ring edge, **receiver** = Liberty pin capacitance / transistor receiver, **driver** = the Thevenin playback / that, **rest** = awe3 (own slew, moment matching) / the playback.

| load | wire | elmore | awe2 | awe3 | sta dmp | sta prima | driver-only | awe3 worst rise: shape / receiver / driver / rest | awe3 worst fall: shape / receiver / driver / rest |
|---|---|---|---|---|---|---|---|---|---|
| std | met2:10um | -11.6 / -10.5 | -11.6 / -10.5 | -11.6 / -10.5 | -8.2 / -10.1 | -8.2 / -10.1 | -10.5 / -9.5 | u1: -0.6 / +2.4 / -12.0 / -1.3 | u10: +0.6 / +0.6 / -10.6 / -1.1 |
| npass | met2:10um | -26.7 / +14.4 | -26.8 / +14.4 | -26.8 / +14.4 | -56.9 / +14.3 | -56.9 / +14.3 | -18.3 / +15.0 | u1: -11.0 / -1.3 / -7.0 / -10.4 | u5: +4.6 / +15.7 / -5.1 / -0.4 |
| ppass | met2:10um | +24.1 / -16.7 | +24.1 / -16.8 | +24.1 / -16.8 | +24.1 / -64.8 | +24.1 / -64.8 | +24.2 / -8.6 | u4: +3.0 / +27.3 / -5.3 / -0.1 | u10: -2.3 / -0.9 / -5.7 / -8.9 |
| nrich | met2:10um | +11.0 / -21.8 | +10.8 / -21.9 | +10.8 / -21.9 | +13.8 / -20.1 | +13.8 / -20.1 | +14.7 / -12.9 | u2: +3.9 / +12.7 / -2.0 / -3.4 | u10: +4.8 / -2.8 / -14.4 / -10.4 |
| prich | met2:10um | -17.1 / +9.3 | -17.2 / +9.2 | -17.2 / +9.2 | -17.5 / +17.9 | -17.5 / +17.9 | -15.0 / +12.5 | u10: -0.9 / -0.3 / -13.9 / -2.7 | u0: +2.2 / +9.1 / -0.7 / -1.4 |
| std | met2:150um | +5.0 / +4.1 | +3.8 / +3.2 | +3.9 / +3.2 | +2.8 / +1.0 | +3.9 / +1.6 | +3.7 / +4.3 | u3: +3.9 / +0.3 / -0.5 / +0.1 | u2: +4.5 / +0.3 / -0.4 / -1.0 |
| npass | met2:150um | -8.8 / +6.2 | -9.1 / +6.0 | -9.1 / +6.0 | -33.7 / +5.6 | -33.7 / +5.6 | -6.8 / +6.4 | u1: -3.5 / -1.2 / -1.6 / -3.1 | u2: +3.2 / +3.4 / -0.3 / -0.4 |
| ppass | met2:150um | +8.1 / -5.0 | +7.8 / -5.4 | +7.8 / -5.4 | +7.7 / -59.3 | +8.0 / -59.2 | +8.1 / -3.3 | u2: +1.6 / +6.6 / -0.3 / -0.3 | u10: -0.3 / -1.2 / -1.8 / -2.2 |
| nrich | met2:150um | +9.5 / +1.5 | +6.3 / -2.4 | +6.6 / -2.4 | +8.3 / -3.6 | +9.7 / -3.6 | +8.4 / +2.6 | u3: +4.1 / +3.9 / +0.2 / -1.7 | u10: +1.9 / -1.5 / -0.1 / -2.6 |
| prich | met2:150um | +2.9 / +11.6 | -2.1 / +8.5 | -2.1 / +8.7 | -3.7 / +8.6 | -3.7 / +9.0 | +0.8 / +11.6 | u1: +1.7 / +0.1 / -1.3 / -2.6 | u2: +8.2 / +3.1 / +0.0 / -2.6 |
| std | met2:1000um | +10.5 / +10.0 | -1.7 / -2.5 | +2.0 / +1.0 | -5.9 / -10.2 | +13.5 / +9.0 | +0.6 / +1.5 | u1: +0.6 / +0.0 / +0.0 / +1.4 | u2: +1.9 / +0.0 / -0.4 / -0.5 |
| npass | met2:1000um | +11.1 / +5.3 | +7.4 / +1.7 | +7.5 / +1.8 | -16.3 / -2.5 | -16.1 / +4.5 | +7.0 / +1.7 | u1: +0.2 / -0.4 / +7.1 / +0.5 | u2: +2.2 / -0.2 / -0.3 / +0.1 |
| ppass | met2:1000um | +5.0 / +10.1 | +1.2 / +5.6 | +1.3 / +5.7 | +1.7 / -49.6 | +4.9 / -47.8 | +1.1 / +5.1 | u1: +0.9 / +0.6 / -0.5 / +0.2 | u2: +1.3 / -0.4 / +4.1 / +0.6 |
| nrich | met2:1000um | +12.2 / +19.2 | -10.4 / -3.3 | -3.0 / -1.3 | -14.7 / -8.9 | +16.5 / +16.2 | -2.7 / -1.5 | u10: -2.1 / -0.2 / -0.4 / -0.3 | u10: +0.5 / -0.6 / -1.4 / +0.2 |
| prich | met2:1000um | +22.4 / +15.9 | -2.4 / -10.3 | +2.5 / -2.9 | -9.6 / -15.5 | +19.8 / +14.6 | +1.0 / -1.9 | u1: +1.0 / -0.0 / +0.1 / +1.4 | u10: -1.4 / +0.2 / -0.7 / -1.0 |

Elmore's pessimism over awe3 (same gate tables, wire by Elmore at the total cap): +0.0% to +18.0%; it grows with the wire's resistive shielding.

OpenSTA's stage u1 (the stage after the enable NAND) is off by up to -34 % on the pass-gate rings: the loop is broken at u0 A->Y on purpose (`set_disable_timing`), so OpenSTA gives u0's output the transition of its B (enable) arc, not of the ring edge, and u1 sees that slew.

Regenerate: `make dcalc-report`.
