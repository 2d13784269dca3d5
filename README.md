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

The tests regenerate everything from ngspice (eight cells at tt, a corner sample at ss/ff/sf/1.5 V,
an extracted cell, validation, five rings, dcalc, the process monitor, the CharLib comparison
from committed samples; CharLib itself is not run in CI):
`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME took 27 min 25 s here on
2026-12-17 (259 passed, 2 xfailed, each by naming an UNMET.md row), inside CI's 60-minute budget
on 2 cores.
`epric char` for the eight cells (MEAS_VERSION 10): 1532 points in 64 ngspice decks, 16-20 s pool
wall on 8 cores (82-101 ms ngspice CPU per point), plus ~6 s wall once per corner to tune the input
edges (cached); the whole combinational set (52 cells, 16,344 points, mux4_1 alone 3,328):
303-335 s wall on 8 cores, 141-160 ms per point, pool efficiency 0.99 (two runs, 2026-12-17;
`reports/bench_library_tt.md`). `make bench` / `make bench-library` print wall, points, ngspice
CPU, CPU per point and the pool's efficiency and write `reports/bench_tt.md` /
`reports/bench_library_tt.md`.

## Commands

    epric char --cells sg13g2_inv_1,sg13g2_nand2_1,... --corner tt --out build/lib [--merge] [--jobs N]
    epric merge --cells ... --corner tt --out build/lib
    epric report --lib build/lib/sg13g2_epric_tt.lib      # reports/char_tt.md + .json
    epric step-reference [--cells ...]                   # reports/step_reference.md
    make lib | make sample | make report | make bench | make bench-library | make step-reference | make test

`--cells` defaults to the eight cells inv_1, nand2_1, nor2_2, a21oi_1, o21ai_1, mux2_1, xor2_1,
buf_8; `--cells combinational` names all 52 single-output combinational cells. `--jobs N` (N ≥ 1)
or `EPRIC_JOBS` sets the ngspice pool; the default is the CPUs this process may use.

`epric char` writes one file per cell, `build/lib/<corner>/<cell>.lib`, atomically (temp file,
then rename). Each file carries a key (hash of the cell's subcircuit text, the deck templates, the
index grids, corner, V, T and the measurement version); a rerun skips cells whose key is unchanged
and recomputes the rest. `--netlist FILE` characterises another netlist of the same cell. Decks,
ngspice logs and the shipped-header cache go under `build/work` and `build/cache`.

## Unmet figures and the release gate

`UNMET.md` is the one list of figures epric does not meet yet (figure, bound, measured value,
where, the measured reason, the plan). `.ci/run` prints it at the end of every run; `make release
VERSION=x.y.z` refuses while it holds a row (`make release-check` says which); tests never skip or
xfail except by naming a row (`UNMET:<id>` on the line; `tests/test_release_gate.py` enforces it).

## Map of the code

The package reads as the flow: kit → decks and runs → measurements → models → checks → reports.
Each command of `epric` (cli.py: parse, call one function, print) enters at one place.

| folder | stage | commands that enter here |
|---|---|---|
| `epric/kit/` | the kit: PDK paths and run folders (pdk), corners and PVT labels (corners), cell netlists (cells), the shipped Liberty header and index grids (shipped), wire RC per layer (wires), Magic extraction (extract) | every command |
| `epric/spice/` | decks and runs: the ngspice pool (run.py) and the deck templates (templates/*.sp) | every command that simulates |
| `epric/char/` | measurements → tables: logic (function, arcs, states), waveform (input edges), combinational (arc and pin-capacitance decks), power (energy and leakage), seqlogic + sequential (flip-flops, latches, clock gates), stepref, run | `char`, `merge`, `step-reference` |
| `epric/liberty/` | models: write one cell and merge, read back, edit, compare (one engine, `when` by meaning) | `compare`, and every reader of a library |
| `epric/netlist/` | Verilog and SPEF read and written | `ring`, `dcalc` |
| `epric/ring/` | ring oscillators: netlists, derived stage cells, their Liberty | `ring` |
| `epric/dcalc/` | delay calculation: RC trees and moments (rc), AWE (awe), DMP driver + Ceff (dmp), the wire models by name (wire), the netlist walk (engine), the OpenSTA bridge (sta), the transistor-level reference (ngspice), rings (compare) and netlists (design) side by side, the driver model played back (playback), an error split into measured factors (decompose) | `dcalc`, `dcalc-report` |
| `epric/sdf/` | SDF from the delay calculator (write), OpenSTA read-back and comparison (check), Icarus replay (icarus), the command (flow) | `sdf` |
| `epric/monitor/` | the process monitor: rings with shift hooks, frequencies, sensitivities, inversion, alpha fit, the paper's table layout, corner naming, playback | `sens`, `angles`, `invert`, `plant`, `alpha`, `corner` |
| `epric/checks/` | checks: held-out points, whole paths (OpenSTA vs ngspice), planted faults, the arbiter, PVT ordering, accuracy, power (held-out energy, leakage, faults), energy (whole design), sequential + seqpath (constraints off the grid, Yosys/OpenSTA, pipeline) | `validate`, `power-report`, `design-energy`, `sequential-report`, `seq-criteria` |
| `epric/peer/` | CharLib as a peer | `peer` |
| `epric/reports/` | markdown/JSON/PNG writers of reports/ | `report`, `corners-report`, `monitor-report`, `corner-report`, `peer-report`, `power-report` |
| `epric/tcl/` | OpenSTA scripts | (used by checks and dcalc) |

## How the numbers are made

- **Decks** are templates under `epric/spice/templates/` (`arc.sp` + `arc_point.sp`,
  `pincap.sp`); the filled decks are left in `build/work/<corner>/<cell>/` and run by hand with
  `PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b X.sp` (the folder holds the kit's `.spiceinit`
  with `set num_threads=1` added). Corner tt = `.lib cornerMOSlv.lib mos_tt`; cells from the
  kit's `sg13g2_stdcell.spice`.
- **Logic** (`epric/char/logic.py`): switch-level evaluation of the transistor netlist gives the truth
  table, a minimal sum-of-products `function`, and for each input the side-input states that
  sensitise it, with their sense. One state → one timing group. Several states → one group per
  state with `when`/`sdf_cond` (states of the same sense whose four tables agree within 0.5 %, the
  decks' own accuracy, share one group whose `when` is the sum of products of their side states:
  mux4_1 `A0`…`A3` have eight states 0.18 % apart at most and get one group each, `S1` two, so
  mux4_1 has 24 groups instead of 70; a221oi_1 merges one pair, no other cell), plus a default group (`non_unate` where the senses differ, xor2
  and mux2 `S`; otherwise the common sense, as for a21oi/o21ai `B1`). A test checks the
  switch-level table against ngspice DC operating points.
- **Input waveform** (`epric/char/waveform.py`, `templates/driver_waveform.sp`): for every index_1
  value its own edge: a kit inverter (inv_1; inv_8 where inv_1 unloaded is slower than the
  target, i.e. 18.6 ps) driven by a linear ramp of the same 20–80 % time, loaded by one inv_1
  input and a capacitance tuned (coarse sweep, interpolation) so that its 20–80 % time is the
  target; the edge is normalised to its 20–80 % time and given to each point with `alterparam`
  (held-out points between grid values get the shapes interpolated in log transition). 7 tuned
  transitions per corner, ~30 s on 8 cores, cached. Measured reasons: (1) a linear ramp made the
  std ring's stage delays 12 % short; (2) the previous input, one inv_1-at-fanout-4 edge stretched
  to every transition, is slow between 50 % and 70 % (k(0.5)=0.29, k(0.7)=0.85 of the 20–80 %
  time, against 0.44/0.78 for a real slow edge): CharLib's peer report (`reports/peer_tt.md`)
  found epric's fall transitions up to +33 % and delays up to +19 % against a real-driver run at
  0.17–2.5 ns, where the kit's tables agree with the real driver within a few %. With the tuned
  edges the median |difference| to the kit's tables fell from 3.0 % to 0.7 % (delays) on inv_1,
  nand2_1, mux2_1.
- **Tables**: per arc state, one transient per (input transition, load) point in a `.control`
  loop, up to a whole 7×7 table (49 points) per ngspice process: each start loads the PSP models
  (~0.25 s), so fewer, longer decks; a small run splits its tables so that there are at least ~3
  decks per worker (`char.pool_chunk`), and the pool starts the heaviest decks (points × devices)
  first. One pool of `--jobs` workers (default `EPRIC_JOBS`, else the CPUs this process may use,
  `os.sched_getaffinity`, so `taskset` is honoured).
  The input rises then falls, so one run gives both output edges. Delay 50 %→50 %, transition 20–80 % (read from
  the shipped header, `slew_derate_from_library 1`). The default group of a state-dependent arc is
  the point-wise maximum over its states. After each edge the output must be within 2 % of its
  rail, or the point is an error. Failed runs and failed `.meas` raise an error naming cell, arc,
  state, point and deck; no default values exist. Measurement vectors are named `epm_*`: ngspice
  matches vector names without regard to case, and the old `meas … s1` overwrote mux4_1's node
  `S1` (a test checks every deck's vectors against every node of the 84 kit cells).
- **Time step** (MEAS_VERSION 9; `make step-reference` → `reports/step_reference.md`): the step
  follows the circuit through ngspice's truncation-error control instead of a fixed fine maximum
  step held over the whole window. The deck sets `chgtol=1e-17` (the default 1e-14 C is more
  than a 1 fF node's whole charge at 1.2 V, so the charge-based error check never bit and a 20 ps
  step moved small-load transitions by up to 26 %), gear, `reltol=1e-3` with `trtol=0.07` (the
  error bound trtol × reltol of the earlier 0.7 × 1e-4, but Newton stops at SPICE's default
  reltol: 8 % fewer iterations on the step-reference sample, worst 0.33 % instead of 0.37 %), and a
  1 ns maximum step that only keeps settled stretches from being crossed in one leap; the input
  PWL's corners are breakpoints. Each point of a deck sets its input with `alter @vin[pwl] = [ … ]`
  (literal times and volts) and its load with `alter @cl[capacitance]`, without `reset`: a reset
  rebuilds every PSP device, measured at ~40 ms a point (25 tiny transients 1.25 s against 0.25 s
  for one), and `tran` finds a fresh operating point anyway; tables moved by ≤ 0.2 % (median
  0.01 %) against the alterparam + reset decks. Against a 0.25 ps maximum step with reltol 1e-5, on
  78 points of the eight cells (every arc state's smallest-slew × smallest-load point plus two mid
  or large ones): worst 0.35 %, median 0.05 % (bound 0.5 %, worst point). Studied and not taken
  (Newton iterations on the same 78 points, reference 178k): trap (147k, worst 0.40 %), trap with
  reltol 1e-3/trtol 0.07 (135k, 0.38 %, too close to the bound), reltol 2e-4…1e-3 with trtol 0.7
  (145k…89k, worst 0.56…1.6 %), gear maxord 3/4 (no change), the input as a B-source `pwl()` with
  breakpoints only at the edges' ends (209k: its kinks cost more rejected steps than the
  breakpoints did). **CPU per point** (`make bench`: the eight cells at tt from scratch, it exits 1
  above 150 ms), same run conditions (2 workers on two otherwise idle cores, the other six loaded):
  **125 ms** (1324 points, 165 s ngspice CPU, pool efficiency 0.94) against 157 ms for MEAS_VERSION
  8; MEAS_VERSION 8 had measured 205 ms against 819 ms for the fixed-step engine on the machine of
  that day. Pin capacitance decks use the same options (side levels set with `alter
  @vside_<pin>[dc]`), as do the three-state decks.
- **Edge tuning** (`templates/driver_waveform.sp`): the coarse sweep that brackets each transition's
  load capacitance runs under the same truncation-error control (its 20–80 % times agree with the
  fixed 2 ps step within 0.2 %), the two final runs whose waveform becomes the shape keep the fixed
  fine step: 92 s → ~20 s ngspice CPU per corner (the largest transition's sweep 34.5 s → 1.0 s);
  the tuned shapes moved by ≤ 0.0005 of the transition.
- **Pin capacitance**: charge integration of the source current from the start of each input
  edge to its 80 % point (the upper slew threshold), divided by 0.8·VDD, at mid-grid
  (index_1[3], index_2[3]), over every side-input state of the pin; `rise/fall_capacitance` are
  the means, `*_capacitance_range` the min/max, `capacitance` the mean of rise and fall. Every
  event a driver's table entry depends on (50 % delay, end of its 20–80 % transition) happens
  before 80 %; the receiver's later Miller charge does not delay it. Measured: charge over the
  whole edge made the 11-stage rings 6–12 % slow in every calculator; over the whole settling
  window it was 30 % above the kit; over sensitising states only, mux2 `A0` was 25 % high (its
  non-sensitised states, pass stack off, are 40 % lower). Against the kit: worst 20 %.
- **Header and grids** (units, thresholds, derate, nom PVT, operating_conditions, the
  `TIMING_DELAY_7x7ds1` template and each cell's `index_1`/`index_2`) are read from the shipped
  `sg13g2_stdcell_typ_1p20V_25C.lib` with liberty-parser; no table value is read except by
  `epric report`, which only compares.

## Validation (`epric validate`, `make accuracy` → `reports/accuracy.md` + `.json`)

- **Held-out points**: 6 per timing group (fixed seed), strictly inside grid intervals, always
  including the low-slew/low-load interval, simulated with an independent deck
  (`templates/heldout.sp`: plain `.tran` + `.meas` cards, edges found with `CROSS` so no sense is
  assumed) and compared with Liberty bilinear interpolation of the written tables
  (`epric/liberty/read.py`, checked against OpenSTA's `report_dcalc` table values to 2e-5).
- **Measured reason for a wider bound than 5 %**: 37 of 132 tables exceed 5 % at some held-out
  point (worst −14.9 %). The same interpolation of independent ngspice runs at the four
  surrounding grid nodes shows the identical error (the kit's index grid is coarse: load steps
  1 fF → 23 fF, slew steps 2×), while our table values are within 0.20 % of those node runs. A table therefore passes only if |error| ≤ 5 %, or if its values are within
  1 % of the node runs *and* |error| ≤ |grid error| + 1 % at every point. The report names each
  such table with both figures.
- **Whole path**: `tests/cases/chain8.v` (all eight cells, side inputs by `set_case_analysis`),
  OpenSTA with our Liberty vs ngspice on the transistor-level chain: +0.3 % … +2.3 % (bound 10 %;
  +3.8 … +6.2 % with the stretched fanout-of-4 input edge used before MEAS_VERSION 6).
- **Planted faults**, each caught on its own arc and nowhere else: rise/fall swapped
  (12.7× the bound), one table ×1000 (20,400×), `capacitive_load_unit (1,ff)` with pF numbers
  (all four tables of that cell), a wrong `timing_sense` (sense check against ngspice's edge
  direction), nor2_2 `XN0` length doubled and re-characterised (A arcs only, 5.5×).

## The whole library (`make library`, `make library-corners`, `make chains`, `make library-all`)

    epric char --cells all|combinational|three_state|tie|keeper|antenna|physical|<cells> --corner tt --out build/library --merge
    make library [CORNER=tt]        # every kind but sequential (LIBRARY_CELLS) at one PVT -> build/library
    make library-extracted          # the same cells from Magic-extracted netlists at tt -> build/library_ext
    make library-report [CORNER=tt] # reports/library_<pvt>.md + .json (the extracted section at tt)
    make chains                     # reports/chains_tt.md + .json
    make sample                     # samples/sg13g2_epric_tt.lib from SAMPLE_CELLS (a list in the Makefile)
    make library-all                # all of it at every PVT, one step after the other

`make library` at tt (68 cells, 13,108 points, 408 decks): 60 min wall on 3 workers of a machine
loaded by other jobs (load average ~25 on 8 cores), 3,385 s ngspice CPU (258 ms per point).

**Kinds from the netlist alone** (`epric/char/kinds.py`, no name table): switch-level evaluation
tells a driven output, a high-impedance one (no conducting-or-undecided path to any source) and
one that is undecided because it hangs on a stored node. Of the kit's 84 cells: 52 combinational
(incl. the three delay cells), 6 three-state (ebufn, einvn), 2 tie, 1 keeper (sighold), 1 antenna,
6 physical (fill, decap) and 16 sequential (the sequential issue's). Every cell gets `area` (the
kit's LEF `SIZE`, so Yosys `stat -liberty` shows it), `cell_footprint` (its family name), every
input `max_transition` (the last index_1) and every output `min_capacitance`/`max_capacitance`
(the first/last index_2).

**Three-state cells** (`epric/char/tristate.py`, templates `tristate.sp`, `tristate_point.sp`):
`function` from the driven states (Hi-Z states as don't-cares), `three_state` from the Hi-Z states
(`TE_B` for ebufn/einvn). Data arcs as for a combinational cell with the enable on.
- *three_state_enable* (Hi-Z → driven), per driven value: the output is held at the opposite rail
  through an ideal switch that opens 20 ps before the enabling edge; delay 50 %→50 %, transition
  20–80 %, 7×7 like a delay table.
- *three_state_disable* (driven → Hi-Z): the output is held at VDD/2 by a source; delay from the
  enable pin's 50 % to the driver current's fall to 10 % of its driven value, transition the
  current's fall from 80 % to 20 %. The load plays no part, so every column is equal (the kit's
  disable tables are load-independent too; the kit writes transition = delay).
- The Hi-Z output's own capacitance (the charge method, the output driven like an input in every
  Hi-Z state) is written as the output's `capacitance`, and every table load is the net's total:
  the decks load the output with index_2 minus that capacitance, because OpenSTA adds the driver
  pin's capacitance to the net (`report_net` lists it; measured on ebufn_2: without the subtraction
  the smallest-load delays were +19 % against the kit's, with it −8 %).
- Checked against an independent bus enable (`epric/checks/tristate.py`, `templates/tristate_check.sp`:
  the cell drives the opposite level, is disabled, its data switches while the output floats, then
  the enable edge): ebufn_2 and einvn_2 enable delays within −1.2 … −3.6 %, transitions within
  +2.2 %, at loads ≥ 60 fF. At 30 fF the floating output is kicked past its rail by the data
  switch (1.31 V at tt) and the independent run is 8–10 % slower; that is the bus's doing, not
  the table's, so the check uses loads ≥ 60 fF. A planted enable/disable swap is caught on that arc.
- einvn: the kit writes `three_state_enable_rise`/`_disable_rise` with rise tables only; epric
  writes `three_state_enable`/`_disable` with both edges (the comparison engine treats the kit's
  `_rise` groups as halves of these).

**Tie, keeper, antenna, physical** (`epric/char/special.py`): tiehi/tielo from DC operating points
(`templates/tie.sp`: the unloaded level gives `function : "1"`/`"0"`; pulled towards the other rail
through 100 kΩ and 10 kΩ for the drive check); sighold as an `inout` pin with `driver_type :
bus_hold` and its charge-method capacitance (the keeper fights the edge: rise 16.9 fF, fall 6.6 fF
at tt; the kit 26.8/9.6 fF); antennanp's input capacitance from small-signal AC at 9 biases over
the swing (`templates/antenna.sp`; a transient of the same charge ran into ~0.01 ps steps on the
diode models): 1.66 fF (kit 1.08 fF); fill/decap with area only (`is_filler_cell` on fill), and
`dont_touch`/`dont_use` on keeper, antenna and physical cells.

**Default groups** (measured on the kit's own tables): in 13 of 16 state-dependent arcs examined
(a21oi, o21ai, xor2, a22oi, a221oi B/C, …) the kit's default group equals its slowest state's
tables to 0.0 % median; in mux2_1 `S` and mux4_1 `S0`/`S1` it equals one state that is up to
5–7 % faster than another. epric keeps the point-wise maximum over the sensitising states: the
kit's rule where the kit is consistent, and never faster than any state it covers (a test reads
every written default back and checks it against every state).

**Whole paths through the library** (`epric chains`, `epric/checks/chains.py`, `reports/chains_tt.md`):
20 chains of 10 stages drawn (seed 20261216) from every single-output cell (combinational and
three-state with the enable on; 56 distinct cells drawn), each stage entered on a random input in a
random sensitising state (side inputs on ports tied in ngspice, `set_case_analysis` in OpenSTA),
1–40 fF of wire on every net, a 50 ps launch edge from the characterisation edge, both launch edges.
Every net is probed in ngspice (50 % time, 20–80 % transition), and OpenSTA's per-stage delays and
transitions are read from its path report. Result: OpenSTA with epric's library −3.9 … +4.6 % from
ngspice (median −0.2 %, 0 of 40 launches over the 10 % bound); the kit's Liberty on the same chains
−0.4 … +6.3 % (median +2.6 %); epric's tables along the path's own slews −4.0 … +1.5 %. Single stages
are further off in two measured ways, and they largely cancel along a path:
- OpenSTA keeps one transition per pin and edge, the worst over every arc into it, including the arcs
  of a `when` state that case analysis turns off, the arcs from a constant side input and the other
  launch's arcs (`report_slews`; removing the false `when` group from a copy of the library removed
  it). A stage behind a non-unate or multi-state cell then sees a slower input than the circuit has:
  buf_2 after o21ai_1 +26 %, a21oi_1 after xnor2_1 +26 %, ebufn_8 after xnor2_1 +25 % (input
  transition 153/304/293 ps in OpenSTA against 69/149/141 ps in ngspice; the tables along the path
  give 74/148/143 ps and −0.3/−5/−2 % on those stages). The +35–39 % single stages into buf_8/inv_1
  of the first survey are this effect.
- A large receiver (inv_16, inv_8, inv_4, einvn_8) behind a weaker driver: its lightly loaded output
  switches inside its input edge, so its Miller charge slows the driver's late edge more than the
  pin capacitance (measured at the receiver's mid-grid load) says: the driver's transition is
  446 ps in the tables and 593 ps in ngspice (nor2_1 into inv_16), and the receiver's stage is
  −25 … −40 % in both OpenSTA and the tables. A receiver-load-dependent capacitance (CCS receiver
  C1/C2) would carry it; NLDM has one value per pin and edge.

**Yosys and OpenSTA on the new families** (tests/test_library.py): `tests/cases/alu_bus.v`, a 4-bit
ALU slice whose result and an operand share a three-state bus and with a constant field, is mapped
with `tribuf -merge`, `tests/cases/tbuf_map.v` ($_TBUF_ → sg13g2_ebufn_2 with abc's inverter on the
enable), `abc -liberty` and `hilomap` (tiehi/tielo) onto the eight cells plus CI's library sample
(it picks nand2b_1 too); `check -mapped -assert` passes, `stat -liberty` gives the LEF area, and
OpenSTA times the enable (TE_B) and data (A) paths into the bus with no warning.

**The sample** (`make sample`): samples/sg13g2_epric_tt.lib holds the 16 cells of `SAMPLE_CELLS`
(inv_1, nand2_1, nor2_2, a21oi_1, o21ai_1, mux2_1, xor2_1, buf_8, mux4_1, a221oi_1, nand2b_1,
dlygate4sd3_1, ebufn_2, einvn_2, tiehi, fill_1) from build/library; other kinds join by adding to
the list.

**Inverted inputs' capacitance** (nand2b `A_N`, ebufn `A`: +32/+33 % against the kit): the pin drives an internal
inverter whose output switches inside the input edge, so its Miller charge lands between 50 % and 80 % of the swing
(nand2b_1 `A_N`: dQ/dV 2.0–2.2 fF below 50 %, 4.5 fF between 50 and 80 %, 1.9 fF above). Measured with a kit inv_1
driving the pin (edges of 28–140 ps): the capacitor that gives the driver the same 50 % delay equals the charge to the
50 % point to 0.01 fF (A_N 1.98–2.08 fF; inv_1 `A` 2.63–2.77 fF), the one that gives the same 20–80 % transition is
near the 20–80 % charge (A_N 2.2–3.3 fF, growing with the edge's length). The kit's 2.27 fF sits at the first; epric's
80 % window weighs both, and on paths it is the closer: inv_1 → nand2_1 → nand2b_1 `A_N` → ebufn_2 `A` with 0, 5 and
20 fF of wire, OpenSTA with epric's library −0.7 … +0.7 % from ngspice, the same library with the kit's two values
planted −1.7 … −4.0 % (every launch faster), the kit's own Liberty −2.1 … 0.0 % (test). Kept; the figure against the
kit stays on UNMET.md with this reason.

## Sequential cells (`make sequential`, `make sequential-criteria`, `make sequential-report` → `reports/sequential_<pvt>.md`)

    epric char --cells sequential --corner tt --out build/seq --merge        # the 16 flip-flops, latches, clock gates
    epric seq-criteria --cells sg13g2_dfrbpq_1,sg13g2_dlhq_1                # constraints under other criteria vs the kit
    epric sequential-report --lib build/seq/sg13g2_epric_tt.lib --checks    # vs the kit + every check below

**Function from the netlist** (`epric/char/seqlogic.py`, no name table): switch-level evaluation
with memory (nodes decided by the inputs first, then every other node until nothing changes: driven,
floating (keeps its charge) or X), the reachable state graph from all-X by single-input changes
(15 to 619 states per cell), and the behaviour read off it: asynchronous pins (one value forces the
output), a latch enable (under it the output follows another input), a flip-flop clock (one edge
moves the output into held states, the other never does), a clock gate (the clock forces its own
output: statetable of the netlist node that holds the enable). All 16 cells give the kit's
`ff`/`latch`/`statetable` by meaning, incl. sdfbbp_1's `clear_preset_var1/2` (H, L) (test). The
clock gates' enable and test pins are one OR: the first in port order is the enable.

**Decks** (`epric/char/sequential.py`, templates `seq.sp`, `seq_point.sp`, `seq_search.sp`,
`seq_try.sp`): every deck starts from a known state, `.ic` on the storage nodes the switch-level
state drives (measured: `.ic` on a floating stack node made dfrbpq_1's operating point settle with Q
high under reset). Edges are the tuned real-gate edges (placed by their 50 % points); edges nothing
is timed from are linear ramps. Vdd is its own source.
- *Clock-to-output* (rising_edge/falling_edge, 7x7): active edge (captures 1), inactive edge, data
  toggled, active edge (captures 0): both output edges from one transient; one deck set per output,
  the other outputs at their grid's smallest load (with both outputs at the same load dfrbp_1's Q_N
  rise_transition had a 39 % interpolation error between grid points). Scan flops: `when` SCE / !SCE
  and the default (the worst).
- *clear/preset* (7x7): the asynchronous pin asserts; the worst over the clock level (measured on
  dfrbp_1: the clock level moves RESET_B → Q by up to 23 %, the data level by < 0.1 %).
- *Latch transparency and a clock gate's clock*: combinational arcs (the decks of combinational.py).
- *Constraints* (4x4 over the constrained and related pins' transitions; pulse widths 1-D), grids
  per group from the shipped file: setup/hold of every data pin (per sensitising side state, the
  worst), recovery/removal, non_seq_setup/hold (sdfbbp_1 SET_B against RESET_B), min_pulse_width.
  **Criterion**: the trial passes when the cell ends in the correct state and, where the correct
  outcome moves the output, that edge's delay from its cause (the clock edge; a transparent latch's
  data edge) is at most **10 % over the relaxed reference** (the constraint far away); where it
  leaves the output alone, its glitch is at most 10 % of VDD. Searched inside ngspice, one deck per
  table: bracket from a guess extrapolated from the points solved before (plane, line, neighbour),
  then false position on 1/pushout (close to linear in the offset near the limit; the delay itself is
  strongly convex) with Illinois and bisection fallbacks, to a **bracket of 1 ps**; the passing end is
  written. Pulse widths: a pulse narrower than its edges is cut (min/max of two edge sources), with a
  floor of transition/0.6 (a full pulse in STA's ramp model; without it dfrbp_1 passes a clock pulse
  peaking at 57 % of VDD).
- Search time-step options `gear reltol 1e-4 trtol 3 chgtol 1e-15` against the delay decks'
  (`reltol 1e-3 trtol 0.07 chgtol 1e-17`) on 30 points of dfrbpq_1 and dlhq_1: worst 2.5 ps, 27 of
  30 within 1 ps (`search_step_check`).

**Checks** (`epric/checks/sequential.py`, `seqpath.py`; CI on dfrbpq_1 and dlhq_1 at tt):
held-out clock-to-output and clear/preset points (6 per group, plain decks, the state set by a
preamble read off the Liberty file under test, the edge the group names, the output's direction
against its function; bound 5 % or the grid reason of the combinational check); latch/clock-gate
combinational arcs with heldout.py's deck; every constraint at 3 off-grid points (the table
interpolated there, 5 ps inside must fail, 5 ps outside must pass; where not, the same check at the
surrounding grid nodes and the search at the point itself measure the interpolation error); Yosys
(`dfflibmap` + `abc`) maps tests/cases counter.v, fsm.v, latch.v (latchgate.v with the clock gate in
the full library) and OpenSTA reports setup and hold with no warning; the pipeline
tests/cases/pipe.v (flop → six cells → flop) in transistor-level ngspice at OpenSTA's minimum period
± 10 %, ours and the kit's Liberty; planted faults (setup/hold swapped, rising_edge → falling_edge,
Q/Q_N swapped (a one-output cell: Q inverted), clock-to-Q ×1000), each flagged on its own rows only.

**Measured** (tt; the CI sample dfrbpq_1 + dlhq_1, and dfrbp_1; the whole set in
`reports/sequential_tt.md` when `make sequential-report` has run):
- against the kit: clock-to-output tables median |d| 2-3 % per table (worst point -5.5 %); setup,
  hold, recovery, removal median |d| 2-10 ps per table, ours 5-10 ps above the kit's setup (a 10 %
  pushout is stricter than the kit's criterion; `make sequential-criteria` runs the others); pulse
  widths at the smallest transition within 2-12 ps; from 516 ps on both sit at a floor (ours
  transition/0.6 = 860 ps, the kit 852 ps).
- constraint searches: 5.8 (dfrbpq_1) and 6.3 (dlhq_1) transients per point incl. the references;
  ngspice CPU 333 s (dfrbpq_1), 457 s (dfrbp_1), 146 s (dlhq_1).
- held-out: every clock-to-output and clear/preset table within 5 % or the grid reason; edge and
  function rows pass.
- off-grid constraints: 27 of 42 points pass ±5 ps outright; at the other 15 the grid nodes around
  hold ±5 ps and the search at the point shows the kit grid's interpolation error, 6-28 ps
  (18.6 → 516 ps transition steps; largest at the pulse-width floor's kink). On UNMET.md.
- pipeline: OpenSTA's minimum period 763.6 ps from ours, 773 ps from the kit's Liberty; ngspice
  captures at +10 % and fails at -10 % with either.
- planted faults: all four flagged on their own rows only.
- CI: the sample and these tests take 900 s of CPU (7.5 min of 2-core wall; budget 5 min): on UNMET.md.

## Power (`epric char` writes it; `make power-report` → `reports/power_<pvt>.md`)

    epric power-report --lib L --corner tt [--heldout-cells ...]      # vs the kit, held-out, faults
    epric design-energy --lib L --corner tt [--design tests/cases/adder4.v --top adder4]
    make library-corners; make power-report CORNER=tt; make power-reports   # every PVT of PVTS

Every `epric char` run writes `internal_power` and `leakage_power` (`epric/char/power.py`); no run
is added for what the timing already simulates.
- **Output edges**: the arc decks integrate the charge through `Vdd`, `Vss` and a 0 V source `Vload`
  in series with the load over each edge's window (from the start of the input edge to the start of
  the next one), in the same transient as the delays. `rise_power`/`fall_power` of each timing
  group's related pin, per `when` state, on the delay table's own grid, template `POWER_7x7ds1`
  from the shipped header; the default group holds the mean over the states (energy adds up over
  events; the timing default is the worst). Three-state cells: the data arcs likewise, and the
  enable pin's group holds the enabling edge (output from the opposite rail to its driven level),
  from the enable decks' own transients.
- **Input edges the output does not follow** (`templates/inpower.sp`, one deck per pin, 7
  transitions per state): a pin in a side state where the output keeps its level (nand2 `A` with
  `B`=0, mux2 `S` with `A0`=`A1`, a three-state data pin while Hi-Z, the enable pin with the output
  keeping its level), mid-grid load, window input edge + 2 ns. One `internal_power` group per such
  state with its `when`, template `passive_POWER_7x1ds1`; no group without `when` (below).
- **Convention** (the kit's, measured): E = vdd·(Q_VDD + Q_VSS)/2 − vdd·|Q_load|/2 − ½·C_own·vdd²
  − leakage × time. Q_VDD is the charge drawn from VDD over the window, Q_VSS the charge returned to
  VSS, Q_load the charge into the load. Over a rise+fall cycle every node returns, so ΣQ_VDD = ΣQ_VSS
  and the two first terms add up to vdd·Q_VDD, the energy drawn from VDD. The load's charge C_L·vdd
  passes VDD on the rise and VSS on the fall: each edge carries half of it, so vdd·|Q_load|/2 =
  ½C_L·vdd² comes off each edge, which is what OpenSTA adds per transition as switching power
  (0.5·C·V²·rate). Hence rise + fall + 2·½C_L·vdd² + leakage·T = energy drawn from VDD per cycle
  (`tests/test_power.py`: inv_1 at 300 fF against an independent run, within 0.5 %; both edges
  positive, each under 5 % of ½C_L·vdd²). C_own is a three-state output's own Hi-Z capacitance
  (written as the pin's `capacitance`, which OpenSTA adds to the net: measured, ebufn_2 with 10 fF
  on Z switches 15.5 fF in `report_power`). Q_load is integrated, not taken as C_L·vdd: the same
  integration rule on both sides cancels its discretisation error (inv_1 at 300 fF: 8 % of the
  internal energy with the nominal value, 0.05 % with the integrated one, against a 0.25 ps /
  reltol 1e-5 reference). Units from the header: capacitive_load_unit × voltage_unit² = 1 pJ;
  leakage in leakage_power_unit (1 pW).
- **Which convention the kit uses** (inv_1, typ 1.20 V, all 49 points): with the VDD energy alone
  (rise = E_VDD − C_L·vdd², fall = E_VDD) rise comes out 2.56× the kit's (median) and fall negative
  (−0.7 … −1.3 fJ at fast inputs: the rising input pushes charge back into VDD through the PMOS's
  gate overlap); with the rail mean above 1.06× (rise) and 0.99× (fall); with the input source's
  energy added 1.47× / 1.31×.
- **Leakage** per state: DC operating points (`templates/leakage.sp`) of every input state (a
  keeper's or antenna's pin; none for tie and decap cells), `when` over the inputs; the power every
  source delivers to the cell (vdd·I_VDD plus each pin held high times its current).
  `cell_leakage_power` is the mean over the states (as the kit's: inv_1 63.00 = (82.47 + 43.54)/2).
  The transient windows subtract the states' vdd·(I_VDD + I_VSS)/2 before and after the input's 50 %
  crossing. A fill cell has no device line: 0.
- **Sequential cells** (`char/sequential.py` decks, `char/power.py`): leakage per reachable
  (inputs, stored value), the state picked by a `.nodeset` of every node of its switch-level state,
  `when` over the inputs and the output showing the stored value (`CLK * D * RESET_B * Q`). The
  clock-to-output and clear/preset decks give their arcs' energy from their own transients, a
  window per input edge (active clock edge, inactive edge, data toggle, active edge): windows 1 and
  4 are the output's two edges, shared evenly by the outputs that switch together (Q and Q_N each
  carry half: OpenSTA charges each output's toggles with its own groups); clear/preset is the mean
  over the clock level. Input edges the stored value and the outputs do not follow are found at
  switch level (a pin rising and falling leaves IQ and every output): the clock with D at the
  stored value, D while the clock is steady, a clear toggled while it is already applied; one deck
  per such state, 7 transitions. dfrbpq_1 against the kit: Q<-CLK rise/fall within 3.6/4.8 %, its
  cycle 4.1 %; CLK with D steady 3.8–10.5 % (one kit table, `D&Q&RESET_B` fall, 54 %); leakage
  −7 % in every state; held-out against plain decks replaying the same events (`power_seq_check.sp`):
  31 tables within 3 %.
- **OpenSTA 3.1.0 adds every input-pin group of a pin**, one without `when` too (measured: nand2b_1
  `A_N` toggling with `B`=0 costs 6.37 fJ per toggle with the kit's Liberty, its `!B` group plus its
  identical default group, against (4.07 + 2.31)/2 = 3.19 fJ in the tables; 2.97 fJ with ours, as
  written). So epric writes input groups only with their `when`, and the output arcs carry the whole
  energy of an event where the output switches.

**Checks** (`epric/checks/power.py`, `epric/checks/energy.py`):
- *held-out*: points strictly inside grid intervals (4 per arc, every state; 4 per input group;
  every enabling edge) against plain `.tran` + `.meas integ` decks (`templates/power_check.sp`,
  `power_enable_check.sp`), the leakage taken off from independent `.dc` points; the same rule as
  the timing check: |error| ≤ 5 %, or the excess is the kit grid's bilinear interpolation (table
  values within 1 % of independent runs at the grid nodes, error within the grid error + 1 %). The
  error is over max(|E|, a tenth of the table's largest, vdd·chgtol/1 % = 1.2 fJ at 1.2 V): measured
  reasons, an input edge's energy crosses zero (its gate charge flows back to a rail), and below
  ~1 fJ the decks' charge tolerance (chgtol 1e-17 C) is more than a 1 % table check resolves
  (a21oi_1 `A1` with `A2`=`B1`=1: 0.10 fJ, table and independent node run 0.0012 fJ apart).
  Windows follow the definition: after an input edge the output does not follow, its energy drifts
  with the window (slowly settling internal nodes: mux2_1 `A0` rising with `S`=1, `A1`=0 moves from
  −0.390 to −0.341 fJ between 6.3 and 25 ns), so the held-out deck uses the same 2 ns.
- *leakage*: every state and cell_leakage_power against a plain `.dc` deck (`templates/leakage_check.sp`).
- *planted faults*, each caught on its own group only: rise_power/fall_power swapped on the group
  where they differ most, one cell's leakage ×1000.
- *whole design*: a design mapped by Yosys onto the library, at transistor level in ngspice with a
  fixed vector sequence (the first vector repeated at the end), against OpenSTA `report_power`
  after `read_vcd` of an Icarus run of the same vectors on the mapped netlist (the kit's cell models
  in a run-time copy without their `ifnone` lines, delays from OpenSTA's `write_sdf` of the same
  library so glitches happen where the gates make them); the kit's Liberty on the same netlist and
  VCD beside ours. Bound 15 %.

Results at tt (`reports/power_tt.md`; the combinational, three-state and special cells, 68 of 84):
- *against the kit* (targets of ours: per combinational family the median of per-arc |rise+fall|
  difference ≤ 25 %, per family the median leakage-state difference ≤ 10 %): met by every family;
  cycle medians 2.0–14.3 % (nand4 the largest), leakage medians 0.0–6.5 % with a bias of −4.5 %
  (ours lower in nearly every state, Magic-extracted netlists identical to the schematic, so not
  parasitics). Measured reasons where the tables differ more: the kit books an inverted input's or a
  select's own stage on an input-pin group without `when` and leaves it out of the arc (45 arcs:
  78.5 % as written, 6.6 % with that group added to the kit's side); the kit's three-state arcs
  charge the output's own capacitance, which it also declares as Z's (68.4 % → 15.3 % with
  C_Z·vdd² added to ours; ebufn's family stays at 26 %); the kit's enable-arc fall_power grows with
  the load (ebufn_2 TE_B: 2.0 fJ at 1 fF to 156 fJ at 0.6 pF); its default groups are one state's
  tables (ours the mean); its einvn cell_leakage_power averages the two driven states only; its
  antennanp writes the A-low value for A high (ours 106 pW, the pin-fed diode to VSS). How a
  cycle's energy splits between the rise and the fall table differs from the kit's for stacked
  inputs (nand2_1 `B`: ours 3.4/3.3 fJ, the kit's 1.9/4.1 fJ; the sum within 11 %), hence larger
  per-table medians than cycle medians.
- *held-out*: 142 tables of 16 cells (every event kind) at 4 off-grid points each: 0 failures,
  15 passing by the grid reason (worst einvn_2 Z<-A −20.4 % with a grid error of −20.5 %); leakage:
  522 states and cell sums against `.dc` points, worst 0.00 %; faults caught on their group only
  (swap 29× the bound, leakage ×1000 19,980×).
- *whole design*: adder4 mapped onto the library (23 cells), 49 vectors: ngspice 6.700 pJ,
  OpenSTA with our Liberty 6.418 pJ (−4.2 %), with the kit's 6.981 pJ (+4.2 %).
- Cost: the whole library at tt, 17,514 points in 596 decks, 4,644 s ngspice CPU (power included);
  on the eight cells power adds 61 s CPU to 200 s (26 s of it the input-energy and leakage decks),
  measured on a loaded machine (CPU times ±15 %).

## Ring oscillators (`epric ring`, `make ring-report` → `reports/ring_tt.md`)

    epric ring --stages 11 --cell sg13g2_inv_1 --load npass --wire met2:150um [--out DIR]
    epric dcalc ring_npass.v --spef ring_npass.spef   # same folder: the one wire written is found

Writes, in the current folder (or `--out`; the first line printed names it), `ring_<load>_<wire>.v`,
`.spef`, `.sp`, the derived stage cells (`_cells.spice`, and `_cells.v` with a specify path per
input for SDF back-annotation) and `ring_<load>_<wire>_tt.lib` (Liberty of every cell in the ring,
characterised by `epric char`), then runs ngspice and prints the frequency.
A ring that does not oscillate (no periodic crossings, or a swing under 80 % VDD) is an error.

| load | circuit | paper (refs/000, Fig. 2–4, Table 1) |
|---|---|---|
| std | the kit inverter | standard RO |
| npass | NMOS pass transistor (gate VDD) in series on every stage net, w 0.74 µm l 130 nm | Fig. 3, NMOS pass gate |
| ppass | PMOS pass transistor (gate VSS), w 1.12 µm l 130 nm | the PMOS counterpart of Fig. 3 |
| nrich | the stage's NMOS ×4 (`m`); `nrich16` ×16 (any `nrich<F>`) | "NMOS RICH" ×4, ×16 of Table 1 |
| prich | the stage's PMOS ×4 (`m`); `prich16` ×16 | Fig. 4 (PMOS 4×), "PMOS RICH" ×16 |
| moscap | a MOS capacitor on every stage net: one sg13_lv_nmos w 1.5 µm l 500 nm, gate on the net, s/d/b at VSS (`--moscap-type p`: PMOS at VDD), inside the stage cell at its output | Fig. 2, "容量" |
| tgate | a CMOS transmission gate (NMOS gate VDD ∥ PMOS gate VSS, w 0.74/1.12 µm, l 130 nm) in series on every stage net | "CMOS Passgate" |

Sizes are options (`--npass-w/-l`, `--ppass-w/-l`, `--moscap-type/-w/-l`, `--tgate-nw/-nl/-pw/-pl`).
`--load all` builds the seven kinds; `--rich 16` adds `nrich16`, `prich16` to it, so
`--load all --rich 16` (or `--load paper`) gives the paper's nine rings. The MOS capacitor's size
makes the ring 0.49× the std frequency (624 vs 1270 MHz at met2:10um; the paper's 588/1231 = 0.48);
it sits inside the stage cell on the output, so the cell's tables carry its C(V) exactly (as a pin
capacitance it would be one number). At met2:150um, awe2 / OpenSTA `dmp_ceff_two_pole` loop delay vs
ngspice: moscap +3.1 % / +1.1 %, tgate +0.8 % / +0.1 %. One stage is the enable NAND
(nand2_1, or its derived twin) so STA breaks the loop at `u0` A→Y by `set_disable_timing`. A
derived stage is one flattened subcircuit with the pass transistor at the stage *input* (same ring,
cell boundary on the restored node, so every cell output swings rail to rail and NLDM's 20–80 %
transitions exist; behind an NMOS pass gate the high level stops near VDD − Vtn).
Wire RC per µm: `setRC.tcl` for Metal2–5 (what OpenROAD uses), the tech LEF at minimum width for
Metal1 (setRC's Metal1 C is a 1e-10 placeholder) and TopMetal1/2 (not in setRC). Each stage net
is a π ladder, one segment per 50 µm (3 to 50): measured on the std ring at met2:1000um, 3 vs 20
segments changed the frequency by 0.2 %.

## Delay calculation (`epric dcalc`, `make dcalc-report` → `reports/dcalc_tt.md`, `dcalc_nets_tt.md`, `dcalc_playback_tt.md`)

    epric dcalc DESIGN.v --spef DESIGN.spef --lib L [--wire elmore|awe2|awe3] [--from PORT] [--to PIN]
                [--case one=1,zero=0] [--slew 100] [--json] [--no-sta] [--no-spice]

Any structural Verilog of kit cells as Yosys writes it (buses bit-blasted, `assign` aliases,
escaped names, `1'b0` constants, open outputs) with a SPEF (`*NAME_MAP`, escapes, units honoured,
coupling C to ground as OpenSTA does). Every net: the driver's gate delay and transition at its
pin and each sink's wire delay and transition; every stage (a cell output edge, the input arc
that sets its arrival, one sink) for each calculator; `--to` lists the path's arrivals. Side
inputs: `--case` constants are carried through the Liberty `function`s (an arc whose output no
longer depends on its input is off, the edge pairs follow the sense under the constants, a
`when` group is used when its pins are all constant and it holds), otherwise the default group
(epric's point-wise worst over the states); the output says which. Rings (one enable stage, a
loop) keep their loop report (4 laps, self-consistent slews), now per stage with rise and fall
errors as columns (`--from`, `--to`, `--case`, `--slew` are refused there). Without `--lib`,
`<design>_tt.lib` (what `epric ring` writes), else `build/lib/sg13g2_epric_tt.lib`; the error names
the `epric char` cells to make it. A SPEF whose `*DESIGN` is not the Verilog's module, or that is
not text (gzip), is one error naming the file and line. Sinks load the tree with `rise_capacitance`/`fall_capacitance` by edge.
- `elmore`: gate at the total C, Elmore wire delay, PERI slew.
- `awe2`: O'Brien–Savarino π, Thevenin ramp source (Dartu–Menezes–Pileggi, `dcalc/dmp.py`) with
  Ceff by charge to 50 %, the driver pin as a ramp of the source's transition into each sink's
  two-pole Padé (`dcalc/awe.py`).
- `awe3`: the same source (start, length, rd) drives the **whole tree**: every node's transfer
  from the source, rd included, reduced by three-pole moment matching (Pillage–Rohrer AWE,
  [2/3] Padé of m1..m5, time scaled by the Elmore delay; `dcalc/wire.py`). A pole set that is not
  real, negative and distinct (or a singular system) falls back to two poles, then one pole at
  −1/Elmore, and the result says so (`model`); tested on a tree whose three-pole set has a
  positive pole (two-pole fallback within 2 % of the exact 50 % delay) and against the exact
  response of every branched net (within 1 %).
- rd is the source resistance whose single-pole 20–80 % time grows with load as the table's
  transition does (d transition/dC at the total load / ln 4). With ln 2 · d delay/dC (before) the
  far sinks of the 1000 µm trunk came out −4.2 % in the played-back driver model, −1.4 % now.
- Beside them: OpenSTA `dmp_ceff_two_pole`, `arnoldi`, `prima` (arrivals and slews at every pin,
  one `sta` per calculator, warnings are errors) and ngspice on the transistor-level deck built
  from the same Verilog + SPEF (`templates/dcalc_design.sp`: the launch port gets the
  characterisation's real edge, constants are tied, every pin's 20/50/80 % crossings).
- **Where an error comes from, measured** (`dcalc/decompose.py`, `templates/dcalc_stages.sp`):
  each stage is rebuilt alone in ngspice four ways that differ in one thing — the tuned
  characterisation edge at ngspice's own input slew instead of the real one (**shape**), Liberty
  pin capacitance instead of transistor receivers (**receiver**), the Thevenin source played back
  into the tree (**driver**, `dcalc/playback.py`), and awe3 itself (**rest**: propagated slew,
  moment matching); the factors multiply to awe3's error.
- **SPEF and Verilog checks**: negative or zero R or C, missing or unknown units, short lines, a
  `*D_NET` without `*END`, a node neither a pin of its `*CONN` nor its own, unknown instances or
  pins, pins the Verilog puts on another net, Verilog nets with a driver and a load missing from the
  SPEF: one error naming the file and line (the Verilog's line for a missing net). The C/R
  plausibility check (`--no-check` skips it) catches a wrong `*C_UNIT` as before.

Results (tt; `tests/cases/branch_nets.v` + `.spef`, written by `scripts/branch_nets.py`: five
branched nets, fanout 2–6, Metal1–5, a 1000 µm Metal4 trunk with stubs, a near and a far sink):
awe3 within 5 % of ngspice on every sink and edge where the driver model alone is within 5 % (34
of 42; worst −4.4 %); elsewhere the split names the cause: u2's input is the far end of the 1000 µm
trunk (shape −4.5 … −6.4 %), u6 drives 3.4 fF at 770–960 ps input slew, inside the kit grid's
first load interval (1 → 23.4 fF), where bilinear interpolation is −14 % (driver factor; OpenSTA's
three calculators −12 … −16 % there too). awe3 is behind awe2 by more than one point on 5 of 42
sink edges (1.2–1.5 points; awe3's own part < 1 % there, awe2's ramp at the driver pin cancels part
of the shape/driver error): UNMET.md. Rings (`reports/dcalc_tt.md`, 7 loads × met2 10/150/1000 µm):
awe3's loop within 10 % of ngspice on all 21 (−7.2 … +5.7 %); on the met2:1000um rich rings it closes
awe2's −7.0 / −6.5 % to −1.6 / −1.1 %; per stage, rise and fall apart, 13 of 21 rings have a stage
over 5 % (UNMET.md `ring-stage-rise-fall`; at met2:10um the first-load-interval error adds). The npass ring's
per-stage −9 % rise / +6 % fall (the loop cancels them: +0.1 %) splits into shape −3.4 / +2.9 %,
receiver −1.1 / +3.4 % (the pass transistor's input charge depends on the edge: conducting to
VDD − Vt on a rising pin, off at first on a falling one, so one capacitance per edge measured to
80 % of the swing is too small before 50 % rising and too large falling), driver −2.4 / −0.2 %,
rest (slew propagation) −2.5 / −0.3 %. The driver model alone, played back in ngspice
(`reports/dcalc_playback_tt.md`): within 10 % of the transistor-level stage on 15 of 21 rings and on
every branched-net stage but u6; over on std, npass, ppass, nrich and prich at met2:10um (their
~5 fF loads sit in the first load interval; the pass gates' and rich devices' receivers) and on
prich at met2:150um (input-edge shape) — UNMET.md `nldm-first-load-interval`, `ring-stage-rise-fall`.

## SDF (`epric sdf`, `make sdf-report` → `reports/sdf_<design>.md`)

    epric sdf DESIGN.v --spef DESIGN.spef --wire awe2|awe3 [--lib L] -o DESIGN.sdf [--deck RING.sp] [--report MD]

SDF 3.0 from the delay calculator (`epric/sdf/`): TIMESCALE from the Liberty's time_unit, every
value min:typ:max with all three written; per instance an IOPATH per timing group (the default
group unconditional, which Icarus uses; each `when` group as `COND <its sdf_cond>`), rise and fall
at the input slew epric propagated (every input launching, no constants); an INTERCONNECT per
driver–sink pair (ports included). Rings are written from the ring walk (self-consistent slews)
plus the enable arc at the port's slew. Checks, every run: OpenSTA `read_sdf` with no warning,
`report_annotated_delay`/`report_annotated_check` with nothing unannotated, every arc read back
equal to the value written (1e-4), and each arc and arrival against OpenSTA's own `prima` on
the same Liberty + SPEF (reported; `--strict` fails beyond 25 %). A ring is replayed in Icarus
(`iverilog -g2012 -gspecify -ginterconnect -Tmax`, `$sdf_annotate`) with the derived cells'
Verilog (specify per input) and a run-time copy of the kit's Verilog made under `build/` (its UDP
file included, `ifnone` paths removed, `timescale 1ns/1fs; never committed); its period is
compared with the SDF's loop delay and ngspice's period. Planted faults — rise/fall swapped on one
IOPATH, one INTERCONNECT in ps under `TIMESCALE 1ns` — are caught on that arc alone, by the
read-back and by the comparison with OpenSTA's own calculation.
Measured (`reports/sdf_*.md`): branch_nets 79 of 79 delay arcs annotated (12 COND), read back
exact; OpenSTA's arrivals at `out` with our SDF +0.6 % / +1.2 % from its own prima; largest arc
difference +18 % (the far sinks of the 1000 µm trunk, where awe3 is within 0.2 % of ngspice and
prima is not). The seven rings at met2:150um: the Icarus period equals the SDF loop to 0.004 ps
(bound 1 ps per stage, 11 ps); the SDF loop against ngspice's period: std +2.2 %, npass +0.1 %,
ppass +2.7 %, nrich +3.3 %, prich +3.4 %, moscap +3.5 %, tgate +1.4 %. Sequential cells: clock-to-output,
clear and preset arcs as `(IOPATH (posedge CLK) Q …)`, and `TIMINGCHECK` SETUP/HOLD (per data
edge), RECOVERY/REMOVAL and WIDTH from the constraint tables at the computed transitions, ready for
the sequential Liberty (checked by hand on the sequential branch's dfrbp_1: a mapped 4-bit counter,
115/115 delay arcs and 24/24 checks annotated, Icarus with the SDF at 1.2 × OpenSTA's minimum
period gives the zero-delay outputs, at 0.3 × it does not); its test waits for that Liberty on main.

## Corners, PVTs and extracted netlists (`make corners`, `make corners-report`, `make check-corners`)

    epric char --corner tt|ss|ff|sf|fs [--vdd V] [--temp C]     # one PVT
    epric char --corner shipped|all|tt,ss_1p35V_125C,...        # several PVTs on one ngspice pool
    epric char --netlist extracted --cells ...                   # Magic-extracted cells -> build/lib_ext

- Corner = `.lib cornerMOSlv.lib mos_<corner>`. Defaults: tt/sf/fs 1.20 V 25 °C, ss 1.08 V 125 °C,
  ff 1.32 V −40 °C (the kit's typ/slow/fast files). A PVT is named by a label: the corner alone at
  its default, else `<corner>_<V>V_<T>C` (`tt_1p50V_25C`, `ss_1p35V_125C`, `ff_1p65V_m40C`);
  `--vdd/--temp` produce that label, so per-cell files (`build/lib/<label>/`), decks, the
  waveform cache and the cache key never mix PVTs (tested: `--corner tt --vdd 1.5` leaves the tt
  files untouched). `shipped` = the six PVTs the kit ships; `all` adds sf and fs.
- Header and grids come from the shipped file of the same PVT (ss ↔ slow, ff ↔ fast, tt ↔ typ);
  sf, fs (and any unshipped V/T) take tt's header and grids with nom_voltage, nom_temperature and
  `operating_conditions` set to their own PVT (named `sg13g2_epric_<label>`).
- `make corners` runs all eight PVTs in one `epric char` process (one pool: mux2_1 alone has 6× the
  points of inv_1, so per-PVT make jobs would balance worse); `make corners-report` writes
  `reports/corners.md` (per corner and cell: vs the matching shipped file and vs held-out ngspice;
  ff < tt < ss at every table point); `make check-corners` runs `epric validate` (held-out,
  whole path, planted faults) at every PVT into `reports/accuracy_<label>.md`.
  CI keeps a sample: the eight cells at tt, inv_1 and nand2_1 at ss and ff, inv_1 at 1.5 V and sf.
- `--netlist extracted`: `magic -dnull -noconsole -rcfile …/ihp-sg13g2.magicrc` reads the kit's
  GDS, `extract all`, `ext2spice cthresh 0` (coupling and ground C; no wire R) into
  `build/extract/`; ports are put in the schematic's order (Magic writes `Y A VSS VDD`), and a
  port set that differs is an error naming the cell.
- Results (`reports/corners.md`, MEAS_VERSION 6): worst per-table median against the matching
  shipped file tt 7.0 %, tt 1.50 V 6.5 %, ss 6.1 %, ss 1.35 V 7.0 %, ff 6.8 %, ff 1.65 V 7.1 %
  (bound 25 %; with the stretched fanout-of-4 edge before: 8.9, 14.1, 7.4, 9.7, 11.3, 18.2 %);
  held-out ngspice ok for all eight cells at all eight PVTs; ff < tt < ss at all 6468 table
  points. `make corners` (the seven PVTs besides tt: 9,268 points, 1,260 decks): 19.4 min wall on
  6 cores with CI on the other two, 6,921 s ngspice CPU. `make check-corners`: 0 failures at all
  eight PVTs (165 rows each), chain8 OpenSTA vs ngspice +0.1 … +4.3 % (before: +3.4 … +7.1 %),
  all five planted faults caught at every PVT on their own arc only (4.7× … 20,469× the bound).
  Extracted netlists at tt: 4 of 108 tables over the 10 % mission bound, all mux2_1 `S` delays
  (default cell_rise 14.6 %, cell_fall 17.5 %; `A0&!A1` 11.8 %, 13.6 %), every one slower than the
  kit (before MEAS_VERSION 6: 7 tables, up to 20.2 %); the plain schematic has them at 4.7 % and
  below. Measured split on mux2_1 (before MEAS_VERSION 6): the extracted devices without their
  capacitors gave delay biases of −2.2 … +4.5 % vs the kit; the 5.0 fF of extracted C brought
  them to +4.6 … +20.2 %. So the excess is Magic's capacitance on the internal mux nodes, which
  the kit's own tables do not carry in full. Not closed.

## Process monitor (`epric sens | angles | invert | plant | alpha | corner`, `make monitor-report` → `reports/monitor_tt.md`, `reports/monitor_playback.md`; `make corner-report` → `reports/corner_estimate.md`)

    epric sens [--rings paper] [--wire met2:10um] [--step-study 2.5,5,10,20]   # the nine rings by default
    epric angles [--rings std,npass,ppass]
    epric plant --shift 30,-20,4 --rings std,npass,ppass --out meas.csv     # mV, mV, nm
    epric plant --process ss|ff|sf|fs|stat [--seed N] --rings ... --out meas.csv   # a corner / a chip
    epric invert --freqs meas.csv --rings std,npass,ppass --iter 3 [--json rounds.json]
    epric corner --freqs meas.csv --rings std,npass,ppass [--iter 3] [--json out.json]
    epric alpha [--rings std,nrich,prich]

The method of refs/000 (eq. 1–3) on the rings of `epric ring` (`epric/monitor/`), over the paper's
nine rings (`--rings paper`: nrich16, prich16, nrich, prich, std, npass, ppass, moscap, tgate).
Every cell of a ring is rewritten (`*_shifted.spice` beside the ring): each NMOS gate is fed
through a source of `dvn`, each PMOS gate through one of `dvp` (a positive shift is a larger
|Vth|), each drawn `l` becomes `l+dl`; pass and capacitor devices and the enable NAND included
(`monitor.shift_subckt`, the hook the variation work reuses). The deck
(`templates/monitor.sp` + `monitor_point.sp`) loops over (vdd, dvp, dvn, dl) points with
`alterparam`; the frequency is 5 periods between rising crossings 3 and 8.
- **Defaults and why.** Wire `met2:10um` (the monitor should see devices, not wire RC).
  Normalisation D0Vthp = D0Vthn = 10 mV, D0L = 1 nm (k = fractional change per 10 mV / 1 nm).
  Central-difference half step 5 mV / 0.5 nm: measured on the nine rings, k changes by ≤ 0.19 %
  between 2.5 and 10 mV and by 0.3 % at 20 mV (step study in the report). Maximum time step period/(2N·20), fixed
  per ring by one nominal calibration run and stored with the sensitivities: ngspice's period moves
  by ~0.2–0.5 % with the step, so the "measured" and model runs must share it.
- `sens` and `angles` print our Table 1 / Table 2 in the paper's layout with the paper's numbers
  beside ours (`epric/monitor/paper.py`; the paper's numbers are read only from
  `tests/fixtures/paper000_tables.txt`, which `make fixtures` copies by command; context, never a
  pass mark). Measured: std–moscap 4.9°, std–tgate 1.1°, std–npass 57.9°, npass–ppass 107.6°
  (the paper's beside them in `reports/monitor_tt.md`); the MOS capacitor dilutes kP, kN, kL to
  0.96×, 0.80×, 0.90× of std's.
- `invert` solves eq. (3) (least squares for more than three rings) with the stored nominal
  sensitivities, then re-simulates f and the sensitivities at each estimate (Newton; several
  frequency sets share one ngspice pool, `invert_batch`); every round prints the estimate and the
  ngspice frequency residual. A malformed `ring,freq_hz` line or a missing ring is one error naming
  the file and line.
- `corner` names the cornerMOSlv corner from frequencies alone (`epric/monitor/corner.py`).
  **Corner positions** are measured on devices, like a PCM: one NMOS and one PMOS of the stage cell
  with the same shift hooks (`templates/corner_devices.sp`); dVthp, dVthn = the corner's shift of
  the constant-current threshold (100 nA·W/L, |Vds| = VDD), dL = the drawn-length change that, with
  those thresholds, gives the tt devices the corner's saturation current (cornerMOSlv changes no
  drawn length; it moves flat-band, tox ±4 %, velocity saturation, junction C, so dL stands for what
  the thresholds do not explain). Measured: ss (+73.0, +80.2 mV, +8.4 nm), ff (−63.2, −74.6 mV,
  −11.0 nm), sf (−35.1, +33.7 mV, −0.6 nm), fs (+38.8, −32.6 mV, −1.1 nm). The **distance** divides
  each axis by the corners' own excursion on it (the largest |position|: 73.0 mV, 80.2 mV, 11.0 nm);
  the nearest corner is named with its distance, the second-nearest and the margin (confidence).
  `plant --process` gives the "measured" frequencies at a corner (`.lib … mos_ss`) or of one chip
  of the kit's global statistical model (`mos_tt_stat`, `.option seed=N`: the same seed draws the
  same chip in every deck and at every point of a `.control` loop, checked) on the same decks and
  time step. **Results** (`make corner-report`, 12 mos_tt_stat chips, 176 min on the loaded
  machine): every corner is named right from noise-free frequencies by both the wide-angle set (std,
  npass, ppass; distances 0.16–0.36, second-nearest 0.59–1.31) and the small-angle set (std, nrich,
  prich; 0.47–0.87, second 0.98–1.44). With 1 % Gaussian noise on every ring (200 draws per corner,
  fixed seed) the wide set is right 100 %, the small set 54 % (tt only 20 %). Wide-set estimates
  against the device positions: sf −30.8/+29.4 mV (device −35.1/+33.7), fs +34.8/−30.3
  (+38.8/−32.6), ss +66.5/+64.7 (+73.0/+80.2), ff −50.6/−63.1 (−63.2/−74.6); the 12 chips' estimates
  lie within 9.1 mV (median 2 mV) of their own device positions in dVthp, dVthn. Table 6 in
  simulation (the six held-out rings at the wide-set estimate): moscap and tgate within 0.56 % at
  every corner, the rich rings up to 3.66 % (prich16 at sf; UNMET.md `corner-heldout-rich`: the
  corners move tox, mobility and velocity saturation, which the pass-gate rings map onto
  thresholds); over the 12 chips the held-out rings' spread (std) is 0.16 % (tgate) … 1.26 %
  (prich16).
- `alpha` fits eq. (1) per ring with lmfit over VDD 1.0–1.4 V and ±40 mV Vth shifts (weights
  1/f, Vt and α bounded), prints its kP, kN beside the central-difference ones and plays eq. (1)
  with the fitted parameters back against ngspice outside its sweep (VDD 0.9/1.5 V, ±60 mV). It
  warns on stderr (and the report lists it) when a parameter ends at its bound or the rms error
  exceeds 1 %, and says why the pass-gate rings do not follow eq. (1): eq. (1) falls with both
  thresholds for any positive parameters, while the NMOS pass-gate ring speeds up with |Vthp|
  (kP = +0.017) and the PMOS one with Vthn (kN = +0.016): the pass device passes a degraded level,
  the next inverter's opposite device is not fully off and fights the edge, and the pass device
  conducts as a linear-region resistor, not as a saturated alpha-power current.
- **Playback in ngspice** (issue 21; `reports/monitor_playback.md`, `make monitor-report`, 170 min
  on the loaded machine). eq. (2) at planted single shifts against ngspice, worst over the nine
  rings and both signs: 0.14 / 1.85 / 13.9 % at dVthp 10 / 30 / 60 mV, 0.25 / 3.10 / 23.0 % at dVthn,
  0.03 / 0.28 / 1.15 % at dL 1 / 3 / 6 nm, all on the pass-gate rings (the seven others: ≤ 0.26 % at
  ±60 mV, ≤ 0.69 % at ±6 nm); the stored second difference predicts it
  (npass dVthn +30 mV: −3.10 % measured, −2.89 % predicted): the curvature the re-linearisation
  removes (round-3 errors ≤ 0.001 mV wide set). The inverted estimate played back on all nine rings:
  ≤ 6.8e-6 (wide set, bound 1e-4); the small set 2.6e-4, its narrow angles turning a 4e-6 residual
  into 0.03 mV. eq. (1) with the fitted parameters: rms 0.07–0.36 % over its sweep on the seven
  inverter-like rings, 1.4–2.6 % at the held-out points (std 1.65 %, CI bound 2 %); npass/ppass
  27 % / 16 % rms, warned.
- CI (`tests/test_monitor.py`, `tests/test_ring.py`) keeps a sample: seven rings' sensitivities,
  moscap/tgate STA/dcalc, the sf corner named from std/npass/ppass (2 rounds) with 1 % noise and
  the held-out moscap/tgate within 1 % (nrich/prich: xfail naming `UNMET:corner-heldout-rich`),
  eq. (2) on npass/std, every-ring playback, a stat chip identical across decks.

## Process variation per arc (`epric char --shift`, `epric sens-lib`, `epric lvf`, `make sens-lib | lvf | variation-report`)

    epric char --cells ... --corner tt --shift 30,-20,3          # mV, mV, nm -> build/lib/tt_dvp30mV_dvnm20mV_dl3nm/
    epric sens-lib --cells ... --check 30,3 [--step-study 2.5,5,20] --md reports/sens_tt.md
    epric lvf --cells ... [--samples 200]                        # -> build/lib/sg13g2_epric_tt_lvf.lib
    epric variation-report                                       # -> reports/variation_tt.md + .png + .json

- **Shifted libraries** (`epric/char/shift.py`): the monitor's hooks (a gate source of `dvn`/`dvp`
  in series with every NMOS/PMOS gate, every drawn `l` → `l+dl`, `monitor.rings.shift_subckt`)
  on every device of the cell, written as a netlist of its own with `.param dvp dvn dl` at its
  top; the arc and pin-capacitance decks are unchanged and include it instead of the kit's
  netlist. The shift is part of the PVT label (`tt_dvp30mV`, `tt_1p50V_25C_dvnm20mV_dl3nm`:
  `m` minus, `p` decimal point, zero components left out), so files, decks, library name and
  cache key never mix with the unshifted ones. The input edges are the unshifted PVT's (a table's
  index is the input transition; the cell alone is shifted). Cells without MOS devices (antenna,
  fill) are unchanged; a netlist with other elements (extracted C) is refused.
- **Sensitivity tables** (`epric/char/variation.py`): the monitor's central differences per timing
  group, table and point, `k = D0 (y(+h) − y(−h)) / (2 h y0)` (D0 = 10 mV, 10 mV, 1 nm) and the
  absolute `s = k y0` (library units per D0, meaningful where a delay is near zero), written as
  `<cell>.sens.csv`/`.json` beside each per-cell Liberty. Half step 10 mV / 1 nm: measured on inv_1, nand2_1, xor2_1 (`reports/sens_tt.md`), k at 5 mV / 0.5 nm and 20 mV / 2 nm differs from k at 10 mV / 1 nm by 0.00004 / 0.00003 (median; 95th percentile 0.0006 / 0.0003) in units of k, at 2.5 mV / 0.25 nm by 0.00008 (0.0011: the delays' own numerical noise shows).
  Checked against libraries shifted directly by ±30 mV / ±3 nm: on the eight cells (12 libraries, 19,916 points) the first order is within 3.7 % of the direct value at every point of every single-state group (worst at slow input and 1 fF: mux2_1 A1 rise_transition), median 0.11 %, the curvature 5.8 % (median) of the change; the default groups of state-dependent arcs (the worst of their states) reach 19 % where two states cross inside the step (xor2_1 B cell_fall at 2.5 ns / 1 fF: the default switches state at −10 mV, a kink), median 0.09 %.
- **How ngspice draws samples in a `.control` loop** (measured on ngspice 45, `tests/test_variation.py`):
  `reset` re-reads the stored netlist and evaluates every `agauss()`/`gauss()` of the kit's
  statistical sections again, so each `reset` is a new sample; `setseed N` just before it makes
  sample N reproducible (the same N gives the same draws in any deck of the same devices; N = 0
  is not reproducible). `mos_tt_mismatch` draws per device (`delvto = agauss(0, delvto_mm /
  sqrt(m w l), 1)`, `factuo`, `dl`, `dw`, one-sigma values in `sg13g2_moslv_mismatch.lib`);
  `mos_tt_stat` draws the corner parameters once per sample (`gauss(norm, rel, 1)`), the same for
  every device and, for the same seed, in every deck. A Monte Carlo deck is the arc deck at
  `mos_<corner>_mismatch` with each point's block repeated per sample and opened by `setseed N` +
  `reset` (the nominal decks set a point's input and load by `alter` without a reset; the block's
  alters come after the new draw).
- **LVF** (`epric/char/lvf.py`, `epric/liberty/lvf.py`): Monte Carlo (200 samples, seeds 1..200,
  the same seeds at every point) of every arc state at index positions {0, 1, 3, 6} of both axes;
  over the whole grid `sigma^2 = a_p s_p^2 + a_n s_n^2 + a_l s_l^2` (the sens-lib tables, `a`
  fitted non-negative to the 16 points) times the Monte Carlo/fit ratio interpolated bilinearly.
  Early/late: the semi-deviations below/above the mean. A default group takes the sigma of the
  state that sets its value. Written as `ocv_sigma_cell_rise/fall` and
  `ocv_sigma_rise/fall_transition`, `sigma_type` early and late, in every combinational timing
  group; OpenSTA 3.1.0 reads the library with no warning. Measured on inv_1 with Monte Carlo at all 49 points: the subset {0, 3, 6} left sigma errors up to 20 % (rise_transition at slow input and light load), {0, 1, 3, 6} up to 8.7 %; at the held-out points (2,4), (4,2), (5,5) within 5.1 % (std, early, late). The fitted a's reproduce the kit's per-device sigmas: for inv_1's rising delay 5.4 mV (the kit's PMOS delvto 5.8 mV), for the falling one 14.9 mV (NMOS 12.6 mV plus its factuo), L 2.1 nm (kit dl 2 nm).
- **POCV check**: OpenSTA 3.1.0 has no `sta_pocv_enabled` (setting it only makes a Tcl variable);
  `set sta_pocv_mode normal` switches POCV on, and each arrival is reported at mean +
  `sta_pocv_quantile` × sigma (so quantiles 0 and 1 give mean and sigma; switching the mode after a
  report in the same process left later reports empty). The path sigma does not change when every
  `ocv_sigma_*_transition` is zeroed: OpenSTA adds the stages' delay sigmas as independent. On ten inv_1 in a row (`tests/cases/chain10_inv.v`, 80 ps input, 20 fF load, 200 samples): OpenSTA 3.26 ps against 3.88 ps (rise launch, −15.9 %) and 3.11 against 3.20 ps (fall, −2.7 %); the independent sum of the chain's own stage variances is 3.31 ps, so the gap is the correlation of adjacent stages (ρ +0.16 … +0.36): on UNMET.md (`pocv-chain-sigma`).
- **CI** (`tests/test_variation.py`, 19 tests): inv_1 shifted, its sensitivity tables against ±30 mV / ±3 nm (with a planted sign fault), the draws, inv_1's LVF (200 samples), the ten-inverter chain's 200-sample Monte Carlo against OpenSTA (with a planted doubled sigma) and two global draws of the std ring: 406 s CPU measured (user+sys, the eight-cell fixture already built), ≈ 3.4 min on 2 cores.
- **Global model against the monitor**: per draw of `mos_tt_stat` (the same seed in the path deck and the monitor's ring decks is the same chip) the ten-inverter chain's delay and the std/npass/ppass frequencies; the monitor inverts each draw (eq. 3) and the path's arrival sensitivities from OpenSTA on the ±h libraries predict its delay. 24 draws: chain sigma/mean 5.8 %, predicted 5.2 % (ratio 0.90), correlation 0.998, rms error of the prediction 0.8 %; ring sigma/mean std 6.0 %, npass 42 %, ppass 21 % (one draw made npass 4× slower: the ring runs are re-run longer as the monitor does).

## CharLib as a peer (`make peer`, `make peer-report` → `reports/peer_tt.md` + `.png`; not in CI)

    make peer-install   # build/peer/venv: charlib==1.0.0 pyspice==1.5 from PyPI + peer/patches/*.patch
    make peer           # CharLib --multithreaded, then epric char --force, same cells/grids (~12 min)
    make peer-report    # epric compare (+ the kit's file) and direct ngspice at every >5 % disagreement
    epric compare A.lib B.lib [--ref C.lib] [--json out.json]

What CharLib 1.0.0 needed on this kit, as a careful user would do it (each measured here):
- **PySpice**: CharLib's README asks for a PySpice fork from GitHub; we use PyPI's PySpice 1.5 and
  two patch files of our own, applied at install time under `build/peer/venv`:
  `pyspice-meas.patch` (ngspice's shared library prints `.meas` results on stdout and keeps no
  vector of them; 1.5 dropped them, so every run failed with `IndexError: prop_in_out`; the
  patch reads `name = value` lines, a failed `.meas` stays missing) and `pyspice-notes.patch`
  (ngspice's "Note: Starting dynamic gmin stepping" on stderr was taken for an error; every
  input-capacitance run failed).
- **Side inputs**: CharLib copies the test vectors of a recognised function (NAND2, AOI21, …,
  ordered a, b, c) onto the cell's own pins, whose order comes from a Python `set`
  (`charlib-operands.patch`: operands in order of appearance, vectors from the cell's own truth
  table; vectors checked in the log, e.g. `o21ai B1=01 A1=1 A2=1 Y=10`).
- **Setup, no patch**: `.spiceinit` in the working directory (`build/peer/run/tt/`, the kit's file
  + `num_threads=1`); backend `ngspice-shared` (the subprocess backend does not load the OSDI
  models); functions from our truth table with every `!` bracketed (`(A0&(!S))|(A1&S)`; an
  unbracketed `!` is a Python syntax error inside CharLib); one slew/load grid per cell (buf_8 has
  its own loads); slews = index_1/0.6 because CharLib's ramp is 0–100 % (its 20–80 % time is
  then the index).
- **Its Liberty, made comparable** (`epric/peer/charlib.py: fix_lib`): kit cell names back (CharLib
  upper-cases them), index_1 written back (checked to be exactly what was fed, else an error),
  the two templates CharLib names alike (`delay_template_7x7`, different index_2) renamed,
  `rise/fall_capacitance : 0` dropped, `capacitive_load_unit : "1pF"` (a simple attribute) written
  as Liberty's `(1,pf)`. OpenSTA reads the result with no warning. CharLib writes no `when`
  groups (one worst vector by average delay per related pin), no `timing_sense`, no power.
- `epric compare` matches cells, pins and groups on (related_pin, when) and timing_sense (a sense
  written in one file only is matched and noted), compares every point as (A−B)/B in SI units
  (each file's own units; B interpolated where grids differ), and lists groups, tables, pins and
  cells found in one file only.
- **Arbiter** (`epric/checks/arbiter.py`, `templates/arbiter.sp`): a disagreement is settled by running
  the cell with its input driven by a real kit inverter (inv_1, inv_8 below ~25 ps) whose own
  input is a linear ramp, the input-net capacitance tuned until the measured 20–80 % input
  transition brackets the index within 3 %, worst over the side-input states; the same point
  with CharLib's linear ramp is run too.

Measured (`reports/peer_tt.md`, 8 cells, 7×7 grids, tt, this 8-core machine, one after the
other): CharLib `--multithreaded` 596 s for 2,563 ngspice runs (2,547 transients with one output
edge each + 16 AC), epric 157 s (ngspice pool 120 s; 1,324 transients with two output edges each,
180 processes; the rest tunes the input edges once per corner): **3.8×**. Over the 3,332 default-
group points common to the three files, median |difference|: epric–kit 0.8 % delay / 1.1 %
transition, CharLib–kit 3.2 % / 2.7 % (bias −2.3 % / −2.1 %), epric–CharLib 2.2 % / 1.3 %.
64 of 68 tables differ by more than 5 % somewhere; at each table's worst point the real-driver
run is closer to epric in 61; 48 of CharLib's values are within 2 % of the same point run with
its linear ramp (the gap is its stimulus), and 20 rows are CharLib's or the kit's default group
holding one side-input state of xor2/mux2 rather than the worst.

## Results (tt, eight cells)

See `reports/char_tt.md` (regenerate with `make report`): largest per-table median |error| against
the kit's typ 1.20 V tables 7.0 % (8.9 % before MEAS_VERSION 6), median over all points 0.8 %
(delays) and 1.1 % (transitions) on the default groups (`reports/peer_tt.md`).
`samples/sg13g2_epric_tt.lib` is the committed 16-cell sample of the whole library (`make sample`);
`samples/sg13g2_charlib_tt.lib` is CharLib's on the same cells (`make peer`, after `fix_lib`).

## Packages

numpy, scipy (root finding in the delay calculator), liberty-parser (reads the shipped header/grids and reads
our files back), pytest. **spicelib is not used**: its
ngspice runner passes a compatibility mode that breaks `.lib FILE SECTION` and always passes `-r`,
which stops `.meas` (see ../shared/KIT-FACTS.md); a plain thread pool over `ngspice -b` with a
`.control` loop is all the job control needed. **lmfit** fits the alpha-power law of the
process monitor (`epric alpha`); matplotlib draws the monitor report's figure and the peer report's histograms. CharLib and PySpice (issue 7) are never imported by epric: `make peer-install` puts them, from PyPI, in their own venv under build/peer.
