# Process corner from ring frequencies alone (refs/000, sections 2.3 and 3)

Rings: the monitor's nine (nrich16, prich16, nrich, prich, std, npass, ppass, moscap, tgate), 11 stages, wire met2:10um, at tt's 1.20 V 25 C.  Every frequency is ngspice on the monitor's own decks and time step (those of the tt sensitivity file): at each corner the deck reads `.lib cornerMOSlv.lib mos_<corner>`; a chip of the kit's global statistical model reads `mos_tt_stat` with ngspice `.option seed=<chip>`.  Estimates: `epric invert` (eq. 3, 3 Newton rounds, re-simulated sensitivities) from three rings; wide-angle set std, npass, ppass, small-angle set std, nrich, prich.  Regenerate: `make corner-report` (176 min on this machine, loaded by other jobs).

## Corner positions (device level, PCM-like)

One NMOS and one PMOS of the stage cell (inv_1 sizes) with the monitor's shift hooks.  dVthp, dVthn: constant-current threshold (100 nA x W/L, |Vds| = 1.2 V) against tt; dL: the drawn-length change that, with those thresholds, gives the tt devices the corner's saturation current (geometric mean of NMOS and PMOS).  The corners change no drawn length (cornerMOSlv varies flat-band, oxide thickness, velocity saturation, junction C): dL stands for what the threshold does not explain.  Distances divide each axis by the corners' own excursion on it (73.0 mV, 80.2 mV, 10.98 nm).

| corner | Vthp [V] | Vthn [V] | Idsat p / n [uA] | position dVthp, dVthn, dL |
|---|---|---|---|---|
| tt | 0.3828 | 0.3837 | 236.7 / 290.0 | +0.0 mV, +0.0 mV, +0.00 nm |
| ss | 0.4588 | 0.4522 | 190.7 / 228.7 | +73.0 mV, +80.2 mV, +8.37 nm |
| ff | 0.3117 | 0.3215 | 304.5 / 358.3 | -63.2 mV, -74.6 mV, -10.98 nm |
| sf | 0.3474 | 0.4182 | 268.2 / 257.2 | -35.1 mV, +33.7 mV, -0.62 nm |
| fs | 0.4210 | 0.3527 | 212.7 / 322.5 | +38.8 mV, -32.6 mV, -1.13 nm |

## Ring frequencies at the corners [MHz] (ngspice)

| ring | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| nrich16 | 492.7 | 388.6 (-21.1%) | 640.9 (+30.1%) | 528.0 (+7.2%) | 466.5 (-5.3%) |
| prich16 | 445.6 | 349.4 (-21.6%) | 556.4 (+24.8%) | 423.5 (-5.0%) | 464.1 (+4.2%) |
| nrich | 1055.4 | 848.6 (-19.6%) | 1340.1 (+27.0%) | 1113.1 (+5.5%) | 1010.7 (-4.2%) |
| prich | 996.8 | 801.5 (-19.6%) | 1227.0 (+23.1%) | 965.1 (-3.2%) | 1020.5 (+2.4%) |
| std | 1270.1 | 1030.5 (-18.9%) | 1576.8 (+24.1%) | 1287.8 (+1.4%) | 1252.0 (-1.4%) |
| npass | 196.8 | 101.5 (-48.4%) | 333.4 (+69.4%) | 116.4 (-40.9%) | 278.5 (+41.5%) |
| ppass | 201.9 | 91.5 (-54.7%) | 344.2 (+70.5%) | 282.6 (+40.0%) | 116.5 (-42.3%) |
| moscap | 624.0 | 518.7 (-16.9%) | 756.6 (+21.2%) | 639.1 (+2.4%) | 608.9 (-2.4%) |
| tgate | 644.9 | 521.7 (-19.1%) | 804.2 (+24.7%) | 656.1 (+1.7%) | 635.7 (-1.4%) |

## Naming the corner

| corner | set | estimate (round 3) | named | distance | second (distance) | max f residual |
|---|---|---|---|---|---|---|
| tt | wide | +0.0 mV, +0.0 mV, +0.00 nm | tt | 0.000 | sf (0.641) | 0.0e+00 |
| tt | small | +0.0 mV, +0.0 mV, +0.00 nm | tt | 0.000 | sf (0.641) | 0.0e+00 |
| ss | wide | +66.5 mV, +64.7 mV, +5.15 nm | ss | 0.362 | tt (1.305) | 9.2e-06 |
| ss | small | +74.5 mV, +80.9 mV, +0.87 nm | ss | 0.684 | tt (1.437) | 2.1e-06 |
| ff | wide | -50.6 mV, -63.1 mV, -8.26 nm | ff | 0.335 | tt (1.291) | 1.7e-05 |
| ff | small | -78.1 mV, -55.1 mV, -6.55 nm | ff | 0.514 | sf (1.367) | 2.7e-06 |
| sf | wide | -30.8 mV, +29.4 mV, -2.16 nm | sf | 0.161 | tt (0.593) | 2.3e-06 |
| sf | small | -22.1 mV, +66.6 mV, -8.83 nm | sf | 0.871 | tt (1.195) | 6.7e-05 |
| fs | wide | +34.8 mV, -30.3 mV, +1.14 nm | fs | 0.215 | tt (0.618) | 2.3e-06 |
| fs | small | +47.0 mV, -55.4 mV, +2.71 nm | fs | 0.465 | tt (0.977) | 2.2e-16 |

Noise-free: wide set 5 of 5 right, small set 5 of 5 right.

### With 1% noise on every ring (200 draws per corner and set, fixed seed 20260118+corner)

Each noisy set is solved by one further Newton step of eq. (3) from the noise-free estimate (its ngspice frequencies and the sensitivities of the round before), as `invert` would take it.

| corner | wide set right | small set right | small set named as |
|---|---|---|---|
| tt | 100% | 20% | tt 40, sf 86, fs 74 |
| ss | 100% | 58% | ss 116, sf 30, fs 54 |
| ff | 100% | 74% | ff 147, sf 1, fs 52 |
| sf | 100% | 60% | tt 5, sf 120, fs 75 |
| fs | 100% | 60% | tt 72, sf 9, fs 119 |

Over the five corners: wide set 100.0% right, small set 54.2% (the paper's Fig. 5/6 finding: narrow angles turn a 1 % error into a wrong answer).

## The paper's Table 6 check in simulation: held-out rings at the estimate

Estimate from three rings, then the other six rings simulated on the tt model at that estimate against their ngspice frequency at the corner (bound 1%, wide set).

| corner | set | nrich16 | prich16 | nrich | prich | moscap | tgate |
|---|---|---|---|---|---|---|---|
| tt | wide | +0.00% | +0.00% | +0.00% | +0.00% | +0.00% | +0.00% |
| tt | small | +0.00% | +0.00% | (used) | (used) | +0.00% | +0.00% |
| ss | wide | -0.57% | +2.79% **over** | -0.75% | +1.23% **over** | +0.05% | -0.48% |
| ss | small | +0.02% | +0.44% | (used) | (used) | +0.22% | -0.56% |
| ff | wide | -1.76% **over** | -0.46% | -0.67% | +0.50% | -0.21% | +0.53% |
| ff | small | -0.64% | -0.58% | (used) | (used) | +0.06% | +0.52% |
| sf | wide | -2.84% **over** | +3.66% **over** | -1.90% **over** | +2.44% **over** | -0.56% | -0.37% |
| sf | small | -0.84% | -0.61% | (used) | (used) | -0.10% | -0.37% |
| fs | wide | +1.48% **over** | -2.42% **over** | +0.97% | -1.46% **over** | +0.47% | +0.22% |
| fs | small | +0.48% | -0.17% | (used) | (used) | -0.02% | +0.52% |

Wide set, worst held-out ring over the five corners: 3.66% (bound 1%).

## Chips of the global statistical model (mos_tt_stat, 12 seeds)

Per chip: its device-level position (as for the corners), the wide-set estimate from its frequencies, the corner it is named, and the six held-out rings played back at the estimate.

| chip | device position | estimate | named | worst held-out ring |
|---|---|---|---|---|
| chip1 | +22.4 mV, -11.8 mV, +2.13 nm | +19.8 mV, -9.5 mV, +1.91 nm | tt (0.34) | prich16 +0.73% |
| chip2 | +10.5 mV, -22.7 mV, -0.59 nm | +10.4 mV, -27.9 mV, -0.05 nm | tt (0.38) | prich16 -0.72% |
| chip3 | -7.0 mV, +22.2 mV, -1.29 nm | -5.7 mV, +18.0 mV, -0.98 nm | tt (0.25) | prich16 -1.35% |
| chip4 | -14.4 mV, -12.9 mV, -1.25 nm | -15.9 mV, -13.9 mV, -0.52 nm | tt (0.28) | nrich16 -0.41% |
| chip5 | +11.7 mV, -25.2 mV, +1.85 nm | +20.7 mV, -25.3 mV, +0.66 nm | fs (0.31) | prich16 -0.84% |
| chip6 | +18.9 mV, +38.2 mV, +5.76 nm | +20.1 mV, +37.5 mV, +3.15 nm | tt (0.61) | prich16 +2.35% |
| chip7 | +18.0 mV, +22.7 mV, +4.97 nm | +24.9 mV, +15.5 mV, +3.26 nm | tt (0.49) | nrich16 +1.53% |
| chip8 | +0.4 mV, -33.8 mV, +1.17 nm | +2.8 mV, -33.6 mV, +0.26 nm | tt (0.42) | prich16 +0.94% |
| chip9 | +21.8 mV, +75.9 mV, -0.70 nm | +23.9 mV, +77.1 mV, +0.14 nm | sf (0.98) | moscap -0.34% |
| chip10 | +14.2 mV, -33.4 mV, -0.68 nm | +18.9 mV, -29.4 mV, -0.17 nm | fs (0.29) | prich16 -0.85% |
| chip11 | -13.2 mV, +18.1 mV, +1.45 nm | -11.8 mV, +21.8 mV, -0.32 nm | tt (0.32) | prich16 +2.66% |
| chip12 | -16.1 mV, +28.1 mV, +1.41 nm | -14.4 mV, +29.5 mV, +0.85 nm | sf (0.32) | prich16 +0.30% |

| held-out ring | mean error | std | worst |
|---|---|---|---|
| nrich16 | +0.02% | 0.89% | -1.89% |
| prich16 | +0.22% | 1.26% | +2.66% |
| nrich | -0.03% | 0.58% | -1.30% |
| prich | +0.12% | 0.77% | +1.73% |
| moscap | +0.04% | 0.40% | +0.70% |
| tgate | -0.05% | 0.16% | -0.30% |

![corners and estimates](corner_estimate.png)

