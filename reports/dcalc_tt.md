# epric dcalc at tt: ring loop delay, epric vs OpenSTA vs ngspice

11-stage rings (enable nand2 + 10 inverting stages), every stage net an RC pi ladder (SPEF from `epric ring`). Loop delay = period / 2. Error = method / ngspice - 1. Bound: awe2 within 10% of ngspice on every ring; Elmore is reported, not bound.

| load | wire | elmore | awe2 | OpenSTA dmp_ceff_two_pole | OpenSTA arnoldi | ngspice | awe2 error | elmore error | worst awe2 stage (rise+fall) |
|---|---|---|---|---|---|---|---|---|---|
| std | met2:10um | 366.5 ps (-7.2%) | 366.2 ps (-7.3%) | 368.1 ps (-6.8%) | 372.3 ps (-5.8%) | 395.2 ps | -7.3% | -7.2% | u1 -11.3% |
| npass | met2:10um | 2497.9 ps (-1.8%) | 2497.7 ps (-1.8%) | 2434.5 ps (-4.3%) | 2440.2 ps (-4.1%) | 2544.6 ps | -1.8% | -1.8% | u1 -3.1% |
| ppass | met2:10um | 2599.9 ps (+4.9%) | 2599.6 ps (+4.9%) | 2565.3 ps (+3.5%) | 2572.6 ps (+3.8%) | 2479.2 ps | +4.9% | +4.9% | u1 +5.3% |
| nrich | met2:10um | 461.4 ps (-2.8%) | 460.6 ps (-3.0%) | 468.9 ps (-1.2%) | 474.5 ps (-0.1%) | 474.7 ps | -3.0% | -2.8% | u10 -9.2% |
| prich | met2:10um | 498.3 ps (-0.9%) | 497.3 ps (-1.0%) | 498.6 ps (-0.8%) | 504.4 ps (+0.4%) | 502.6 ps | -1.0% | -0.9% | u10 -3.9% |
| std | met2:150um | 1726.2 ps (+3.0%) | 1703.1 ps (+1.6%) | 1687.8 ps (+0.7%) | 1747.6 ps (+4.3%) | 1675.7 ps | +1.6% | +3.0% | u2 +2.7% |
| npass | met2:150um | 6561.3 ps (+0.7%) | 6541.0 ps (+0.4%) | 6402.0 ps (-1.7%) | 6461.4 ps (-0.8%) | 6514.9 ps | +0.4% | +0.7% | u0 +0.8% |
| ppass | met2:150um | 6557.6 ps (+2.7%) | 6533.9 ps (+2.4%) | 6379.0 ps (-0.1%) | 6435.1 ps (+0.8%) | 6382.5 ps | +2.4% | +2.7% | u1 +2.5% |
| nrich | met2:150um | 1356.5 ps (+5.2%) | 1327.5 ps (+3.0%) | 1321.9 ps (+2.6%) | 1368.0 ps (+6.1%) | 1289.0 ps | +3.0% | +5.2% | u3 +3.5% |
| prich | met2:150um | 1334.1 ps (+5.8%) | 1302.3 ps (+3.3%) | 1292.4 ps (+2.5%) | 1357.3 ps (+7.7%) | 1260.8 ps | +3.3% | +5.8% | u2 +5.5% |
| std | met2:1000um | 12168.6 ps (+9.0%) | 10901.1 ps (-2.3%) | 10712.4 ps (-4.0%) | 12597.9 ps (+12.9%) | 11159.7 ps | -2.3% | +9.0% | u10 -2.7% |
| npass | met2:1000um | 28011.2 ps (+6.3%) | 26965.8 ps (+2.3%) | 26434.2 ps (+0.3%) | 27407.3 ps (+4.0%) | 26348.3 ps | +2.3% | +6.3% | u1 +3.7% |
| ppass | met2:1000um | 27832.4 ps (+6.8%) | 26708.1 ps (+2.5%) | 25983.8 ps (-0.3%) | 26924.9 ps (+3.3%) | 26062.3 ps | +2.5% | +6.8% | u2 +2.6% |
| nrich | met2:1000um | 9034.0 ps (+14.3%) | 7426.8 ps (-6.0%) | 7355.4 ps (-6.9%) | 8790.2 ps (+11.3%) | 7900.8 ps | -6.0% | +14.3% | u10 -6.6% |
| prich | met2:1000um | 8819.5 ps (+16.7%) | 7096.0 ps (-6.1%) | 7051.5 ps (-6.7%) | 8906.8 ps (+17.8%) | 7559.7 ps | -6.1% | +16.7% | u10 -7.0% |

Elmore's pessimism over awe2 (same gate model, wire by Elmore at the total cap): +0.0% to +24.3%; it grows with the wire's resistive shielding.

Regenerate: `make dcalc-report`.
