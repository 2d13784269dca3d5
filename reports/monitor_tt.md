# Ring-oscillator process monitor at tt (refs/000, eq. 1-3)

Rings: `epric ring` with 11 stages of sg13g2_inv_1 (one enable NAND stage), wire met2:10um per stage net, corner tt 1.20 V 25 C: the paper's nine (nrich16, prich16, nrich, prich, std, npass, ppass, moscap, tgate).  Every transistor of a ring (pass and capacitor devices and the NAND included) has a series gate source of dvn (NMOS) or dvp (PMOS) and length l + dl.  Normalisation: D0Vthp = D0Vthn = 10 mV, D0L = 1 nm; central-difference half steps 5 mV / 0.5 nm.  A positive dVth is a larger |Vth|.  Frequency = 5 periods between rising crossings 3 and 8 of the NAND output; maximum time step = period / (2 N x 20), fixed per ring by a nominal calibration run.  Regenerate: `make monitor-report` (170.3 min on this machine, shared with other jobs).  The models' ngspice playback is in [monitor_playback.md](monitor_playback.md); the corner named from the frequencies in [corner_estimate.md](corner_estimate.md).

## Sensitivities (eq. 2)

| ring | f0 [MHz] | kP | kN | kL | second-difference / first-difference (p, n, l) |
|---|---|---|---|---|---|
| nrich16 | 492.66 | -0.01723 | -0.01111 | -0.00999 | -0.0013, +0.0027, +0.0074 |
| prich16 | 445.65 | -0.00933 | -0.01868 | -0.00574 | +0.0028, -0.0004, +0.0064 |
| nrich | 1055.42 | -0.01502 | -0.01078 | -0.00999 | -0.0013, +0.0005, +0.0084 |
| prich | 996.76 | -0.00881 | -0.01652 | -0.00714 | -0.0004, -0.0010, +0.0072 |
| std | 1270.14 | -0.01156 | -0.01286 | -0.00868 | -0.0021, -0.0013, +0.0076 |
| npass | 196.80 | +0.01723 | -0.11558 | +0.00930 | -0.0206, +0.0094, +0.0051 |
| ppass | 201.86 | -0.10348 | +0.01580 | -0.01719 | +0.0060, -0.0271, +0.0088 |
| moscap | 624.04 | -0.01111 | -0.01023 | -0.00784 | -0.0020, -0.0017, +0.0095 |
| tgate | 644.94 | -0.01186 | -0.01371 | -0.00890 | -0.0016, -0.0002, +0.0071 |

### In the paper's Table 1 layout, the paper's numbers beside ours

The paper's values (the paper's process, its own normalisation, which the text does not give) are read from `tests/fixtures/paper000_tables.txt` (copied by `make fixtures`); context, never a pass mark.

| ring | paper's row | kP ours | kP paper | kN ours | kN paper | kL ours | kL paper |
|---|---|---|---|---|---|---|---|
| nrich16 | NMOS RICH(16 倍) | -0.01723 | -0.046 | -0.01111 | -0.034 | -0.00999 | -0.031 |
| prich16 | PMOS RICH(16 倍) | -0.00933 | -0.032 | -0.01868 | -0.042 | -0.00574 | -0.027 |
| nrich | NMOS RICH(4 倍) | -0.01502 | -0.043 | -0.01078 | -0.031 | -0.00999 | -0.030 |
| prich | PMOS RICH(4 倍) | -0.00881 | -0.030 | -0.01652 | -0.038 | -0.00714 | -0.027 |
| std | 標準 | -0.01156 | -0.036 | -0.01286 | -0.032 | -0.00868 | -0.029 |
| npass | NMOS Passgate | +0.01723 | +0.084 | -0.11558 | -0.408 | +0.00930 | -0.053 |
| ppass | PMOS Passgate | -0.10348 | -0.209 | +0.01580 | +0.019 | -0.01719 | -0.081 |
| moscap | 容量 | -0.01111 | -0.029 | -0.01023 | -0.030 | -0.00784 | -0.026 |
| tgate | CMOS Passgate | -0.01186 | -0.039 | -0.01371 | -0.036 | -0.00890 | -0.030 |

Ratios pass/std: ours npass kN 9.0x, ppass kP 9.0x; the paper's 12.75x and 5.81x.  The signs of the cross terms agree (npass kP > 0, ppass kN > 0).  MOS-capacitor ring against std: kP 0.96x, kN 0.80x, kL 0.90x (the paper's 0.81x, 0.94x, 0.90x: the fixed capacitor dilutes the devices' share of the delay).  One sign differs: our npass kL is positive (longer L, faster ring) where the paper's is negative.  Measured reason (`scripts/vth_vs_l.sp`, constant current 100 nA x W/L): the kit's NMOS Vth falls with drawn L at 130 nm, 455.2 -> 453.5 mV from 130 to 131 nm (Vds 50 mV; 382.1 -> 380.7 mV at 1.2 V), about -1.6 mV/nm (reverse short-channel effect); the pass NMOS passes a high level of VDD - Vthn, so its lower Vth outweighs its lower drive.  Left as measured.

## Step-size study (central difference has converged)

| half step Vth / L | nrich16 kP, kN, kL | prich16 kP, kN, kL | nrich kP, kN, kL | prich kP, kN, kL | std kP, kN, kL | npass kP, kN, kL | ppass kP, kN, kL | moscap kP, kN, kL | tgate kP, kN, kL |
|---|---|---|---|---|---|---|---|---|---|
| 2.5 mV / 0.25 nm | -0.01724, -0.01110, -0.00999 | -0.00932, -0.01867, -0.00575 | -0.01501, -0.01079, -0.01000 | -0.00880, -0.01652, -0.00714 | -0.01156, -0.01285, -0.00869 | +0.01724, -0.11559, +0.00929 | -0.10349, +0.01580, -0.01719 | -0.01112, -0.01025, -0.00783 | -0.01186, -0.01369, -0.00891 |
| 5 mV / 0.5 nm | -0.01723, -0.01111, -0.00999 | -0.00933, -0.01868, -0.00574 | -0.01502, -0.01078, -0.00999 | -0.00881, -0.01652, -0.00714 | -0.01156, -0.01286, -0.00868 | +0.01723, -0.11558, +0.00930 | -0.10348, +0.01580, -0.01719 | -0.01111, -0.01023, -0.00784 | -0.01186, -0.01371, -0.00890 |
| 10 mV / 1 nm | -0.01722, -0.01111, -0.00999 | -0.00933, -0.01867, -0.00574 | -0.01502, -0.01079, -0.00999 | -0.00881, -0.01652, -0.00715 | -0.01156, -0.01286, -0.00869 | +0.01723, -0.11555, +0.00929 | -0.10344, +0.01580, -0.01720 | -0.01112, -0.01024, -0.00784 | -0.01186, -0.01371, -0.00889 |
| 20 mV / 2 nm | -0.01723, -0.01111, -0.01001 | -0.00933, -0.01867, -0.00576 | -0.01502, -0.01079, -0.01000 | -0.00881, -0.01652, -0.00716 | -0.01156, -0.01286, -0.00870 | +0.01722, -0.11542, +0.00926 | -0.10325, +0.01581, -0.01722 | -0.01111, -0.01024, -0.00785 | -0.01186, -0.01372, -0.00891 |
| 40 mV / 4 nm | -0.01722, -0.01112, -0.01005 | -0.00934, -0.01867, -0.00580 | -0.01501, -0.01080, -0.01005 | -0.00882, -0.01651, -0.00720 | -0.01156, -0.01286, -0.00874 | +0.01716, -0.11483, +0.00914 | -0.10248, +0.01581, -0.01730 | -0.01112, -0.01025, -0.00789 | -0.01187, -0.01373, -0.00895 |

Largest relative change of any k against the 2.5 mV / 0.25 nm step: 2.5 mV: 0.00%, 5 mV: 0.15%, 10 mV: 0.19%, 20 mV: 0.30%, 40 mV: 1.61%.  The default (5 mV / 0.5 nm) is inside the converged range with 2x margin on either side: up to 10 mV / 1 nm every k stays within 0.19% of the smallest step; at 40 mV the curvature shows (1.6%).

## Angles between sensitivity vectors [degrees]

| | nrich16 | prich16 | nrich | prich | std | npass | ppass | moscap | tgate |
|---|---|---|---|---|---|---|---|---|---|
| nrich16 | 0.0 | 30.5 | 3.5 | 27.1 | 13.7 | 70.5 | 42.7 | 8.9 | 14.7 |
| prich16 | 30.5 | 0.0 | 28.8 | 5.7 | 18.3 | 40.0 | 70.5 | 22.8 | 17.2 |
| nrich | 3.5 | 28.8 | 0.0 | 25.0 | 11.1 | 68.7 | 45.8 | 6.2 | 12.2 |
| prich | 27.1 | 5.7 | 25.0 | 0.0 | 14.0 | 43.9 | 68.7 | 18.8 | 12.9 |
| std | 13.7 | 18.3 | 11.1 | 14.0 | 0.0 | 57.9 | 56.2 | 4.9 | 1.1 |
| npass | 70.5 | 40.0 | 68.7 | 43.9 | 57.9 | 0.0 | 107.6 | 62.6 | 56.8 |
| ppass | 42.7 | 70.5 | 45.8 | 68.7 | 56.2 | 107.6 | 0.0 | 51.5 | 57.1 |
| moscap | 8.9 | 22.8 | 6.2 | 18.8 | 4.9 | 62.6 | 51.5 | 0.0 | 5.9 |
| tgate | 14.7 | 17.2 | 12.2 | 12.9 | 1.1 | 56.8 | 57.1 | 5.9 | 0.0 |

### In the paper's Table 2 layout (its seven rings; RICH = 4x): ours / the paper's

| ours / paper | nrich (NMOS RICH) | prich (PMOS RICH) | std (標準) | npass (NMOS Gate) | ppass (PMOS Gate) | moscap (容量) | tgate (CMOS Gate) |
|---|---|---|---|---|---|---|---|
| nrich | 0.0 / 0.0 | 25.0 / 13.9 | 11.1 / 4.9 | 68.7 / 64.5 | 45.8 / 38.9 | 6.2 / 9.8 | 12.2 / 5.3 |
| prich | 25.0 / 13.9 | 0.0 / 0.0 | 14.0 / 10.3 | 43.9 / 50.6 | 68.7 / 52.8 | 18.8 / 6.4 | 12.9 / 8.9 |
| std | 11.1 / 4.9 | 14.0 / 10.3 | 0.0 / 0.0 | 57.9 / 60.8 | 56.2 / 43.0 | 4.9 / 5.1 | 1.1 / 1.9 |
| npass | 68.7 / 64.5 | 43.9 / 50.6 | 57.9 / 60.8 | 0.0 / 0.0 | 107.6 / 103.1 | 62.6 / 56.0 | 56.8 / 59.5 |
| ppass | 45.8 / 38.9 | 68.7 / 52.8 | 56.2 / 43.0 | 107.6 / 103.1 | 0.0 / 0.0 | 51.5 / 48.1 | 57.1 / 44.1 |
| moscap | 6.2 / 9.8 | 18.8 / 6.4 | 4.9 / 5.1 | 62.6 / 56.0 | 51.5 / 48.1 | 0.0 / 0.0 | 5.9 / 4.7 |
| tgate | 12.2 / 5.3 | 12.9 / 8.9 | 1.1 / 1.9 | 56.8 / 59.5 | 57.1 / 44.1 | 5.9 / 4.7 | 0.0 / 0.0 |

Wide-angle set (std, npass, ppass): 57.9, 56.2, 107.6.  Small-angle set (std, nrich, prich): 11.1, 14.0, 25.0 (the paper's in the table above).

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

Planted shifts simulated in ngspice (`epric plant`, same decks) are the measured frequencies.  Round 1 uses the nominal sensitivities; rounds 2 and 3 re-simulate f and the sensitivities at the estimate.  Errors = estimate - planted.  Last column: all nine rings simulated at the round-3 estimate against their planted frequency.

| set | planted dVthp, dVthn, dL | round 1 error | round 3 error | round 3 max abs f residual | nine rings played back, worst |
|---|---|---|---|---|---|
| wide | +30 mV, -20 mV, +4 nm | -2.122 mV, +0.799 mV, +0.196 nm | -0.000 mV, -0.000 mV, +0.000 nm | 2.4e-06 | std +2.4e-06 |
| wide | -40 mV, +35 mV, -5 nm | -2.638 mV, -0.506 mV, +0.672 nm | +0.001 mV, -0.000 mV, -0.001 nm | 2.6e-06 | nrich +6.8e-06 |
| wide | +15 mV, +40 mV, -6 nm | -0.769 mV, -3.855 mV, +0.617 nm | -0.000 mV, -0.000 mV, +0.000 nm | 2.2e-16 | nrich16 -4.9e-06 |
| wide | -25 mV, -30 mV, +3 nm | -1.098 mV, -1.814 mV, +0.452 nm | +0.000 mV, -0.000 mV, -0.000 nm | 1.1e-06 | nrich +2.2e-06 |
| wide | +40 mV, -40 mV, +6 nm | -3.948 mV, +1.250 mV, +0.615 nm | -0.000 mV, -0.001 mV, +0.000 nm | 3.7e-06 | npass +3.7e-06 |
| small | +30 mV, -20 mV, +4 nm | -12.017 mV, -1.030 mV, +1.785 nm | -0.004 mV, +0.000 mV, +0.001 nm | 0.0e+00 | ppass +3.9e-05 |
| small | -40 mV, +35 mV, -5 nm | -26.206 mV, -2.956 mV, +4.172 nm | +0.019 mV, +0.002 mV, -0.003 nm | 4.0e-06 | ppass -9.6e-05 |
| small | +15 mV, +40 mV, -6 nm | -11.498 mV, +0.658 mV, +1.377 nm | +0.031 mV, +0.004 mV, -0.004 nm | 2.5e-06 | ppass -2.3e-04 |
| small | -25 mV, -30 mV, +3 nm | -3.636 mV, +0.225 mV, +0.488 nm | +0.020 mV, +0.003 mV, -0.003 nm | 2.6e-06 | ppass -1.3e-04 |
| small | +40 mV, -40 mV, +6 nm | -27.939 mV, -1.280 mV, +4.183 nm | -0.022 mV, -0.008 mV, +0.005 nm | 2.4e-06 | ppass +2.6e-04 |

Worst round-3 error: wide set 0.001 mV, 0.001 mV, 0.001 nm; small set 0.031 mV, 0.008 mV, 0.005 nm (target 2 mV, 0.5 nm).  Round 1 carries the curvature error of the linear model; the re-linearisation removes it.  Every ring played back at the estimates: worst |f/f_planted - 1| wide set 6.8e-06 (nrich; bound 1e-04, tested), small set 2.6e-04 (ppass).  The small set's own rings end within 4e-06 of their frequencies, but its narrow angles turn that into up to 0.031 mV of threshold error (wide set 0.0013 mV), which the pass-gate rings, ten times as sensitive as std, show.

![planted vs estimated](monitor_tt.png)

## Alpha-power law (eq. 1) fitted per ring (lmfit)

Data per ring: VDD 1.0-1.4 V (5 points) and dVthp, dVthn of -40, -20, +20, +40 mV; weights 1/f; Vtp, Vtn bounded to 0.05-0.7 V, alpha to 0.8-2 (strongly correlated).  kP, kN of the fitted expression beside the central-difference ones.  Held-out: eq. (1) with the fitted parameters against ngspice outside the sweep (VDD 0.9 and 1.5 V; dVthp, dVthn +-60 mV).  `epric alpha` warns (stderr) when a parameter ends at its bound or the rms error exceeds 1%.

| ring | alpha | Vtp [V] | Vtn [V] | r | rms resid | max resid | held-out max | kP fit / sim | kN fit / sim | warnings |
|---|---|---|---|---|---|---|---|---|---|---|
| nrich16 | 1.835 | 0.550 | 0.456 | 0.918 | 0.21% | 0.47% | 1.43% | -0.0164 / -0.0172 | -0.0103 / -0.0111 | - |
| prich16 | 1.618 | 0.550 | 0.618 | 1.555 | 0.18% | 0.41% | 2.48% | -0.0087 / -0.0093 | -0.0181 / -0.0187 | - |
| nrich | 1.756 | 0.568 | 0.459 | 1.117 | 0.07% | 0.16% | 1.49% | -0.0151 / -0.0150 | -0.0108 / -0.0108 | - |
| prich | 1.583 | 0.533 | 0.615 | 1.317 | 0.10% | 0.21% | 2.22% | -0.0090 / -0.0088 | -0.0168 / -0.0165 | - |
| std | 1.603 | 0.576 | 0.561 | 1.181 | 0.14% | 0.26% | 1.65% | -0.0120 / -0.0116 | -0.0133 / -0.0129 | - |
| npass | 2.000 | 0.700 | 0.050 | 0.967 | 27.03% | 48.55% | 113.65% | -0.0338 / +0.0172 | -0.0027 / -0.1156 | eq. (1) fit has vtp = 0.700, vtn = 0.050, alpha = 2.000 at its bound; eq. (1) fit rms error 27.0% exceeds the 1% limit (max 48.5%); simulated kP = +0.0172 > 0 |
| ppass | 2.000 | 0.700 | 0.050 | 0.605 | 15.75% | 32.39% | 69.16% | -0.0359 / -0.1035 | -0.0018 / +0.0158 | eq. (1) fit has vtp = 0.700, vtn = 0.050, alpha = 2.000 at its bound; eq. (1) fit rms error 15.8% exceeds the 1% limit (max 32.4%); simulated kN = +0.0158 > 0 |
| moscap | 1.682 | 0.630 | 0.366 | 2.593 | 0.36% | 0.69% | 2.58% | -0.0125 / -0.0111 | -0.0116 / -0.0102 | - |
| tgate | 1.688 | 0.573 | 0.532 | 1.368 | 0.09% | 0.18% | 1.50% | -0.0121 / -0.0119 | -0.0139 / -0.0137 | - |

Eq. (1) describes nrich16, prich16, nrich, prich, std, moscap, tgate (rms within 1%, no parameter at a bound) and cross-checks their sensitivities.  Warned: npass, ppass.  Why the pass-gate rings do not follow eq. (1): eq. (1) falls with both Vtp and Vtn for every positive amp, r and alpha, so it cannot describe a ring whose frequency rises with one threshold: the NMOS pass-gate ring speeds up with |Vthp| (kP > 0) and the PMOS one with Vthn (kN > 0).  The pass device passes a degraded level (VDD - Vthn behind an NMOS pass gate), so the next inverter's opposite device is not fully off and fights the edge; a larger threshold of that device shortens the fight.  The pass device itself conducts as a resistor in its linear region, not as eq. (1)'s saturated alpha-power current.

