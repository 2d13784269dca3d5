# epric: per-cell Liberty from ngspice, merged into one library.
#   make lib        eight cells at tt -> build/lib/sg13g2_epric_tt.lib   (make -j is fine)
#   make sample     refresh samples/sg13g2_epric_tt.lib from build/
#   make report     reports/char_tt.md + .json (vs the kit's shipped tables)
#   make test       the test suite (what CI runs)
CORNER ?= tt
CELLS  ?= sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_2 sg13g2_a21oi_1 sg13g2_o21ai_1 sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_buf_8
OUT    ?= build/lib
NPROC  := $(shell python3 -c 'import os; print(os.cpu_count() or 1)')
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
# so the rules always ask it.  All cells go through one ngspice pool (os.cpu_count() workers):
# mux2_1 alone has 6x the points of inv_1, so one pool balances far better than one make job
# per cell.  A single cell: `make build/lib/tt/sg13g2_inv_1.lib`.
$(OUT)/$(CORNER)/%.lib: FORCE
	$(EPRIC) char --cells $* --corner $(CORNER) --out $(OUT)

$(OUT)/$(CORNER)/.all: FORCE
	$(EPRIC) char --cells $(subst $(space),$(comma),$(CELLS)) --corner $(CORNER) --out $(OUT)

$(MERGED): $(OUT)/$(CORNER)/.all
	$(EPRIC) merge --cells $(subst $(space),$(comma),$(CELLS)) --corner $(CORNER) --out $(OUT)

sample: lib
	cp $(MERGED) samples/sg13g2_epric_$(CORNER).lib

report: lib
	$(EPRIC) report --lib $(MERGED) --corner $(CORNER)

bench:
	python3 scripts/bench_char.py

test:
	python3 -m pytest -q tests

FORCE:

.PHONY: accuracy
accuracy: lib
	$(EPRIC) validate --lib $(MERGED) --per-cell $(OUT)/$(CORNER) --corner $(CORNER)

.PHONY: ring-report
ring-report:
	$(EPRIC) ring --stages 11 --cell sg13g2_inv_1 --load all --wire met2:150um,met2:10um --out build/ring --report reports/ring_tt.md

.PHONY: dcalc-report
dcalc-report:
	$(EPRIC) dcalc-report --md reports/dcalc_tt.md
