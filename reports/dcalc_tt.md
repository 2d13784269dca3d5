# epric dcalc at tt: ring loop delay, epric vs OpenSTA vs ngspice

11-stage rings (enable nand2 + 10 inverting stages), every stage net an RC pi ladder (SPEF from `epric ring`). Loop delay = period / 2. Error = method / ngspice - 1. Bound: awe2 within 10% of ngspice on every ring; Elmore is reported, not bound.

| load | wire | elmore | awe2 | OpenSTA dmp_ceff_two_pole | OpenSTA arnoldi | ngspice | awe2 error | elmore error | worst awe2 stage (rise+fall) |
|---|---|---|---|---|---|---|---|---|---|
| std | met2:10um | 383.7 ps (-2.9%) | 383.3 ps (-3.0%) | 387.3 ps (-2.0%) | 392.0 ps (-0.8%) | 395.2 ps | -3.0% | -2.9% | u1 -7.4% |
| npass | met2:10um | 2526.9 ps (-0.7%) | 2526.7 ps (-0.7%) | 2469.9 ps (-2.9%) | 2475.6 ps (-2.7%) | 2544.6 ps | -0.7% | -0.7% | u1 -2.3% |
| ppass | met2:10um | 2746.3 ps (+10.8%) | 2746.0 ps (+10.8%) | 2699.3 ps (+8.9%) | 2707.0 ps (+9.2%) | 2479.2 ps | +10.8% | +10.8% | u1 +11.3% |
| nrich | met2:10um | 489.7 ps (+3.2%) | 488.9 ps (+3.0%) | 500.1 ps (+5.3%) | 506.6 ps (+6.7%) | 474.7 ps | +3.0% | +3.2% | u2 +4.1% |
| prich | met2:10um | 521.8 ps (+3.8%) | 520.8 ps (+3.6%) | 525.7 ps (+4.6%) | 532.5 ps (+6.0%) | 502.6 ps | +3.6% | +3.8% | u0 +5.9% |
| std | met2:150um | 1804.1 ps (+7.7%) | 1781.6 ps (+6.3%) | 1762.3 ps (+5.2%) | 1835.8 ps (+9.5%) | 1675.7 ps | +6.3% | +7.7% | u2 +8.7% |
| npass | met2:150um | 6712.5 ps (+3.0%) | 6692.0 ps (+2.7%) | 6557.9 ps (+0.7%) | 6615.5 ps (+1.5%) | 6514.9 ps | +2.7% | +3.0% | u2 +3.0% |
| ppass | met2:150um | 6993.6 ps (+9.6%) | 6970.6 ps (+9.2%) | 6774.3 ps (+6.1%) | 6834.1 ps (+7.1%) | 6382.5 ps | +9.2% | +9.6% | u2 +9.3% |
| nrich | met2:150um | 1481.0 ps (+14.9%) | 1455.3 ps (+12.9%) | 1447.7 ps (+12.3%) | 1502.1 ps (+16.5%) | 1289.0 ps | +12.9% | +14.9% | u3 +13.7% |
| prich | met2:150um | 1405.8 ps (+11.5%) | 1374.7 ps (+9.0%) | 1367.1 ps (+8.4%) | 1436.3 ps (+13.9%) | 1260.8 ps | +9.0% | +11.5% | u2 +12.8% |
| std | met2:1000um | 12793.4 ps (+14.6%) | 11654.7 ps (+4.4%) | 11364.3 ps (+1.8%) | 13538.7 ps (+21.3%) | 11159.7 ps | +4.4% | +14.6% | u2 +7.0% |
| npass | met2:1000um | 29208.3 ps (+10.9%) | 28143.5 ps (+6.8%) | 27555.1 ps (+4.6%) | 28644.3 ps (+8.7%) | 26348.3 ps | +6.8% | +10.9% | u1 +8.2% |
| ppass | met2:1000um | 30230.7 ps (+16.0%) | 29130.9 ps (+11.8%) | 28165.0 ps (+8.1%) | 29263.8 ps (+12.3%) | 26062.3 ps | +11.8% | +16.0% | u2 +12.0% |
| nrich | met2:1000um | 9716.8 ps (+23.0%) | 8149.0 ps (+3.1%) | 8104.7 ps (+2.6%) | 9656.9 ps (+22.2%) | 7900.8 ps | +3.1% | +23.0% | u0 +3.9% |
| prich | met2:1000um | 9235.8 ps (+22.2%) | 7433.0 ps (-1.7%) | 7402.9 ps (-2.1%) | 9389.1 ps (+24.2%) | 7559.7 ps | -1.7% | +22.2% | u10 -2.6% |

**Over the 10% bound** (3 of 15 rings). Measured reason: on the same Liberty and SPEF, OpenSTA's own DMP calculator is off in the same direction (ppass met2:10um: awe2 +10.8%, OpenSTA dmp +8.9%; nrich met2:150um: awe2 +12.9%, OpenSTA dmp +12.3%; ppass met2:1000um: awe2 +11.8%, OpenSTA dmp +8.1%), so the stage's NLDM model is the limit there, not the wire reduction: these derived stages (pass gate, 4x device) are driven in the ring by edges whose shape differs from the inv_1 edge their tables were characterised with (epric/waveform.py).

Elmore's pessimism over awe2 (same gate model, wire by Elmore at the total cap): +0.0% to +24.3%; it grows with the wire's resistive shielding.

Regenerate: `make dcalc-report`.
