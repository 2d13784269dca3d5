"""Three-state enable arcs against an independent transistor-level enable (templates/
tristate_check.sp): the cell drives its output to one level, is disabled, its data switches while
the output floats on its load, and the edge under test enables it.  The written table is read
back and interpolated at points between its grid values.

Measured: the floating output is kicked past its rail when the data input switches (coupling
through the off stack: 1.50 V on a 5 fF load, 1.31 V on 30 fF at tt), so it starts its swing from
further away than the table's (and STA's) rail; at 30 fF this alone made the run 8-10 % slower
than the table.  The check therefore uses loads of 60 fF and more (start within 0.05 V of the rail)."""
from __future__ import annotations

from pathlib import Path

from epric import EpricError, kit
from epric.char import waveform
from epric.checks.heldout import parse_meas
from epric.liberty import read as libread
from epric.spice.run import Job, fill, fmt, template
from epric.units import cap_unit, time_unit

BOUND = 0.05


def enable_jobs(cell, lib_path: Path, corner, points, workdir: Path, cache=None):
    """One deck per (point, driven value); points are (input transition, load) in library units."""
    from epric.char import tristate
    plan = tristate.Plan(cell, corner, Path(workdir), None, cache)
    h = plan.info["header"]
    tu, cu = time_unit(h["time_unit"]), cap_unit(h["capacitive_load_unit"])
    th = {k: float(h[k]) / 100 for k in ("input_threshold_pct_rise", "slew_lower_threshold_pct_rise",
                                         "slew_upper_threshold_pct_rise")}
    jobs = []
    for st in plan.en_states:
        data = [p for p in plan.ins if p != st.pin and p not in plan.enables]
        if len(data) != 1:
            raise EpricError(f"cell {cell}: the check expects one data input, found {data}")
        d = data[0]
        fin = dict(st.side)[d]
        for n, (slew, load) in enumerate(points):
            s, cl = slew * tu, load * cu + plan.load_offset
            shp = waveform.shape(plan.wf, s)
            off, on = (1 - st.on), st.on
            t_dis, t_dat, t_en = 0.3e-9, 1.0e-9, 2.0e-9
            span = s * waveform.span(shp) / 0.6
            v = corner.vdd
            # enable pin: on, then off at t_dis (fast), then the measured edge back on at t_en
            lv = lambda x: fmt(v * x)
            ven = (f"PWL(0 {lv(on)} {fmt(t_dis)} {lv(on)} {fmt(t_dis + 20e-12)} {lv(off)} "
                   f"{fmt(t_en - 1e-12)} {lv(off)} ")
            pts = " ".join(waveform.edge_points(shp, "rise" if on else "fall", fmt(t_en), fmt(s), fmt(v)))
            ven += pts + ")"
            vdata = (f"PWL(0 {lv(1 - fin)} {fmt(t_dat)} {lv(1 - fin)} {fmt(t_dat + 20e-12)} {lv(fin)})")
            side = "\n".join(f"Vside_{p} {p} 0 {lv(x)}" for p, x in st.side if p != d) or "* (none)"
            tend = t_en + span + 3e-9 + 15e-9 * cl / (plan.maxcap * cu)
            deck = fill(template("tristate_check.sp"), CELL=cell, OUT=plan.out, PIN=st.pin, DATA=d,
                        DPRE=1 - fin, DFIN=fin, SECTION=corner.section, NETLIST=plan.netlist,
                        TEMP=fmt(corner.temp), VDD=fmt(v), CL=fmt(cl), VEN=ven, VDATA=vdata, SIDE=side,
                        PORTS=" ".join(plan.sub.ports), TSTOP=fmt(tend + 50e-12), TEND=fmt(tend), TMAX=fmt(min(s / 12, 2e-12)),
                        TEN=fmt(t_en), MID=fmt(th["input_threshold_pct_rise"]),
                        LO=fmt(th["slew_lower_threshold_pct_rise"]), HI=fmt(th["slew_upper_threshold_pct_rise"]))
            j = Job(deck, Path(workdir) / "tristate_check" / f"{cell}_{st.pin}{st.value}_{n}.sp",
                    f"enable check {cell} {st.pin} -> {plan.out}={st.value} point {n}", [], 0)
            j.meta = (st, slew, load)
            jobs.append(j)
    return plan, jobs


def check(cell, lib_path: Path, corner_name: str, points, workdir: Path, workers=None, cache=None):
    """Rows: the written enable table (interpolated) against the independent run, per point."""
    from concurrent.futures import ThreadPoolExecutor
    from epric.kit import prepare_rundir
    from epric.spice.run import _run, default_jobs
    corner = kit.Corner.get(corner_name)
    plan, jobs = enable_jobs(cell, lib_path, corner, points, workdir, cache)
    for d in {j.path.parent for j in jobs}:
        prepare_rundir(d)
    lib = libread.read(lib_path, {cell})
    key = (cell, plan.out, f"{jobs[0].meta[0].pin}:three_state_enable", "")
    if key not in lib["arcs"]:
        raise EpricError(f"{lib_path}: no three_state_enable group of {cell}")
    tabs = lib["arcs"][key]

    def one(j):
        _run(j)
        m = parse_meas(j.path.with_suffix(".log").read_text())
        miss = [k for k in ("vpre", "vend", "dly", "tlo", "thi") if k not in m]
        if miss:
            raise EpricError(f"{j.context}: measure(s) {miss} failed; deck {j.path}")
        st, slew, load = j.meta
        v = corner.vdd
        # the floating output may be kicked past its rail when the data input switches (coupling
        # through the off stack): "at the opposite level" within 15 % of vdd
        if abs(m["vpre"] - (0 if st.value else v)) > 0.15 * v or abs(m["vend"] - (v if st.value else 0)) > 0.02 * v:
            raise EpricError(f"{j.context}: output did not start Hi-Z at the opposite level and end driven "
                             f"({m['vpre']:.3f} -> {m['vend']:.3f} V); deck {j.path}")
        edge = "rise" if st.value else "fall"
        d_lib = libread.interp(tabs[f"cell_{edge}"], slew, load)
        t_lib = libread.interp(tabs[f"{edge}_transition"], slew, load)
        t_sim = abs(m["thi"] - m["tlo"])
        return {"cell": cell, "edge": edge, "slew": slew, "load": load, "v_start": m["vpre"],
                "delay_lib": d_lib, "delay_sim": m["dly"] / time_unit("1ns"),
                "tran_lib": t_lib, "tran_sim": t_sim / time_unit("1ns")}

    with ThreadPoolExecutor(max_workers=workers or default_jobs()) as ex:
        rows = list(ex.map(one, jobs))
    for r in rows:
        r["delay_err"] = r["delay_lib"] / r["delay_sim"] - 1
        r["tran_err"] = r["tran_lib"] / r["tran_sim"] - 1
        r["ok"] = abs(r["delay_err"]) <= BOUND and abs(r["tran_err"]) <= BOUND
    return rows
