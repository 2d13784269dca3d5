# epric

Reference timing data for the IHP SG13G2 open kit, every number from our own ngspice runs:
NLDM Liberty per cell (`epric char`), compared against the kit's shipped tables as an independent
reference and read back by OpenSTA and Yosys.

## Set-up (fresh machine)

The machine provides the kit in `$PDK_ROOT` (default `/opt/pdk`), `ngspice`, `sta` and `yosys`
on PATH, and Python 3.11.

1. Install and build the eight-cell tt library (`build/lib/sg13g2_epric_tt.lib`):

       python3 -m pip install -e '.[test]' && make lib

2. Run the tests (what CI runs, via `.ci/run`):

       python3 -m pytest -q tests

## Commands

    epric char --cells sg13g2_inv_1,sg13g2_nand2_1,... --corner tt --out build/lib [--merge] [--jobs N]
    epric merge --cells ... --corner tt --out build/lib
    epric report --lib build/lib/sg13g2_epric_tt.lib      # reports/char_tt.md + .json
    make lib | make sample | make report | make bench | make test

`epric char` writes one file per cell, `build/lib/<corner>/<cell>.lib`, atomically (temp file,
then rename). Each file carries a key (hash of the cell's subcircuit text, the deck templates, the
index grids, corner, V, T and the measurement version); a rerun skips cells whose key is unchanged
and recomputes the rest. `--netlist FILE` characterises another netlist of the same cell. Decks,
ngspice logs and the shipped-header cache go under `build/work` and `build/cache`.

## How the numbers are made

- **Decks** are templates under `epric/spice/templates/` (`arc.sp` + `arc_point.sp`,
  `pincap.sp`); the filled decks are left in `build/work/<corner>/<cell>/` and run by hand with
  `PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b X.sp` (the folder holds the kit's `.spiceinit`
  with `set num_threads=1` added). Corner tt = `.lib cornerMOSlv.lib mos_tt`; cells from the
  kit's `sg13g2_stdcell.spice`.
- **Logic** (`epric/logic.py`): switch-level evaluation of the transistor netlist gives the truth
  table, a minimal sum-of-products `function`, and for each input the side-input states that
  sensitise it, with their sense. One state → one timing group. Several states → one group per
  state with `when`/`sdf_cond`, plus a default group (`non_unate` where the senses differ, xor2
  and mux2 `S`; otherwise the common sense, as for a21oi/o21ai `B1`). A test checks the
  switch-level table against ngspice DC operating points.
- **Tables**: per arc state, one transient per (input transition, load) point in a `.control`
  loop (10 points per ngspice process, all processes on one pool of `os.cpu_count()` workers).
  The input is a linear ramp whose 20–80 % time equals `index_1` (full ramp = index/0.6), rising
  then falling, so one run gives both output edges. Delay 50 %→50 %, transition 20–80 % (read from
  the shipped header, `slew_derate_from_library 1`). The default group of a state-dependent arc is
  the point-wise maximum over its states. After each edge the output must be within 2 % of its
  rail, or the point is an error. Failed runs and failed `.meas` raise an error naming cell, arc,
  state, point and deck; no default values exist.
- **Time step** (measured, `/tmp` study on inv_1 and xor2_1): with a maximum step of ramp/10 and
  20 ps, transitions at the smallest load (1 fF, ~25 ps edges) were up to 17 % off a 1 ps
  reference. The step now used, min(ramp/20, 1 ps + 20 ps·C/Cmax), is within 0.6 % of the 1 ps
  reference everywhere (median 0.01 %), at 2.3× the CPU of the coarse step.
- **Pin capacitance**: charge integration of the source current over each input ramp (0–100 %),
  Q/VDD, at mid-grid (index_1[3], index_2[3]), over every side-input state of the pin;
  `rise/fall_capacitance` are the means, `*_capacitance_range` the min/max, `capacitance` the mean
  of rise and fall. Integrating over the whole settling window instead counted the Miller charge
  of the output's full swing and came out 30 % above the kit; over sensitising states only, mux2
  `A0` was 25 % high (the non-sensitised states, where the pass stack is off, are 40 % lower).
- **Header and grids** (units, thresholds, derate, nom PVT, operating_conditions, the
  `TIMING_DELAY_7x7ds1` template and each cell's `index_1`/`index_2`) are read from the shipped
  `sg13g2_stdcell_typ_1p20V_25C.lib` with liberty-parser; no table value is read except by
  `epric report`, which only compares.

## Results (tt, eight cells)

See `reports/char_tt.md` (regenerate with `make report`). `samples/sg13g2_epric_tt.lib` is the
committed merged library (`make sample`).

## Packages

numpy, scipy (interpolation in checks), liberty-parser (reads the shipped header/grids and reads
our files back in the tests), matplotlib (report plots), pytest. **spicelib is not used**: its
ngspice runner passes a compatibility mode that breaks `.lib FILE SECTION` and always passes `-r`,
which stops `.meas` (see ../shared/KIT-FACTS.md); a plain thread pool over `ngspice -b` with a
`.control` loop is all the job control needed. **lmfit** is for the alpha-power fit of the
process monitor (not yet built).
