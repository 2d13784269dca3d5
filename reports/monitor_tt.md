# Ring-oscillator process monitor at tt (refs/000, eq. 1-3)

Rings: `epric ring` with 11 stages of sg13g2_inv_1 (one enable NAND stage), wire met2:10um per stage net, corner tt 1.20 V 25 C.  Every transistor of a ring (pass devices and the NAND included) has a series gate source of dvn (NMOS) or dvp (PMOS) and length l + dl.  Normalisation: D0Vthp = D0Vthn = 10 mV, D0L = 1 nm; central-difference half steps 5 mV / 0.5 nm.  A positive dVth is a larger |Vth|.  Frequency = 5 periods between rising crossings 3 and 8 of the NAND output; maximum time step = period / (2 N x 20), fixed per ring by a nominal calibration run.  Regenerate: `make monitor-report` (19.4 min on this machine).

## Sensitivities (eq. 2)

| ring | f0 [MHz] | kP | kN | kL | second-difference / first-difference (p, n, l) |
|---|---|---|---|---|---|
| std | 1270.14 | -0.01156 | -0.01286 | -0.00868 | -0.0021, -0.0013, +0.0076 |
| npass | 196.80 | +0.01723 | -0.11558 | +0.00930 | -0.0206, +0.0094, +0.0051 |
| ppass | 201.86 | -0.10348 | +0.01580 | -0.01719 | +0.0060, -0.0271, +0.0088 |
| nrich | 1055.42 | -0.01502 | -0.01078 | -0.00999 | -0.0013, +0.0005, +0.0084 |
| prich | 996.76 | -0.00881 | -0.01652 | -0.00714 | -0.0004, -0.0010, +0.0072 |

The paper's Table 1 (65 nm, its own normalisation, not given in the text), copied by `scripts/paper_tables.sh`, for the pattern only:

| paper ring | kp | kn | kl |
|---|---|---|---|
| NMOS RICH(16 倍) | -0.046 | -0.034 | -0.031 |
| PMOS RICH(16 倍) | -0.032 | -0.042 | -0.027 |
| NMOS RICH(4 倍) | -0.043 | -0.031 | -0.030 |
| PMOS RICH(4 倍) | -0.030 | -0.038 | -0.027 |
| 標準 | -0.036 | -0.032 | -0.029 |
| NMOS Passgate | +0.084 | -0.408 | -0.053 |
| PMOS Passgate | -0.209 | +0.019 | -0.081 |
| 容量 | -0.029 | -0.030 | -0.026 |
| CMOS Passgate | -0.039 | -0.036 | -0.030 |

Ratios pass/std: ours npass kN 9.0x, ppass kP 9.0x; the paper's 12.8x and 5.8x.  The signs of the cross terms agree (npass kP > 0, ppass kN > 0).  One sign differs: our npass kL is positive (longer L, faster ring) where the paper's is negative.  Measured reason (`scripts/vth_vs_l.sp`, constant current 100 nA x W/L): the kit's NMOS Vth falls with drawn L at 130 nm, 455.2 -> 453.5 mV from 130 to 131 nm (Vds 50 mV; 382.1 -> 380.7 mV at 1.2 V), about -1.6 mV/nm (reverse short-channel effect); the pass NMOS passes a high level of VDD - Vthn, so its lower Vth outweighs its lower drive.  Left as measured.

## Step-size study (central difference has converged)

| half step Vth / L | std kP, kN, kL | npass kP, kN, kL | ppass kP, kN, kL | nrich kP, kN, kL | prich kP, kN, kL |
|---|---|---|---|---|---|
| 2.5 mV / 0.25 nm | -0.01156, -0.01285, -0.00869 | +0.01724, -0.11559, +0.00929 | -0.10349, +0.01580, -0.01719 | -0.01501, -0.01079, -0.01000 | -0.00880, -0.01652, -0.00714 |
| 5 mV / 0.5 nm | -0.01156, -0.01286, -0.00868 | +0.01723, -0.11558, +0.00930 | -0.10348, +0.01580, -0.01719 | -0.01502, -0.01078, -0.00999 | -0.00881, -0.01652, -0.00714 |
| 10 mV / 1 nm | -0.01156, -0.01286, -0.00869 | +0.01723, -0.11555, +0.00929 | -0.10344, +0.01580, -0.01720 | -0.01502, -0.01079, -0.00999 | -0.00881, -0.01652, -0.00715 |
| 20 mV / 2 nm | -0.01156, -0.01286, -0.00870 | +0.01722, -0.11542, +0.00926 | -0.10325, +0.01581, -0.01722 | -0.01502, -0.01079, -0.01000 | -0.00881, -0.01652, -0.00716 |
| 40 mV / 4 nm | -0.01156, -0.01286, -0.00874 | +0.01716, -0.11483, +0.00914 | -0.10248, +0.01581, -0.01730 | -0.01501, -0.01080, -0.01005 | -0.00882, -0.01651, -0.00720 |

Largest relative change of any k against the 2.5 mV / 0.25 nm step: 2.5 mV: 0.00%, 5 mV: 0.13%, 10 mV: 0.07%, 20 mV: 0.30%, 40 mV: 1.61%.  The default (5 mV / 0.5 nm) is inside the converged range with 2x margin on either side: up to 10 mV / 1 nm every k stays within 0.13 % of the smallest step, at 40 mV the curvature shows (1.6 %).

## Angles between sensitivity vectors [degrees] (cf. the paper's Table 2)

| | std | npass | ppass | nrich | prich |
|---|---|---|---|---|---|
| std | 0.0 | 57.9 | 56.2 | 11.1 | 14.0 |
| npass | 57.9 | 0.0 | 107.6 | 68.7 | 43.9 |
| ppass | 56.2 | 107.6 | 0.0 | 45.8 | 68.7 |
| nrich | 11.1 | 68.7 | 45.8 | 0.0 | 25.0 |
| prich | 14.0 | 43.9 | 68.7 | 25.0 | 0.0 |

Wide-angle set (std, npass, ppass): 57.9, 56.2, 107.6 (paper 60.8, 43.0, 103.1).  Small-angle set (std, nrich, prich): 11.1, 14.0, 25.0 (paper 4.9, 10.3, 13.9).

## A 1 % error on one ring's frequency (linear, eq. 3 at the nominal point)

| set | ring with +1 % | dVthp error [mV] | dVthn error [mV] | dL error [nm] |
|---|---|---|---|---|
| wide (std, npass, ppass) | std | +2.073 | -0.751 | -1.317 |
| wide (std, npass, ppass) | npass | -0.403 | -0.788 | +0.170 |
| wide (std, npass, ppass) | ppass | -1.265 | -0.047 | +0.175 |
| small (std, nrich, prich) | std | +137.423 | +30.171 | -23.917 |
| small (std, nrich, prich) | nrich | -80.545 | -9.564 | +12.140 |
| small (std, nrich, prich) | prich | -54.366 | -23.290 | +10.688 |

Worst case per parameter: wide set 2.1 mV, 0.8 mV, 1.32 nm; small set 137.4 mV, 30.2 mV, 23.92 nm (x66, x38, x18).

## Recovery of planted shifts (`epric invert --iter 3`)

Planted shifts simulated in ngspice (`epric plant`, same decks) are the measured frequencies.  Round 1 uses the nominal sensitivities; rounds 2 and 3 re-simulate f and the sensitivities at the estimate.  Errors = estimate - planted.

| set | planted dVthp, dVthn, dL | round 1 error | round 3 error | round 3 max abs f residual |
|---|---|---|---|---|
| wide | +30 mV, -20 mV, +4 nm | -2.122 mV, +0.799 mV, +0.196 nm | -0.000 mV, -0.000 mV, +0.000 nm | 2.4e-06 |
| wide | -40 mV, +35 mV, -5 nm | -2.638 mV, -0.506 mV, +0.672 nm | +0.001 mV, -0.000 mV, -0.001 nm | 2.6e-06 |
| wide | +15 mV, +40 mV, -6 nm | -0.769 mV, -3.855 mV, +0.617 nm | -0.000 mV, -0.000 mV, +0.000 nm | 2.2e-16 |
| wide | -25 mV, -30 mV, +3 nm | -1.098 mV, -1.814 mV, +0.452 nm | +0.000 mV, -0.000 mV, -0.000 nm | 1.1e-06 |
| wide | +40 mV, -40 mV, +6 nm | -3.948 mV, +1.250 mV, +0.615 nm | -0.000 mV, -0.001 mV, +0.000 nm | 3.7e-06 |
| small | +30 mV, -20 mV, +4 nm | -12.017 mV, -1.030 mV, +1.785 nm | -0.004 mV, +0.000 mV, +0.001 nm | 0.0e+00 |
| small | -40 mV, +35 mV, -5 nm | -26.206 mV, -2.956 mV, +4.172 nm | +0.019 mV, +0.002 mV, -0.003 nm | 4.0e-06 |
| small | +15 mV, +40 mV, -6 nm | -11.498 mV, +0.658 mV, +1.377 nm | +0.031 mV, +0.004 mV, -0.004 nm | 2.5e-06 |
| small | -25 mV, -30 mV, +3 nm | -3.636 mV, +0.225 mV, +0.488 nm | +0.020 mV, +0.003 mV, -0.003 nm | 2.6e-06 |
| small | +40 mV, -40 mV, +6 nm | -27.939 mV, -1.280 mV, +4.183 nm | -0.022 mV, -0.008 mV, +0.005 nm | 2.4e-06 |

Worst round-3 error: wide set 0.001 mV, 0.001 mV, 0.001 nm; small set 0.031 mV, 0.008 mV, 0.005 nm (target 2 mV, 0.5 nm).  Round 1 carries the curvature error of the linear model; the re-linearisation removes it.

![planted vs estimated](monitor_tt.png)

## Alpha-power law (eq. 1) fitted per ring (lmfit)

Data per ring: VDD 1.0-1.4 V (5 points) and dVthp, dVthn of -40, -20, +20, +40 mV; weights 1/f; Vtp, Vtn bounded to 0.05-0.7 V, alpha to 0.8-2 (strongly correlated).  kP, kN of the fitted expression beside the central-difference ones.

| ring | alpha | Vtp [V] | Vtn [V] | r = Wp-strength/Wn | rms resid | max resid | kP fit / sim | kN fit / sim |
|---|---|---|---|---|---|---|---|---|
| std | 1.603 | 0.576 | 0.561 | 1.181 | 0.14% | 0.26% | -0.0120 / -0.0116 | -0.0133 / -0.0129 |
| npass | 2.000 | 0.700 | 0.050 | 0.975 | 27.03% | 48.52% | -0.0338 / +0.0172 | -0.0027 / -0.1156 |
| ppass | 2.000 | 0.700 | 0.050 | 0.605 | 15.75% | 32.39% | -0.0359 / -0.1035 | -0.0018 / +0.0158 |
| nrich | 1.756 | 0.568 | 0.459 | 1.117 | 0.07% | 0.16% | -0.0151 / -0.0150 | -0.0108 / -0.0108 |
| prich | 1.583 | 0.533 | 0.615 | 1.317 | 0.10% | 0.21% | -0.0090 / -0.0088 | -0.0168 / -0.0165 |

Eq. (1) describes the inverter rings (std, nrich, prich) and cross-checks their sensitivities; the pass-gate rings are outside its form (the pass device is not in eq. 1): their fits end at the bounds of Vt and alpha with residuals of 16-27 % rms, and their fitted kP, kN do not even share the signs of the simulated ones.

