"""The monitor rings with Vth and L shift hooks on every device (refs/000, Fig. 2-4)."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from epric import EpricError
from epric import kit
from epric.kit import atomic_write
from epric.units import spice_number
from epric.spice.run import fill, fmt, template


PARAMS = ("p", "n", "l")                 # dVthp [V], dVthn [V], dL [m]


PNAMES = {"p": "dVthp", "n": "dVthn", "l": "dL"}


K1, K2 = 3, 8                            # rising crossings whose distance / 5 is the period


# Normalisation steps of eq. (2) (README "Process monitor" gives the reason for each default):
D0_VTH = 0.010      # 10 mV: k is the fractional frequency change per 10 mV of |Vth|


D0_L = 1.0e-9       # 1 nm of drawn length (0.77 % of the kit's 130 nm)


# central-difference half steps (step-size study in reports/monitor_tt.md)
H_VTH = 0.005


H_L = 0.5e-9


@dataclass
class Setup:
    """What defines the monitor rings; stored in the sensitivity file so invert rebuilds them."""
    corner: str = "tt"
    stages: int = 11
    cell: str = "sg13g2_inv_1"
    wire: str = "met2:10um"
    d0: dict = field(default_factory=lambda: {"p": D0_VTH, "n": D0_VTH, "l": D0_L})
    h: dict = field(default_factory=lambda: {"p": H_VTH, "n": H_VTH, "l": H_L})
    ring_options: dict = field(default_factory=dict)


# ---------------------------------------------------------------------------------------------
# cell rewrite and decks
def shift_subckt(sub: kit.Subckt) -> str:
    """The subcircuit with a gate source per transistor (dvn / dvp) and l -> l + dl."""
    lines = [f".subckt {sub.name} {' '.join(sub.ports)}",
             f"* {sub.name} rewritten by epric monitor: gate sources dvn/dvp, l + dl"]
    if not sub.devices:
        raise EpricError(f"cell {sub.name}: no sg13_lv_nmos/pmos transistors to shift")
    for m in sub.devices:
        gi = f"g_{m.name}"
        par = dict(m.params)
        if "l" not in par:
            raise EpricError(f"cell {sub.name}, transistor {m.name}: no drawn length 'l'")
        par["l"] = "{" + f"{spice_number(par['l']):.6g}+dl" + "}"
        ptxt = " ".join(f"{k}={v}" for k, v in par.items())
        if m.kind == "n":   # V(g) - V(gi) = dvn: the device sees its gate lowered by dvn
            lines.append(f"V{m.name} {m.g} {gi} {{dvn}}")
        else:               # V(gi) - V(g) = dvp: the PMOS sees its gate raised by dvp
            lines.append(f"V{m.name} {gi} {m.g} {{dvp}}")
        lines.append(f"{m.name} {m.d} {gi} {m.s} {m.b} sg13_lv_{m.kind}mos {ptxt}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


@dataclass
class MonRing:
    load: str
    design: str
    folder: Path
    deck_head: str     # the monitor deck up to the point list (filled template)
    probe: str
    stages: int
    tmax: float | None = None   # fixed per ring (calibrate()), the same for every point


def build_rings(setup: Setup, loads, out: Path, section: str | None = None, seed: int | None = None) -> dict:
    """Build each ring with `epric ring` (files in out/<load>/) and its shifted-cell netlist.
    section: another section of cornerMOSlv.lib at the setup's V/T (a process corner, mos_ss, or
    the global statistical model mos_tt_stat, one chip per `seed`); default: the setup corner's."""
    from epric.ring import build as ring
    from epric.kit import Corner
    corner = Corner.get(setup.corner)
    o = ring.Options(**setup.ring_options) if setup.ring_options else ring.Options()
    rings = {}
    kit_cells = kit.read_subckts()
    for load in loads:
        folder = Path(out) / load
        r = ring.build(setup.stages, setup.cell, load, setup.wire, folder, o, corner)
        subs = dict(kit_cells)
        if ".subckt" in r.cells_spice.read_text():   # derived stage cells (not for std)
            subs.update(kit.read_subckts(r.cells_spice))
        missing = [c for c in r.cells if c not in subs]
        if missing:
            raise EpricError(f"ring {r.design}: cells without a netlist: {', '.join(missing)}")
        shifted = folder / f"{r.design}_shifted.spice"
        atomic_write(shifted, f"* epric monitor: cells of {r.design} with Vth/L shift hooks (generated)\n"
                     + "\n".join(shift_subckt(subs[c]) for c in r.cells))
        head = fill(template("monitor.sp"), DESIGN=r.design, STAGES=setup.stages, LOAD=load,
                    WIRE=setup.wire, CORNER=corner.name, TEMP=fmt(corner.temp), VDD=fmt(corner.vdd),
                    SECTION=section or corner.section, SHIFTNET=shifted.resolve(), INSTANCES=r.instances, RC=r.rc,
                    SEED=(f".option seed={int(seed)}" if seed is not None else "* (no statistical draw)"),
                    K1=K1, K2=K2, POINTS="%%POINTS%%")
        rings[load] = MonRing(load, r.design, folder, head, r.probe, setup.stages)
    return rings


def rings_for(setup: Setup, sens: dict, loads, out: Path, section: str | None = None,
              seed: int | None = None) -> dict:
    """The rings of a sensitivity file, rebuilt with the time step stored in it (also for another
    model section: measured and model frequencies share the deck and the step)."""
    rings = build_rings(setup, loads, out, section, seed)
    for ld in loads:
        rings[ld].tmax = float(sens[ld]["tmax"])
    return rings
