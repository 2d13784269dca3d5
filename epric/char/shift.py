"""A cell at a shifted process point: the monitor's hooks (epric/monitor/rings.py: a gate source
of dvn/dvp in series with every NMOS/PMOS gate, every drawn length l + dl) on every device of the
cell, in a netlist file of its own that the unchanged decks include instead of the kit's
(`@NETLIST@`), with the shift as `.param dvp dvn dl` at its top.  The corner's label carries
the shift (kit/corners.py: tt_dvp30mV_dvnm20mV_dl3nm), so per-cell files, decks and cache keys
never mix with the unshifted ones."""
from __future__ import annotations

from pathlib import Path

from epric import EpricError
from epric.kit import atomic_write
from epric.spice.run import fmt


def shift_text(sub, shift) -> str:
    """The cell's subcircuit with the hooks and the shift's values (empty for a cell without MOS
    devices: nothing to shift)."""
    from epric.monitor.rings import shift_subckt
    if not sub.devices:
        return ""
    body = [ln for ln in sub.text.splitlines()[1:-1] if ln.strip() and not ln.lstrip().startswith(("*", "+"))]
    other = [ln for ln in body if ln.split()[0] not in {m.name for m in sub.devices}]
    if other:
        raise EpricError(f"cell {sub.name}: a process shift rewrites MOS devices only, and this netlist "
                         f"holds other elements too ({other[0].split()[0]}, ...); shift the kit's schematic netlist")
    dvp, dvn, dl = shift
    return (f"* epric: {sub.name} at dVthp {dvp * 1e3:g} mV, dVthn {dvn * 1e3:g} mV, dL {dl * 1e9:g} nm "
            f"(the monitor's hooks on every device)\n"
            f".param dvp={fmt(dvp)} dvn={fmt(dvn)} dl={fmt(dl)}\n" + shift_subckt(sub))


def deck_netlist(sub, corner, netlist: Path, workdir: Path) -> Path:
    """The netlist the decks of `sub` include at `corner`: the given one, or for a shifted corner
    the cell rewritten with the hooks (workdir/<cell>_shifted.spice)."""
    if getattr(corner, "shift", None) is None or not sub.devices:
        return netlist
    path = Path(workdir) / f"{sub.name}_shifted.spice"
    atomic_write(path, shift_text(sub, corner.shift))
    return path.resolve()


def key_part(sub, corner) -> list:
    """What a shift adds to a cell's cache key (nothing for an unshifted corner)."""
    sh = getattr(corner, "shift", None)
    return [] if sh is None else [shift_text(sub, sh)]
