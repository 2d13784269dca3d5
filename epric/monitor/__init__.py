"""Ring-oscillator process monitor (refs/000: Mahfuzul, Tsuchiya, Kobayashi, Onodera).

    df/f0 = kP dVthp/D0Vthp + kN dVthn/D0Vthn + kL dL/D0L                     (eq. 2)
    (dVthp, dVthn, dL) = K^-1 (df1/f01, df2/f02, df3/f03)                     (eq. 3)

Every frequency comes from ngspice on the rings of `epric ring` (same cells, same wire RC), with
the ring's cells rewritten so that
  - each NMOS gate is fed through a series source of dvn (the device sees V(g) - dvn, i.e. its
    threshold raised by dvn), each PMOS gate through one of dvp (sees V(g) + dvp: |Vthp| + dvp);
  - each transistor's drawn length l becomes l + dl.
Pass transistors and the enable NAND stage are shifted like every other device.  Sign convention:
a positive dVthp / dVthn is a *larger* threshold magnitude (a slower device), as in the paper's
Table 1, where the standard ring has kP, kN, kL < 0.

Sensitivities are central differences of the frequency at a base point (the nominal process, or
the current estimate when `invert` re-linearises).  `invert` solves eq. (3) (least squares for more
than three rings) and then iterates Newton-style: frequencies and sensitivities from ngspice at
the current estimate, solve for the remaining correction.
"""
from epric.monitor.rings import PARAMS, PNAMES, K1, K2, D0_VTH, D0_L, H_VTH, H_L, Setup, shift_subckt, MonRing, build_rings, rings_for  # noqa: F401
from epric.monitor.freq import Point, TEN, STEPS_PER_STAGE, frequencies, calibrate, nominal_guess, read_freqs, write_freqs  # noqa: F401
from epric.monitor.sens import stencil, sens_from, sensitivities, run_sens, step_study, kmatrix, angle_matrix, save_sens, load_sens, table, angle_table  # noqa: F401
from epric.monitor.invert import solve, invert, invert_batch, inflation, plant  # noqa: F401
from epric.monitor.alpha import alpha_model, alpha_points, heldout_points, alpha_fit, fit_warnings, run_alpha, RMS_LIMIT, WHY_PASS  # noqa: F401
from epric.monitor import paper  # noqa: F401,E402
from epric.monitor import playback  # noqa: F401,E402
