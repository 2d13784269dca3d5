"""Cells without timing arcs: tie (tiehi/tielo), keeper (sighold), antenna (antennanp) and
physical-only (fill, decap).  What is measured, all in ngspice:

- tie: DC operating points of the output alone (its level gives `function : "1"` or `"0"`) and
  pulled towards the opposite rail through 100 kOhm and 10 kOhm (the drive check; report only);
- keeper: the pin's capacitance by the charge method of pincap.sp (the pin driven by a source
  through a real-gate edge, nothing else on it; the keeper fights the edge and its charge counts),
  written as an `inout` pin with `driver_type : bus_hold`;
- antenna: the input's capacitance by the same charge method (the diodes' junction charge);
- physical: area only (fill: `is_filler_cell`), `dont_touch` and `dont_use` as for the keeper
  and antenna cells, which no synthesis should pick;
- leakage (every kind with a device; char/power.py): a DC operating point per state of the pin
  (keeper, antenna) or one (tie, decap); a fill cell has no device line and leaks nothing.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from epric import EpricError, kit
from epric.char import combinational as comb, kinds, logic, power, waveform
from epric.spice.run import Job, fill, fmt, template

TIE_LOADS = (100e3, 10e3)     # ohm, towards the opposite rail
TIE_OK = 0.9                  # the unloaded output must be within 10 % of a rail
ANT_STEPS = 9                 # pin biases of the antenna's C(V)


@dataclass
class SpecialModel:
    cell: str
    kind: str
    key: str
    cell_attrs: list = field(default_factory=list)   # [(name, value text)]
    pins: list = field(default_factory=list)         # [(name, [(attr, value text)], cap dict or None)]
    checks: dict = field(default_factory=dict)       # report-only figures (tie drive)
    stats: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)      # [(when, W)] per state of the pin
    cell_leakage: float | None = None


class Plan:
    def __init__(self, cell_name, corner, workroot, netlist=None, cache_dir=None, grid_cell=None):
        self.cell, self.corner, self.cache_dir = cell_name, corner, cache_dir
        self.info = kit.shipped_info(corner.name, cache_dir)
        self.sub = kit.get_cell(cell_name, netlist)
        self.kind = kinds.classify(self.sub)
        if self.kind.kind not in ("tie", "keeper", "antenna", "physical"):
            raise EpricError(f"cell {cell_name}: kind {self.kind.kind} is not a special cell")
        self.netlist = Path(netlist).resolve() if netlist else kit.stdcell_spice()
        tag = "" if netlist is None else "_" + Path(netlist).stem[:24]
        self.workdir = Path(workroot) / "work" / corner.name / (cell_name + tag)
        from epric.char import shift
        self.netlist = shift.deck_netlist(self.sub, corner, self.netlist, self.workdir)   # a shifted corner
        self.jobs = []
        parts = [self.sub.text, corner.name, corner.section, repr(corner.vdd), repr(corner.temp),
                 comb.MEAS_VERSION, self.kind.kind] + shift.key_part(self.sub, corner)
        k = self.kind.kind
        if k == "tie":
            self.jobs = self._tie_jobs()
            parts.append(template("tie.sp"))
        elif k == "antenna":
            self.jobs.append(self._antenna_job())
            parts.append(template("antenna.sp"))
        elif k == "keeper":
            self.wf = waveform.driver_waveform(corner, self.info["header"])
            i1 = self._grid_i1()
            pin = (self.kind.outputs or self.kind.inputs)[0]
            st = logic.ArcState(pin, pin, (), "none")
            j = comb.cap_jobs(self.sub, corner, self.info["header"], [st], i1, [0.0] * 7, self.workdir,
                              self.netlist, self.wf, zero_load=True)
            j.meta = [st]
            self.jobs.append(j)
            parts += [template("pincap.sp"), template("pincap_state.sp"), json.dumps(self.wf), repr(i1)]
        self.leak_pins = []
        self.has_devices = any(ln.strip() and ln.split()[0][0].upper() in "MXDRC"
                               for ln in self.sub.text.splitlines()[1:] if not ln.startswith(("*", ".")))
        if self.has_devices:                # MOS or diodes (antennanp's are subcircuit diodes)
            if k in ("keeper", "antenna"):
                self.leak_pins = [(self.kind.outputs or self.kind.inputs)[0]]
            self.jobs.append(power.leakage_job(self.sub, corner, self.leak_pins, self.workdir, self.netlist,
                                               ".include diodes.lib" if k == "antenna" else ""))
            parts += [template(t) for t in power.TEMPLATES[:2]]
        self.key = kit.sha("\x00".join(parts))

    def _grid_i1(self):
        """The input-transition axis the pin-capacitance edge is taken from: the library's
        common index_1 (the same for every cell of the kit's file)."""
        for cg in self.info["grids"].values():
            for pin, rels in cg.items():
                if pin.startswith("__") or not isinstance(rels, dict):
                    continue
                for rel, tabs in rels.items():
                    if not rel.startswith("__"):
                        return next(iter(tabs.values()))["index_1"]
        raise EpricError("no index_1 in the shipped header source")

    def _tie_jobs(self):
        """Two decks: the output pulled towards VSS, then towards VDD (one of them is the
        opposite rail; which, the unloaded level tells)."""
        out = self.kind.outputs[0]
        jobs = []
        for opp in ("VSS", "VDD"):
            ids = [f"{opp}_{int(r)}" for r in (1e12,) + TIE_LOADS]
            pts = "\n".join("\n".join([f"alterparam rload={fmt(r)}", "reset", "op", f"let epm_v=v({out})",
                                        f'echo "EPRIC {pid} $&epm_v"'])
                            for r, pid in zip((1e12,) + TIE_LOADS, ids))
            deck = fill(template("tie.sp"), CELL=self.sub.name, OUT=out, CORNER=self.corner.name,
                        VDD=fmt(self.corner.vdd), TEMP=fmt(self.corner.temp), SECTION=self.corner.section,
                        NETLIST=self.netlist, PORTS=" ".join(self.sub.ports), OPP=opp, POINTS=pts)
            jobs.append(Job(deck, self.workdir / f"tie_{opp}.sp", f"cell {self.cell} output {out} pulled to {opp}",
                            ids, 1))
        return jobs

    def _antenna_job(self):
        pin = self.kind.inputs[0]
        hi = float(self.info["header"]["slew_upper_threshold_pct_rise"]) / 100
        vs = [hi * self.corner.vdd * n / (ANT_STEPS - 1) for n in range(ANT_STEPS)]
        pts = "\n".join("\n".join([f"alterparam vb={fmt(x)}", "reset", "ac lin 1 1e6 1e6",
                                    "let epm_c=imag(i(Vin))/(2*pi*1e6)", f'echo "EPRIC b{n} $&epm_c"'])
                        for n, x in enumerate(vs))
        deck = fill(template("antenna.sp"), PIN=pin, CELL=self.sub.name, CORNER=self.corner.name,
                    VDD=fmt(self.corner.vdd), TEMP=fmt(self.corner.temp), HI=f"{hi:g}", N=ANT_STEPS,
                    SECTION=self.corner.section, NETLIST=self.netlist, PORTS=" ".join(self.sub.ports),
                    POINTS=pts)
        j = Job(deck, self.workdir / f"antenna_{pin}.sp", f"cell {self.cell} pin {pin} capacitance (AC)",
                [f"b{n}" for n in range(ANT_STEPS)], 1)
        j.meta = pin
        return j

    @property
    def points(self):
        return sum(len(j.expect) for j in self.jobs)

    def split(self, chunk):
        pass

    def finish(self, res) -> SpecialModel:
        k = self.kind.kind
        m = SpecialModel(self.cell, k, self.key)
        m.stats = {"points": sum(len(j.expect) for j in self.jobs), "decks": len(res), "cpu": sum(r.cpu for r in res)}
        v = self.corner.vdd
        if self.has_devices:
            leak = power.leakage_from(res[-1], v, self.cell)
            m.leakage, m.cell_leakage = power.leakage_groups(self.leak_pins, leak)
            res = res[:-1]
        else:
            m.cell_leakage = 0.0           # no device: nothing conducts
        if k == "physical":
            m.cell_attrs = [("dont_touch", "true"), ("dont_use", "true")]
            if not self.sub.devices:
                m.cell_attrs.append(("is_filler_cell", "true"))
            return m
        if k == "tie":
            out = self.kind.outputs[0]
            rows = {}
            for r in res:
                rows.update(r.rows)
            v0 = rows["VSS_1000000000000"][0]
            if abs(v0 - v) <= (1 - TIE_OK) * v:
                level, opp = 1, "VSS"
            elif abs(v0) <= (1 - TIE_OK) * v:
                level, opp = 0, "VDD"
            else:
                raise EpricError(f"cell {self.cell}: output {out} sits at {v0:.3f} V, at neither rail")
            m.checks = {"level": level, "v_unloaded": v0,
                        "v_loaded": {f"{int(r)}": rows[f"{opp}_{int(r)}"][0] for r in TIE_LOADS}}
            m.pins = [(out, [("direction", '"output"'), ("function", f'"{level}"')], None)]
            return m
        m.cell_attrs = [("dont_touch", "true"), ("dont_use", "true")]
        if k == "antenna":
            cs = [abs(res[0].rows[f"b{n}"][0]) for n in range(ANT_STEPS)]
            c = float(sum(cs) / len(cs))
            if c <= 0:
                raise EpricError(f"cell {self.cell}: non-positive capacitance; deck {res[0].job.path}")
            cap = {"rise": c, "fall": c, "rise_range": (min(cs), max(cs)), "fall_range": (min(cs), max(cs))}
            m.pins = [(res[0].job.meta, [("direction", '"input"')], cap)]
            return m
        st = self.jobs[0].meta[0]
        qr, qf = res[0].rows[st.tag()]
        sw = res[0].job.swing
        cr, cf = -qr / sw, qf / sw
        if cr <= 0 or cf <= 0:
            raise EpricError(f"cell {self.cell} pin {st.pin}: non-positive charge; deck {res[0].job.path}")
        cap = {"rise": cr, "fall": cf, "rise_range": (cr, cr), "fall_range": (cf, cf)}
        m.pins = [(st.pin, [("direction", '"inout"'), ("driver_type", "bus_hold")], cap)]
        return m

    def write(self, dst, model, libname: str):
        from epric.liberty import write as liberty
        liberty.write_cell_lib(dst, model, self.info, libname)
