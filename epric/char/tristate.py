"""Three-state cells (ebufn, einvn): data arcs as for a combinational cell with the enable on, and
the enable pin's three_state_enable / three_state_disable arcs (templates/tristate.sp).

Logic from the netlist: the output's Hi-Z states (no conducting or undecided path to any source)
give the `three_state` function, the driven states the `function` (Hi-Z states as don't-cares);
the enable pins are those whose toggle alone moves the output between Hi-Z and driven.

- enable (Hi-Z -> driven), per driven value: the output is held at the opposite rail through an
  ideal switch that opens 20 ps before the enabling edge; delay 50 % -> 50 %, transition 20-80 %;
  7x7 over the enable pin's transition and the load, like any delay table;
- disable (driven -> Hi-Z), per driven value: the output is held at vdd/2 by a source; the delay
  is the enable pin's 50 % to the driver current's fall to DISABLE_FRAC of its driven value (the
  driver has let go), the transition that current's fall from 80 % to 20 %; no load plays a part,
  so each table's columns are equal (the kit's disable tables are load-independent too);
- the Hi-Z output's own capacitance (charge method of pincap.sp, the output driven by the source,
  every Hi-Z state), written as the output pin's `capacitance`.
"""
from __future__ import annotations

from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from epric import EpricError
from epric.char import combinational as comb, kinds, logic, power, waveform
from epric.spice.run import Job, fill, fmt, template
from epric.units import cap_unit, time_unit

DISABLE_FRAC = 0.1     # the driver current has fallen to 10 % of its driven value
PRE_OPEN = 20e-12      # the precharge switch opens this long before the enabling edge starts
EDGE_T0 = 100e-12      # the enable pin's edge starts here (the deck's .param t0)
EN_SETTLE = 3e-9       # window after the enabling edge: 3 ns + 15 ns * cl / max_cap (as arc decks)


@dataclass(frozen=True)
class EnState:
    """The enable pin `pin` with the other inputs at `side`; the output is driven to `value`
    when `pin` is at `on`, and Hi-Z at 1 - on."""
    pin: str
    out: str
    side: tuple
    on: int
    value: int

    def when(self) -> str:
        return " * ".join(p if v else f"!{p}" for p, v in self.side)

    def tag(self, kind) -> str:
        return f"{kind}_{self.pin}_" + "".join(f"{p}{v}" for p, v in self.side)


class Plan(comb.Plan):
    extra_templates = ("tristate.sp", "tristate_point.sp")

    def logic(self, sub):
        k = kinds.classify(sub)
        if k.kind != "three_state":
            raise EpricError(f"cell {sub.name}: not a three-state cell ({k.kind})")
        ins, out = k.inputs, k.outputs[0]
        floats, driven, _ = logic.output_states(sub, ins, out)
        self.enables = kinds.three_state_enables(ins, floats, driven)
        self.ins = ins
        self.three_state = logic.sop(ins, {**{v: 1 for v in floats}, **{v: 0 for v in driven}})
        self.en_states = []
        for e in self.enables:
            i = ins.index(e)
            others = [q for q in ins if q != e]
            for side in product((0, 1), repeat=len(others)):
                vec = lambda x: tuple(list(side[:i]) + [x] + list(side[i:]))
                for on in (0, 1):
                    if vec(on) in driven and vec(1 - on) in floats:
                        self.en_states.append(EnState(e, out, tuple(zip(others, side)), on, driven[vec(on)]))
        return out, logic.sop(ins, driven, dc=floats), logic.arcs_from(ins, out, driven, skip=self.enables)

    def output_table(self):
        """(inputs, {vector: driven value, None where Hi-Z}) for the power decks."""
        floats, driven, _ = logic.output_states(self.sub, self.ins, self.out)
        return self.ins, {**driven, **{v: None for v in floats}}

    def more_jobs(self) -> list:
        jobs = []
        for st in self.en_states:
            for kind in ("enable", "disable"):
                jobs += self._jobs(st, kind)
        return jobs

    @property
    def hiz_cap(self) -> dict:
        """The Hi-Z output's own capacitance (charge method of pincap.sp, the output driven like
        an input in every Hi-Z state, nothing else on it), run once and cached by deck text: the
        delay decks need it first (load_offset)."""
        if getattr(self, "_hiz", None) is None:
            import json
            from epric.kit import atomic_write, sha
            from epric.spice.run import run_jobs
            floats = logic.output_states(self.sub, self.ins, self.out)[0]
            hiz = [logic.ArcState(self.out, self.out, tuple(zip(self.ins, v)), "none") for v in floats]
            j = comb.cap_jobs(self.sub, self.corner, self.info["header"], hiz, self.i1, self.i2, self.workdir,
                              self.netlist, self.wf, zero_load=True)
            j.path = j.path.with_name(f"cap_hiz_{self.out}.sp")
            cache = Path(self.cache_dir or "build/cache") / f"hizcap_{self.cell}_{sha(j.deck)}.json"
            if cache.is_file():
                self._hiz = json.loads(cache.read_text())
            else:
                r = run_jobs([j], 1, label=f"{self.cell} Hi-Z capacitance")[0]
                q = [r.rows[st.tag()] for st in hiz]
                cr = [-a / j.swing for a, _ in q]
                cf = [b / j.swing for _, b in q]
                if min(cr + cf) <= 0:
                    raise EpricError(f"cell {self.cell} pin {self.out}: non-positive Hi-Z charge; deck {j.path}")
                self._hiz = {"rise": float(np.mean(cr)), "fall": float(np.mean(cf)),
                             "rise_range": [min(cr), max(cr)], "fall_range": [min(cf), max(cf)]}
                atomic_write(cache, json.dumps(self._hiz))
        return self._hiz

    def feasible_loads(self, i2: list) -> list:
        """A table load is the net's total, and a net holds at least the output's own capacitance:
        index_2 values below it (Magic-extracted ebufn/einvn, whose Hi-Z capacitance exceeds the
        kit's first load) are raised to it, i.e. measured with nothing outside the cell."""
        import sys
        cu = cap_unit(self.info["header"]["capacitive_load_unit"])
        own = -self.load_offset / cu
        own = float(f"{own * (1 + 5e-6):.6g}")        # written to 6 digits, never below the capacitance
        out = [x if x > own else own for x in i2]
        if any(b <= a for a, b in zip(out, out[1:])):
            raise EpricError(f"cell {self.cell}: its output capacitance {own:.4g} exceeds two of the loads {i2}")
        if out != list(i2):
            print(f"[char] {self.cell}: first load {i2[0]} below the output's own capacitance {own:.4g}: "
                  f"measured at {out[0]} (nothing outside the cell)", file=sys.stderr)
        return out

    @property
    def load_offset(self) -> float:
        """Every table load is the net's total: minus the output's own Hi-Z capacitance, which the
        netlist holds and OpenSTA adds to the net (`report_net` lists the driver pin's capacitance)."""
        c = self.hiz_cap
        return -(c["rise"] + c["fall"]) / 2

    def _jobs(self, st: EnState, kind: str) -> list:
        h = self.info["header"]
        th = comb._thresholds(h)
        tu, cu = time_unit(h["time_unit"]), cap_unit(h["capacitive_load_unit"])
        v = self.corner.vdd
        en_edge = ("rise" if st.on else "fall") if kind == "enable" else ("fall" if st.on else "rise")
        out_edge = "rise" if st.value else "fall"
        vmid = fmt(th["in_r"] * v)
        pts = ([(a, b) for a in range(len(self.i1)) for b in range(len(self.i2))] if kind == "enable"
               else [(a, 0) for a in range(len(self.i1))])
        blocks, times, first = [], {}, None
        for a, b in pts:
            slew, cl = self.i1[a] * tu, self.i2[b] * cu + self.load_offset
            shp = waveform.shape(self.wf, slew)
            span = slew * waveform.span(shp)
            t0 = EDGE_T0 + PRE_OPEN
            tend = t0 + span + EN_SETTLE + 15e-9 * cl / (self.maxcap * cu)
            times[f"{a}_{b}"] = (EDGE_T0 + slew * waveform.offsets(shp, en_edge, 0.5), tend)
            if kind == "enable":
                lo, hi = fmt(th["lo_r"] * v), fmt(th["hi_r"] * v)
                s_a, s_b = (lo, hi) if out_edge == "rise" else (hi, lo)
                meas = "\n".join([
                    f"meas tran epm_d trig v({st.pin}) val={vmid} {en_edge}=1 targ v({self.out}) val={vmid} {out_edge}=1",
                    f"meas tran epm_s trig v({self.out}) val={s_a} {out_edge}=1 targ v({self.out}) val={s_b} {out_edge}=1",
                    f"meas tran epm_v find v({self.out}) at={fmt(tend)}",
                    "let epm_i0=0",
                    f"meas tran epm_qd integ i(Vdd) from=0 to={fmt(tend)}",
                    f"meas tran epm_qs integ i(Vss) from=0 to={fmt(tend)}",
                    f"meas tran epm_ql integ i(Vload) from=0 to={fmt(tend)}"])
            else:
                meas = "\n".join([
                    f"meas tran epm_i0 find i(Vz) at={fmt(t0 / 2)}",
                    f"let epm_ix = {DISABLE_FRAC}*epm_i0",
                    "let epm_i8 = 0.8*epm_i0",
                    "let epm_i2 = 0.2*epm_i0",
                    f"meas tran epm_d trig v({st.pin}) val={vmid} {en_edge}=1 targ i(Vz) val=$&epm_ix cross=1",
                    "meas tran epm_s trig i(Vz) val=$&epm_i8 cross=1 targ i(Vz) val=$&epm_i2 cross=1",
                    f"meas tran epm_v find i(Vz) at={fmt(tend)}",
                    "let epm_qd=0", "let epm_qs=0", "let epm_ql=0"])
            pwl = waveform.pwl_numbers(shp, EDGE_T0 if en_edge == "rise" else None, slew, v,
                                       EDGE_T0 if en_edge == "fall" else None)
            first = first or (pwl, cl)
            alter = ([f"alter @cl[capacitance] = {fmt(cl)}"] if kind == "enable" else []) + \
                [f"alter @ven[pwl] = [ {pwl} ]"]
            blocks.append(fill(template("tristate_point.sp"), ID=f"{a}_{b}", SLEW=fmt(slew), CL=fmt(cl),
                               ALTER="\n".join(alter),
                               TSTEP=fmt(comb.ARC_TSTEP), TSTOP=fmt(tend + 100e-12), TMAX=fmt(comb.ARC_TMAX),
                               MEAS=meas))
        if kind == "enable":
            load = "\n".join([f"Vload {self.out} epric_load 0", "Cl epric_load 0 {cl}",
                              f"Vpre zpre 0 {fmt(v if not st.value else 0)}",
                              f"Spre {self.out} zpre sctl 0 swpre",
                              f"Vsctl sctl 0 PWL(0 1 't0-{fmt(PRE_OPEN)}' 1 't0-{fmt(PRE_OPEN / 2)}' 0)",
                              ".model swpre sw vt=0.5 vh=0.2 ron=100 roff=1e13"])
        else:
            load = f"Vz {self.out} 0 {{vdd/2}}"
        side = "\n".join(f"Vside_{p} {p} 0 {'{vdd}' if x else '0'}" for p, x in st.side) or "* (no side inputs)"
        deck = fill(template("tristate.sp"), KIND=kind, CELL=self.sub.name, PIN=st.pin, OUT=self.out,
                    STATE=st.when() or "-", CORNER=self.corner.name, VDD=fmt(v), TEMP=fmt(self.corner.temp),
                    IFRAC=f"{DISABLE_FRAC:g}", ZMODE=0, T0=fmt(EDGE_T0), CL0=fmt(first[1]),
                    SECTION=self.corner.section, NETLIST=self.netlist,
                    VIN=first[0], SIDE=side,
                    PORTS=" ".join(self.sub.ports), LOAD=load, POINTS="\n".join(blocks))
        if comb.ARC_OPTIONS not in deck:
            raise EpricError(f"templates/tristate.sp: options line is not '{comb.ARC_OPTIONS}'")
        j = Job(deck, self.workdir / f"{st.tag(kind)}.sp",
                f"cell {self.sub.name} {kind} {st.pin}->{self.out} when '{st.when() or '-'}'",
                [f"{a}_{b}" for a, b in pts], 7)
        j.meta = (st, kind, pts, out_edge)
        j.times = times
        j.kind = kind
        j.weight = len(pts) * max(1, len(self.sub.devices))
        return [j]

    @property
    def points(self) -> int:
        n = len(self.i1)
        return super().points + len(self.en_states) * (n * len(self.i2) + n)

    def finish(self, res):
        m = super().finish(res)
        v = self.corner.vdd
        m.kind = "three_state"
        m.three_state = self.three_state
        m.enable_on = {st.pin: st.on for st in self.en_states}
        m.en_arcs = {}
        m.en_power = {}          # enable pin -> {rise_power, fall_power}: the enabling event's energy (J)
        m.hiz_cap = self.hiz_cap
        c_own = -self.load_offset
        npow = {}
        for r in self.extra_results:
            st, kind, pts, out_edge = r.job.meta
            tabs = m.en_arcs.setdefault((st.pin, kind), {})
            d = np.full((len(self.i1), len(self.i2)), np.nan)
            s = np.full_like(d, np.nan)
            for a, b in pts:
                dd, ss, vv, i0, qd, qs, ql = r.rows[f"{a}_{b}"]
                if kind == "enable":      # Hi-Z state before the input's 50 % crossing, driven after
                    ts, tend = r.job.times[f"{a}_{b}"]
                    side = dict(st.side)
                    vec = lambda x: tuple(x if p == st.pin else side[p] for p in self.power_ins)
                    e = power.edge_energy(v, qd, qs, ql, c_own, power.window_leak(
                        self.leak[vec(1 - st.on)][1], self.leak[vec(st.on)][1], 0.0, ts, tend))
                    pt = m.en_power.setdefault(st.pin, {})
                    name = f"{out_edge}_power"
                    if name not in pt:
                        pt[name] = np.zeros((len(self.i1), len(self.i2)))
                        npow[(st.pin, name)] = set()
                    pt[name][a, b] += e
                    npow[(st.pin, name)].add(st)
                if kind == "enable":
                    rail = v if st.value else 0.0
                    if abs(vv - rail) > comb.SETTLE_TOL * v:
                        raise EpricError(f"cell {self.cell} enable {st.pin}->{self.out} point ({a},{b}): output "
                                         f"{vv:.4g} V not settled (expected {rail} V); deck {r.job.path}")
                else:
                    if abs(vv) > comb.SETTLE_TOL * abs(i0) or i0 == 0:
                        raise EpricError(f"cell {self.cell} disable {st.pin}->{self.out} point ({a},): driver current "
                                         f"{vv:.3g} A of {i0:.3g} A left at the end; deck {r.job.path}")
                if ss <= 0:
                    raise EpricError(f"cell {self.cell} {kind} {st.pin}->{self.out} point ({a},{b}): "
                                     f"non-positive transition {ss}; deck {r.job.path}")
                if kind == "enable":
                    d[a, b], s[a, b] = dd, ss
                else:
                    d[a, :], s[a, :] = dd, ss
            # disable: the output leaves the level it was driven to -> 1->Z is cell_fall, 0->Z cell_rise
            edge = out_edge if kind == "enable" else ("fall" if st.value else "rise")
            key = (f"cell_{edge}", f"{edge}_transition")
            if key[0] in tabs:      # several side states give the same edge: the worst of them
                tabs[key[0]] = np.maximum(tabs[key[0]], d)
                tabs[key[1]] = np.maximum(tabs[key[1]], s)
            else:
                tabs[key[0]], tabs[key[1]] = d, s
        for (pin, name), sts in npow.items():   # several side states with the same edge: their mean
            m.en_power[pin][name] /= len(sts)
        return m

    def write(self, dst, model, libname: str):
        from epric.liberty import write as liberty
        liberty.write_cell_lib(dst, model, self.info, libname)


def sense_of(enable_on: int, kind: str) -> str:
    """timing_sense of an enable arc as the kit writes it: an active-low enable (on = 0) enables
    on its falling edge (negative_unate) and disables on its rising edge (positive_unate)."""
    rising_enables = enable_on == 1
    if kind == "enable":
        return "positive_unate" if rising_enables else "negative_unate"
    return "negative_unate" if rising_enables else "positive_unate"
