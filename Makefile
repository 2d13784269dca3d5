# epric: per-cell Liberty from ngspice, merged into one library.
#   make lib        eight cells at tt -> build/lib/sg13g2_epric_tt.lib   (make -j is fine)
#   make sample     samples/sg13g2_epric_tt.lib: SAMPLE_CELLS from the whole library (build/library)
#   make report     reports/char_tt.md + .json (vs the kit's shipped tables)
#   make test       the test suite (what CI runs)
CORNER ?= tt
CELLS  ?= sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_2 sg13g2_a21oi_1 sg13g2_o21ai_1 sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_buf_8
OUT    ?= build/lib
NPROC  := $(shell python3 -c 'import os; print(len(os.sched_getaffinity(0)))')
MAKEFLAGS += -j$(NPROC)
EPRIC  ?= epric
comma  := ,
empty  :=
space  := $(empty) $(empty)

PERCELL := $(foreach c,$(CELLS),$(OUT)/$(CORNER)/$(c).lib)
MERGED  := $(OUT)/sg13g2_epric_$(CORNER).lib

.PHONY: lib sample report test bench FORCE
lib: $(MERGED)

# epric itself decides whether a cell is up to date (cache key: netlist, decks, grid, corner, V, T),
# so the rules always ask it.  All cells go through one ngspice pool (one worker per usable CPU):
# mux2_1 alone has 6x the points of inv_1, so one pool balances far better than one make job
# per cell.  A single cell: `make build/lib/tt/sg13g2_inv_1.lib`.
$(OUT)/$(CORNER)/%.lib: FORCE
	$(EPRIC) char --cells $* --corner $(CORNER) --out $(OUT)

$(OUT)/$(CORNER)/.all: FORCE
	$(EPRIC) char --cells $(subst $(space),$(comma),$(CELLS)) --corner $(CORNER) --out $(OUT)

$(MERGED): $(OUT)/$(CORNER)/.all
	$(EPRIC) merge --cells $(subst $(space),$(comma),$(CELLS)) --corner $(CORNER) --out $(OUT)

# the committed sample: a representative subset of the whole library (make library first);
# extend by adding cells to SAMPLE_CELLS (power and sequential cells come with their issues)
SAMPLE_CELLS ?= sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_2 sg13g2_a21oi_1 sg13g2_o21ai_1 sg13g2_mux2_1 \
  sg13g2_xor2_1 sg13g2_buf_8 sg13g2_mux4_1 sg13g2_a221oi_1 sg13g2_nand2b_1 sg13g2_dlygate4sd3_1 \
  sg13g2_ebufn_2 sg13g2_einvn_2 sg13g2_tiehi sg13g2_fill_1
sample:
	$(EPRIC) char --cells $(subst $(space),$(comma),$(SAMPLE_CELLS)) --corner $(CORNER) --out $(LIBOUT)
	$(EPRIC) merge --cells $(subst $(space),$(comma),$(SAMPLE_CELLS)) --corner $(CORNER) --out $(LIBOUT) \
	  --dest samples/sg13g2_epric_$(CORNER).lib

report: lib
	$(EPRIC) report --lib $(MERGED) --corner $(CORNER)

bench:
	python3 scripts/bench_char.py --max-ms 150 --report reports/bench_tt.md

# the arc decks' time step against a 0.25 ps / reltol 1e-5 reference, 78 points of the eight cells
.PHONY: step-reference bench-library
step-reference:
	$(EPRIC) step-reference --cells $(subst $(space),$(comma),$(CELLS)) --corner $(CORNER)

# ---- the whole library (issue 15): every kit cell at one PVT (CORNER=...) or at every PVT, one pool.
# Kinds as char/kinds.py tells them from the netlist; add `sequential` here when those cells land
# (`epric char --cells all` refuses a kind that has no plan yet, naming the cell).
LIBRARY_CELLS ?= combinational,three_state,tie,keeper,antenna,physical
LIBOUT ?= build/library
.PHONY: library library-corners
library:
	$(EPRIC) char --cells $(LIBRARY_CELLS) --corner $(CORNER) --out $(LIBOUT) --merge

library-corners:
	$(EPRIC) char --cells $(LIBRARY_CELLS) --corner $(subst $(space),$(comma),$(PVTS)) --out $(LIBOUT) --merge

# the same cells from Magic-extracted netlists (tt; coupling + ground C), reported beside at tt
LIBEXT ?= build/library_ext
.PHONY: library-extracted library-report
library-extracted:
	$(EPRIC) char --cells $(LIBRARY_CELLS) --corner tt --netlist extracted --out $(LIBEXT) --merge

library-report:
	$(EPRIC) library-report --lib $(LIBOUT)/sg13g2_epric_$(CORNER).lib --corner $(CORNER) \
	  --md reports/library_$(CORNER).md --json reports/library_$(CORNER).json \
	  $(if $(filter tt,$(CORNER)),$(if $(wildcard $(LIBEXT)/sg13g2_epric_tt.lib),--extracted-lib $(LIBEXT)/sg13g2_epric_tt.lib))

# every PVT's report (sf/fs: held-out only, the kit ships no file for them)
.PHONY: library-reports library-all
library-reports:
	set -e; for p in $(PVTS); do $(MAKE) --no-print-directory library-report CORNER=$$p; done

# the whole library in one command, one step after the other (each step is one ngspice pool):
# every PVT, the extracted netlists at tt, every report, the random chains at tt, the sample
library-all:
	$(MAKE) --no-print-directory library-corners
	$(MAKE) --no-print-directory library-extracted
	$(MAKE) --no-print-directory library-reports
	$(MAKE) --no-print-directory chains CORNER=tt
	$(MAKE) --no-print-directory sample CORNER=tt

# random whole paths through the library's cells, OpenSTA vs ngspice, the kit's Liberty beside
.PHONY: chains
chains:
	$(EPRIC) chains --lib $(LIBOUT)/sg13g2_epric_$(CORNER).lib --corner $(CORNER) \
	  --md reports/chains_$(CORNER).md --json reports/chains_$(CORNER).json

# the whole combinational set (52 cells incl. mux4_1 and the delay cells) from scratch at one PVT
bench-library:
	python3 scripts/bench_char.py --cells combinational --corner $(CORNER) --report reports/bench_library_$(CORNER).md

test:
	python3 -m pytest -q tests

FORCE:

.PHONY: accuracy
accuracy: lib
	$(EPRIC) validate --lib $(MERGED) --per-cell $(OUT)/$(CORNER) --corner $(CORNER)

.PHONY: ring-report
ring-report:
	$(EPRIC) ring --stages 11 --cell sg13g2_inv_1 --load all --wire met2:150um,met2:10um --out build/ring --report reports/ring_tt.md

.PHONY: dcalc-report sdf-report
# rings (reports/dcalc_tt.md), the branched nets of tests/cases (dcalc_nets_tt.md) and the driver
# model played back in ngspice (dcalc_playback_tt.md)
dcalc-report: lib
	$(EPRIC) dcalc-report --md reports/dcalc_tt.md --lib $(MERGED)

# SDF of every ring at met2:150um (Icarus replay beside ngspice) and of the branched nets
SDF_RINGS ?= std npass ppass nrich prich moscap tgate
sdf-report: lib
	$(EPRIC) ring --load $(subst $(space),$(comma),$(SDF_RINGS)) --wire met2:150um --out build/sdf/rings --no-sim
	for r in $(SDF_RINGS); do d=build/sdf/rings/ring_$${r}_met2_150um; \
	  $(EPRIC) sdf $$d.v --deck $$d.sp -o $$d.sdf --report reports/sdf_ring_$${r}_met2_150um.md || exit 1; done
	$(EPRIC) sdf tests/cases/branch_nets.v --lib $(MERGED) -o build/sdf/branch_nets.sdf --report reports/sdf_branch_nets.md

.PHONY: monitor-report fixtures
monitor-report:
	$(EPRIC) monitor-report --md reports/monitor_tt.md

# the cornerMOSlv corner named from ring frequencies (issue 18); uses the nine-ring sensitivity file
# of monitor-report (build/monitor/sens_tt.json), computing it if missing
.PHONY: corner-report
corner-report:
	$(EPRIC) corner-report --md reports/corner_estimate.md

# the paper's Tables 1 and 2, copied (never retyped) into tests/fixtures
fixtures:
	bash scripts/paper_tables.sh

# ---- corners and PVTs (issue 8).  One epric process runs every (cell, PVT) on one ngspice pool
# (best balance: mux2_1 alone has 6x the points of inv_1); per-cell files per PVT under
# build/lib/<pvt>/, merged library build/lib/sg13g2_epric_<pvt>.lib.
PVTS   ?= tt tt_1p50V_25C ss ss_1p35V_125C ff ff_1p65V_m40C sf fs
.PHONY: corners corners-report check-corners extracted
corners:
	$(EPRIC) char --cells $(subst $(space),$(comma),$(CELLS)) --corner $(subst $(space),$(comma),$(PVTS)) --out $(OUT) --merge

corners-report: corners extracted
	$(EPRIC) corners-report --corners $(subst $(space),$(comma),$(PVTS)) --cells $(subst $(space),$(comma),$(CELLS)) --lib-dir $(OUT) \
	  --extracted-lib build/lib_ext/sg13g2_epric_tt.lib

# the eight cells from Magic-extracted netlists (coupling + ground C), tt
.PHONY: extracted
extracted:
	$(EPRIC) char --cells $(subst $(space),$(comma),$(CELLS)) --corner tt --netlist extracted --out build/lib_ext --merge

# held-out points, whole path and planted faults at every PVT (each run uses the whole pool)
check-corners: corners
	set -e; for p in $(PVTS); do \
	  $(EPRIC) validate --corner $$p --lib $(OUT)/sg13g2_epric_$$p.lib --per-cell $(OUT)/$$p \
	    --md reports/accuracy_$$p.md --json build/accuracy_$$p.json; done

# ---- CharLib as a peer (issue 7; not in CI: ~12 min on 8 cores).  CharLib 1.0.0 and PySpice 1.5
# from PyPI in their own venv under build/peer, with our three small patches (peer/patches, see
# README "CharLib peer") applied at install time.  make peer -> build/peer/sg13g2_charlib_tt.lib,
# build/peer/epric/sg13g2_epric_tt.lib (same cells, rerun with --force for the wall time),
# build/peer/run_tt.json; make peer-report -> reports/peer_tt.md + PNGs.
PEER_VENV := build/peer/venv
.PHONY: peer peer-install peer-report
peer-install: $(PEER_VENV)/.patched
$(PEER_VENV)/.patched: peer/patches/*.patch
	rm -rf $(PEER_VENV)
	python3 -m venv $(PEER_VENV)
	$(PEER_VENV)/bin/pip install -q charlib==1.0.0 pyspice==1.5
	site=$$($(PEER_VENV)/bin/python -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])'); \
	for p in peer/patches/*.patch; do patch -p1 -d $$site < $$p || exit 1; done
	touch $@

peer: peer-install
	$(EPRIC) peer --cells $(subst $(space),$(comma),$(CELLS)) --corner $(CORNER) --venv $(PEER_VENV)

peer-report:
	$(EPRIC) peer-report --corner $(CORNER) --md reports/peer_$(CORNER).md

# ---- release gate (issue 21): no release while UNMET.md holds a row.
#   make release VERSION=x.y.z   bumps pyproject, tags, writes CHANGELOG from the reports
.PHONY: release release-check
release-check:
	@ids=$$(grep -oE '^\| [a-z0-9][a-z0-9-]* \|' UNMET.md | tr -d '| ' | grep -vx id | paste -sd, -); \
	if [ -n "$$ids" ]; then echo "release refused: UNMET.md holds unmet figures: $$ids"; exit 1; fi

release: release-check
	@test -n "$(VERSION)" || { echo "release: give VERSION=x.y.z"; exit 1; }
	sed -i 's/^version = ".*"/version = "$(VERSION)"/' pyproject.toml
	{ echo "## $(VERSION)"; for f in reports/*.md; do echo "- $$f: $$(sed -n 3p $$f | cut -c1-160)"; done; echo; cat CHANGELOG.md 2>/dev/null; } > CHANGELOG.md.tmp && mv CHANGELOG.md.tmp CHANGELOG.md
	git add pyproject.toml CHANGELOG.md && git commit -m "release $(VERSION)" && git tag v$(VERSION)

# ---- power (issue 17): internal_power and leakage come with every `epric char` run (the arc decks'
# own transients, input-energy and leakage decks), so `make library` / `make library-corners` build
# them for the whole library at every PVT.  power-report: vs the kit per family, held-out energy and
# leakage against independent decks, planted faults, and the whole-design energy of adder4 (OpenSTA
# report_power with read_vcd of an Icarus run vs ngspice, the kit's Liberty beside).
#   make power-report CORNER=tt                 the whole library (make library first)
#   make power-sample; make power-reports       the power sample at every PVT of PVTS
# POWER_LIB: folder of sg13g2_epric_<pvt>.lib; POWER_HELDOUT: cells given held-out points.
POWER_CELLS := $(subst $(space),$(comma),$(CELLS)),sg13g2_ebufn_2,sg13g2_nand2b_1,sg13g2_einvn_2,sg13g2_tiehi,sg13g2_sighold,sg13g2_antennanp,sg13g2_decap_4,sg13g2_fill_1,sg13g2_dfrbpq_1,sg13g2_dlhq_1
POWER_LIB ?= $(LIBOUT)
POWER_HELDOUT ?= $(POWER_CELLS)
.PHONY: power-report power-reports power-sample design-energy
design-energy:
	$(EPRIC) design-energy --lib $(POWER_LIB)/sg13g2_epric_$(CORNER).lib --corner $(CORNER) \
	  --json reports/power_design_$(CORNER).json

power-report: design-energy
	$(EPRIC) power-report --lib $(POWER_LIB)/sg13g2_epric_$(CORNER).lib --corner $(CORNER) \
	  --heldout-cells $(POWER_HELDOUT) --design-json reports/power_design_$(CORNER).json \
	  --md reports/power_$(CORNER).md --json build/power_$(CORNER).json

power-sample:
	$(EPRIC) char --cells $(POWER_CELLS) --corner $(subst $(space),$(comma),$(PVTS)) --out build/power_sample --merge

power-reports:
	set -e; for p in $(PVTS); do $(MAKE) --no-print-directory power-report CORNER=$$p POWER_LIB=build/power_sample; done

# ---- variation (issue 22): sensitivity tables, LVF from the kit's mismatch model, the POCV chain
# check and the global model against the monitor.  sens-lib: the eight cells at tt and +-10 mV /
# +-1 nm (shift hooks), checked against +-30 mV / +-3 nm; step study on three cells.
# lvf: Monte Carlo (200 samples) at 16 grid points of every arc state + 3 held-out points.
# variation-report: both, the whole-grid subset study on inv_1, the 10-stage chains' Monte Carlo
# against OpenSTA POCV, 100 global draws of chain and rings -> reports/variation_tt.md (+ .png, .json).
.PHONY: sens-lib lvf variation-report
sens-lib:
	$(EPRIC) sens-lib --cells $(subst $(space),$(comma),$(CELLS)) --corner $(CORNER) --out $(OUT) \
	  --check 30,3 --step-study 2.5,5,20 --step-cells sg13g2_inv_1,sg13g2_nand2_1,sg13g2_xor2_1 --md reports/sens_$(CORNER).md

lvf:
	$(EPRIC) lvf --cells $(subst $(space),$(comma),$(CELLS)) --corner $(CORNER) --out $(OUT)

variation-report:
	$(EPRIC) variation-report --cells $(subst $(space),$(comma),$(CELLS)) --corner tt --out $(OUT) --md reports/variation_tt.md

# ---- sequential cells (issue 16): the 16 flip-flops, latches and clock gates with the eight
# combinational cells (for Yosys/OpenSTA and the pipeline), one PVT or all eight on one pool
SEQ_CELLS ?= sequential
SEQOUT    ?= build/seq
SEQ_ALL    = $(SEQ_CELLS),$(subst $(space),$(comma),$(CELLS))
.PHONY: sequential sequential-corners sequential-report sequential-criteria
sequential:
	$(EPRIC) char --cells $(SEQ_ALL) --corner $(CORNER) --out $(SEQOUT) --merge

sequential-corners:
	$(EPRIC) char --cells $(SEQ_ALL) --corner $(subst $(space),$(comma),$(PVTS)) --out $(SEQOUT) --merge

sequential-criteria:
	$(EPRIC) seq-criteria --cells sg13g2_dfrbpq_1,sg13g2_dlhq_1 --corner $(CORNER) \
	  --json reports/sequential_criteria_$(CORNER).json

sequential-report:
	$(EPRIC) sequential-report --lib $(SEQOUT)/sg13g2_epric_$(CORNER).lib --corner $(CORNER) --checks \
	  --criteria reports/sequential_criteria_$(CORNER).json \
	  --md reports/sequential_$(CORNER).md --json reports/sequential_$(CORNER).json
