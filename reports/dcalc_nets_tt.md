# epric dcalc at tt: branched nets

`branch_nets.v` + `branch_nets.spef` (tests/cases), launch in with a 100 ps real edge, side inputs: constants one=1, zero=0; groups: default (when held, else default = worst). A stage = the input pin's 50 % to a sink pin's 50 % (gate + wire); every calculator gives arrivals at the same pins. Errors in % against the transistor-level ngspice run of the same Verilog + SPEF. **driver-only**: the Thevenin ramp + rd fitted at ngspice's own input slew, into the net's whole RC tree and Liberty pin capacitances, in ngspice (`epric/dcalc/playback.py`). **split** of awe3's error into measured factors (`epric/dcalc/decompose.py`): shape (the tuned characterisation edge / the real one), receiver (Liberty pin capacitance / transistor receivers), driver (the Thevenin playback / that), rest (awe3 with its own propagated slew and moment matching / the playback).

Worst per-stage error (rise / fall): elmore +20.7 (u1) / +21.3 (u1); awe2 -13.6 (u6) / -13.6 (u6); awe3 -13.6 (u6) / -13.6 (u6); sta dmp -14.4 (u6) / -16.8 (u2); sta arnoldi -12.2 (u6) / -13.7 (u6); sta prima -14.4 (u6) / -16.1 (u6); driver-only -13.6 (u6) / -13.5 (u6)

## u1 (sg13g2_buf_8 A->X), net t1, 6 sinks

| sink | edge | ngspice ps | elmore | awe2 | awe3 | sta dmp | sta arnoldi | sta prima | driver-only | shape | receiver | driver | rest |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| l11:A | fall | 144.9 | +21.3 | -3.1 | -4.4 | -3.2 | +8.0 | -1.1 | -4.5 | -0.0 | +0.0 | -4.5 | +0.1 |
| l11:A | rise | 148.1 | +20.7 | -3.4 | -2.6 | -1.9 | -1.3 | -0.5 | -2.7 | -0.0 | +0.0 | -2.7 | +0.0 |
| l12:A | fall | 162.4 | +18.7 | -3.8 | -2.6 | -3.9 | +9.4 | -2.5 | -2.6 | +0.0 | -0.1 | -2.6 | -0.0 |
| l12:A | rise | 167.1 | +17.2 | -4.5 | -1.6 | -3.2 | -0.1 | -2.8 | -1.6 | -0.0 | -0.1 | -1.5 | -0.0 |
| l13:B | fall | 175.7 | +16.8 | -4.4 | -2.1 | -0.7 | +9.2 | -3.6 | -2.1 | +0.0 | -0.2 | -1.9 | -0.0 |
| l13:B | rise | 180.8 | +15.2 | -5.1 | -1.4 | -1.4 | -0.0 | -4.0 | -1.4 | -0.0 | -0.3 | -1.1 | -0.0 |
| l14:A | fall | 183.6 | +15.8 | -4.3 | -2.0 | -4.2 | +8.8 | -4.2 | -2.0 | -0.0 | -0.3 | -1.7 | -0.0 |
| l14:A | rise | 188.7 | +14.3 | -5.0 | -1.4 | -3.7 | -0.0 | -4.6 | -1.4 | -0.0 | -0.4 | -1.0 | -0.0 |
| l15:A1 | fall | 186.6 | +15.5 | -4.2 | -2.0 | -4.1 | +8.6 | -4.4 | -2.0 | +0.0 | -0.3 | -1.7 | -0.0 |
| l15:A1 | rise | 191.7 | +14.1 | -5.0 | -1.4 | -3.6 | -0.1 | -4.7 | -1.4 | -0.0 | -0.4 | -1.0 | -0.0 |
| u2:A | fall | 186.6 | +15.5 | -4.2 | -2.0 | -4.1 | +8.6 | -4.4 | -2.0 | +0.0 | -0.3 | -1.7 | -0.0 |
| u2:A | rise | 191.7 | +14.1 | -5.0 | -1.4 | -3.6 | -0.1 | -4.7 | -1.4 | -0.0 | -0.4 | -1.0 | -0.0 |

## u2 (sg13g2_inv_1 A->Y), net t2, 2 sinks

| sink | edge | ngspice ps | elmore | awe2 | awe3 | sta dmp | sta arnoldi | sta prima | driver-only | shape | receiver | driver | rest |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| l21:A | fall | 235.8 | -5.4 | -9.7 | -3.8 | -16.8 | +0.6 | -6.1 | -5.5 | -4.9 | -0.2 | -0.5 | +1.8 |
| l21:A | rise | 250.9 | -4.0 | -9.9 | -5.0 | -13.9 | -2.5 | -4.2 | -7.0 | -6.4 | -0.3 | -0.3 | +2.1 |
| u3:A | fall | 257.2 | -5.1 | -9.0 | -3.7 | -15.5 | +0.9 | -5.8 | -5.3 | -4.5 | -0.3 | -0.5 | +1.7 |
| u3:A | rise | 272.4 | -3.8 | -9.3 | -4.5 | -12.9 | -2.1 | -4.1 | -6.3 | -5.8 | -0.4 | -0.1 | +1.9 |

## u3 (sg13g2_nand2_1 A->Y), net t3, 4 sinks

| sink | edge | ngspice ps | elmore | awe2 | awe3 | sta dmp | sta arnoldi | sta prima | driver-only | shape | receiver | driver | rest |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| l31:A1 | fall | 671.3 | +2.5 | +0.3 | +0.7 | -0.6 | +3.1 | +0.1 | +1.6 | -0.0 | +1.2 | +0.4 | -0.8 |
| l31:A1 | rise | 476.4 | +3.4 | +0.5 | +1.3 | -0.6 | +2.0 | +1.0 | +2.4 | +0.4 | +1.5 | +0.5 | -1.0 |
| l32:A | fall | 676.0 | +2.4 | +0.3 | +0.7 | -0.7 | +3.0 | -0.0 | +1.5 | -0.0 | +1.1 | +0.4 | -0.8 |
| l32:A | rise | 480.5 | +3.4 | +0.5 | +1.4 | -0.6 | +2.0 | +1.0 | +2.4 | +0.4 | +1.5 | +0.5 | -1.0 |
| l33:A | fall | 680.2 | +2.4 | +0.2 | +0.6 | -0.7 | +3.0 | -0.1 | +1.5 | -0.0 | +1.1 | +0.4 | -0.8 |
| l33:A | rise | 484.5 | +3.3 | +0.5 | +1.4 | -0.6 | +2.0 | +1.0 | +2.4 | +0.4 | +1.5 | +0.5 | -1.0 |
| u4:A | fall | 682.8 | +2.3 | +0.2 | +0.6 | -0.7 | +3.0 | -0.1 | +1.4 | -0.0 | +1.0 | +0.4 | -0.8 |
| u4:A | rise | 486.9 | +3.3 | +0.5 | +1.4 | -0.6 | +2.0 | +0.9 | +2.4 | +0.4 | +1.5 | +0.5 | -1.0 |

## u4 (sg13g2_nor2_2 A->Y), net t4, 3 sinks

| sink | edge | ngspice ps | elmore | awe2 | awe3 | sta dmp | sta arnoldi | sta prima | driver-only | shape | receiver | driver | rest |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| l41:A | fall | 419.8 | -1.4 | -3.6 | -3.4 | -6.5 | -2.2 | -6.1 | -2.0 | -2.1 | -0.1 | +0.2 | -1.4 |
| l41:A | rise | 638.0 | +0.4 | -2.3 | -2.3 | -2.6 | +0.1 | -2.5 | -1.4 | -1.0 | -0.1 | -0.3 | -0.8 |
| l42:B | fall | 425.2 | -1.4 | -3.6 | -3.4 | -6.5 | -2.2 | -6.0 | -2.0 | -2.1 | -0.1 | +0.2 | -1.4 |
| l42:B | rise | 643.7 | +0.3 | -2.4 | -2.3 | -2.6 | +0.1 | -2.5 | -1.5 | -1.0 | -0.2 | -0.3 | -0.8 |
| u5:A | fall | 475.4 | -1.0 | -3.0 | -3.0 | -5.6 | -0.3 | -5.6 | -1.8 | -1.8 | -0.2 | +0.3 | -1.2 |
| u5:A | rise | 695.2 | +0.3 | -2.2 | -2.3 | -2.5 | +0.4 | -2.5 | -1.5 | -0.9 | -0.2 | -0.4 | -0.8 |

## u5 (sg13g2_inv_1 A->Y), net t5, 5 sinks

| sink | edge | ngspice ps | elmore | awe2 | awe3 | sta dmp | sta arnoldi | sta prima | driver-only | shape | receiver | driver | rest |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| l51:A | fall | 851.7 | +5.7 | +0.3 | +0.6 | -0.5 | +6.1 | +0.1 | +1.3 | +1.9 | -0.5 | -0.1 | -0.7 |
| l51:A | rise | 779.9 | +7.6 | +1.1 | +2.3 | +0.7 | +3.1 | +2.0 | +3.2 | +2.5 | -0.4 | +1.1 | -0.9 |
| l52:A | fall | 856.7 | +5.6 | +0.3 | +0.5 | -0.6 | +6.0 | +0.0 | +1.2 | +1.9 | -0.6 | -0.1 | -0.7 |
| l52:A | rise | 785.0 | +7.4 | +0.9 | +2.2 | +0.6 | +3.0 | +1.9 | +3.1 | +2.5 | -0.5 | +1.1 | -0.9 |
| l53:A | fall | 881.2 | +5.5 | +0.3 | +0.4 | -0.5 | +6.2 | -0.0 | +1.1 | +1.8 | -0.5 | -0.2 | -0.7 |
| l53:A | rise | 810.3 | +7.2 | +0.9 | +2.3 | +0.6 | +3.1 | +1.8 | +3.2 | +2.4 | -0.4 | +1.2 | -0.8 |
| l54:A0 | fall | 918.2 | +5.2 | +0.2 | +0.3 | -0.5 | +6.0 | -0.3 | +1.0 | +1.7 | -0.5 | -0.2 | -0.7 |
| l54:A0 | rise | 848.4 | +6.7 | +0.7 | +2.1 | +0.4 | +3.0 | +1.4 | +3.0 | +2.3 | -0.6 | +1.2 | -0.8 |
| u6:A | fall | 794.4 | +6.6 | +0.8 | +1.2 | -0.1 | +6.4 | +0.6 | +2.0 | +1.9 | -0.0 | +0.1 | -0.7 |
| u6:A | rise | 721.4 | +8.8 | +1.8 | +2.6 | +1.3 | +3.4 | +2.9 | +3.6 | +2.7 | +0.0 | +0.8 | -0.9 |

## u6 (sg13g2_inv_1 A->Y), net out, 1 sinks

| sink | edge | ngspice ps | elmore | awe2 | awe3 | sta dmp | sta arnoldi | sta prima | driver-only | shape | receiver | driver | rest |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| out | fall | 142.9 | -16.3 | -13.6 | -13.6 | -16.1 | -13.7 | -16.1 | -13.5 | +0.2 | +0.0 | -13.7 | -0.1 |
| out | rise | 121.1 | -15.1 | -13.6 | -13.6 | -14.4 | -12.2 | -14.4 | -13.6 | +1.5 | +0.0 | -14.8 | -0.0 |

