# pga -- differential programmable-gain amplifier on IHP SG13G2.
#
#   make sim      the whole amplifier at the typical corner (top bench: supply ramp, both ranges,
#                 rng toggled under signal, trim word +5), through the project's sign-off tool, on the
#                 extraction of the drawn blocks (make layout writes their GDS first)
#   make test     the project's own tests (measurements, model bench, logic bench, flow reports, datasheet, wiring, cells)
#   make logic    rtl/pga_ctrl.sv -> kit cells -> cells/pga_ctrl.spice (mk/logic.mk)
#   make signoff  every row of the specification at every corner: signoff run signoff/pga.toml
#   make layout   build/gds/ from the KLayout scripts of the drawn blocks (mk/layout.mk)
#   make runs     the design-review runs that are too long for CI (results in docs/runs/, failures too)
#   make plots    docs/plots/*.png from the ac and top benches at tt (needs matplotlib)
#   make logic-bench  the logic's self-checking Icarus bench and power-up test (benches/logic.py)
#   make flow     pga_ctrl's mapped netlist through the kit's stock OpenROAD flow into build/flow
#   make model-records  THD against amplitude and a long two-tone spectrum from the Verilog-A model at tt
#   make datasheet  docs/datasheet.md and its plots from the last sign-off run (needs matplotlib)

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

include mk/logic.mk
include mk/layout.mk

FIVE := tt ss_cold fs_hot sf_hot ff_cold
# corner_runs DECK,CORNERS,OUT: the deck once at each corner through run_deck.py, its command line first
define corner_runs
	@mkdir -p docs/runs
	{ echo "# command: for c in $(2); do $(PYTHON) scripts/run_deck.py $(1) --corner \$$c; done"; \
	  for c in $(2); do $(PYTHON) scripts/run_deck.py $(1) --corner $$c || exit 1; done; } > $(3)
endef

.PHONY: bw-current gmloop-replica datasheet iref-open trim-extremes slow-ramp logic-bench flow model-records results-table sim test signoff runs bench dr1 dr3 dr9 dr12 dr17 fvs-alone load-alone fold-loop load-startup offset-corners dac-carry crossings extracted thd-supply plots deps clean

# Python packages the project imports (the tools themselves -- ngspice, yosys, the kit, signoff -- are the
# machine's); installed only where missing
deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q "pytest==9.2.0" "numpy==2.4.6" "matplotlib==3.11.2"

sim: deps logic layout
	$(SIGNOFF) sim signoff/pga.toml top --corner tt

bench: logic layout
	$(SIGNOFF) sim signoff/pga.toml $(BENCH) --corner $(CORNER)

test: deps logic
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

signoff: logic layout
	$(SIGNOFF) run signoff/pga.toml

# design-review runs (make targets whose results are recorded, failures too)
runs: dr1 dr3 dr9 iref-open trim-extremes slow-ramp dr12 dr17 fvs-alone load-alone fold-loop load-startup offset-corners dac-carry crossings thd-supply bw-current gmloop-replica

# a replica G_m loop on follower B's current: five corners, then twelve mismatch seeds at tt (not in the product)
gmloop-replica: logic
	$(call corner_runs,benches/runs/gmloop_replica.sp,$(FIVE),docs/runs/gmloop_replica.txt)
	for s in 1 2 3 4 5 6 7 8 9 10 11 12; do $(PYTHON) scripts/run_deck.py benches/runs/gmloop_replica.sp --corner tt --seed $$s || exit 1; done >> docs/runs/gmloop_replica.txt

# bandwidth against the followers' and the tail's current, x1 .. x2, at tt and ss_cold (schematic)
bw-current: logic
	@mkdir -p docs/runs
	{ for c in tt ss_cold; do for k in 1 1.25 1.5 2; do \
	    echo "# k = $$k"; $(PYTHON) scripts/run_deck.py benches/runs/bw_current.sp --corner $$c --param k=$$k || exit 1; \
	  done; done; } > docs/runs/bw_current.txt

dr1:
	@mkdir -p docs/runs
	$(PYTHON) scripts/quad_thd_sweep.py > docs/runs/dr1_quad_thd.txt

dr3: logic
	@mkdir -p docs/runs
	{ $(PYTHON) scripts/offset_sensitivity.py --corner ff_cold && $(PYTHON) scripts/offset_sensitivity.py --corner tt; } > docs/runs/dr3_offset_sensitivity.txt

dr9: logic
	$(call corner_runs,benches/runs/open_pins.sp,$(FIVE),docs/runs/dr9_open_pins.txt)

# bad inputs: iref open, the extreme trim words, a slow supply ramp (the open pins are dr9)
iref-open: logic
	$(call corner_runs,benches/runs/iref_open.sp,$(FIVE),docs/runs/iref_open.txt)

trim-extremes: logic
	$(call corner_runs,benches/runs/trim_extremes.sp,tt fs_hot sf_hot,docs/runs/trim_extremes.txt)

slow-ramp: logic
	$(call corner_runs,benches/runs/slow_ramp.sp,$(FIVE),docs/runs/slow_ramp.txt)

# DR-12: the range switch alone at the five corners
dr12:
	@mkdir -p docs/runs
	for c in tt ss_cold fs_hot sf_hot ff_cold; do $(PYTHON) scripts/run_deck.py benches/runs/switch_ron.sp --corner $$c || exit 1; done > docs/runs/switch_ron.txt

# DR-17: the quad alone at the cell's own Vb and tail, five corners
dr17:
	@mkdir -p docs/runs
	$(PYTHON) scripts/quad_cell_thd.py > docs/runs/dr17_quad_cell_thd.txt

# the followers alone (pga_bias + pga_fvs + the quad's gates) at the five corners and at ss, 85 C, 1.14 V
FVS_X = import sys; sys.path.insert(0, "scripts"); import run_deck, crossings; \
	c = [c for c, _ in crossings.CROSSINGS if c["name"] == "ss_hot_lo"][0]; \
	f, d = run_deck.run("benches/runs/fvs_alone.sp", c); \
	print("\# benches/runs/fvs_alone.sp at %(name)s (%(process)s, %(vdd)s V, %(temp)s C, res %(res)s, cap %(cap)s)" % c \
	+ " (schematic); run in " + d); [print("%s = %.6g" % kv) for kv in f.items()]
fvs-alone:
	@mkdir -p docs/runs
	{ echo "# pga_fvs alone: benches/runs/fvs_alone.sp, schematic (no extraction), nominal models; run $$(date -u +%F)"; \
	  echo "# cells: commit $$(git describe --always 2>/dev/null || echo unknown)$$(git status --porcelain -- cells 2>/dev/null | grep -q . && echo ' + working tree (uncommitted changes in cells/)')"; \
	  for c in tt ss_cold fs_hot sf_hot ff_cold; do \
	    echo "# command: $(PYTHON) scripts/run_deck.py benches/runs/fvs_alone.sp --corner $$c"; \
	    $(PYTHON) scripts/run_deck.py benches/runs/fvs_alone.sp --corner $$c || exit 1; done; \
	  echo "# command: $(PYTHON) -c FVS_X (this Makefile): run_deck.run of benches/runs/fvs_alone.sp at scripts/crossings.py's ss_hot_lo"; \
	  $(PYTHON) -c '$(FVS_X)' || exit 1; } > docs/runs/fvs_alone.txt

# pga_load in its environment (the quad's gates ideal), its fold-current reference loop, and its own start-up.
load-alone:
	$(call corner_runs,benches/runs/load_alone.sp,$(FIVE),docs/runs/load_alone.txt)

fold-loop:
	$(call corner_runs,benches/runs/fold_loop.sp,$(FIVE),docs/runs/fold_loop.txt)

load-startup:
	$(call corner_runs,benches/runs/load_startup.sp,ss_cold ff_cold,docs/runs/load_startup.txt)

# the drawn blocks' extracted netlists (build/extracted), for the runs outside sign-off
extracted: layout
	$(SIGNOFF) extract signoff/pga_quad.toml
	$(SIGNOFF) extract signoff/pga_fvs.toml

# the crossings of the specification's ranges that no locked corner holds, and the gain over the supply and
# temperature grid at tt, ss and ff with typical passives (schematic with the drawn blocks extracted, outside CI)
crossings: logic extracted
	@mkdir -p docs/runs
	$(PYTHON) scripts/crossings.py > docs/runs/crossings.txt

# thd bench at the fs process and 85 C (fs_hot's bcs passives) at 1.14, 1.20 and 1.26 V (schematic, outside CI)
THD_SUPPLY_X = import sys; sys.path.insert(0, "scripts"); import crossings; lim = crossings.limits(); crossings.cells_dir(); \
	cs = [dict(name="fs_85c_%dmv" % round(1000 * v), process="fs", vdd=v, temp=85, res="bcs", cap="bcs") for v in (1.14, 1.20, 1.26)]; \
	[print("%s (fs, %.2f V, 85 C, res bcs, cap bcs; run in build/runs/thd-%s): " % (c["name"], c["vdd"], c["name"]) \
	+ " ".join(crossings.verdicts(crossings.run_bench("thd", c), "thd", lim)[0]), flush=True) for c in cs]
thd-supply: logic extracted
	@mkdir -p docs/runs
	{ echo "# command: $(PYTHON) -c THD_SUPPLY_X (this Makefile): scripts/crossings.py's run_bench of benches/thd.sp at three custom corners, schematic cells with pga_quad and pga_fvs extracted, before trim"; \
	  $(PYTHON) -c '$(THD_SUPPLY_X)' || exit 1; } > docs/runs/thd_supply.txt

offset-corners: logic
	@mkdir -p docs/runs
	$(PYTHON) scripts/offset_corners.py > docs/runs/offset_corners.txt

dac-carry:
	@mkdir -p docs/runs
	$(PYTHON) scripts/dac_carry_mismatch.py > docs/runs/dac_carry_mismatch.txt

logic-bench:
	$(PYTHON) benches/logic.py

# make flow: pga_ctrl's mapped netlist through the kit's stock OpenROAD flow (flow/run.sh) into build/flow
NUM_CORES ?= 2
flow: logic
	rm -rf build/flow
	NUM_CORES=$(NUM_CORES) flow/run.sh build/flow
	$(PYTHON) benches/flow.py --read build/flow

# records from the Verilog-A model, too long for CI: the model bench at tt (its sim exits non-zero when a row
# misses; the records need only its run folder, and model_records.py fails on a missing file), then the model
# runs and a few transistor points (scripts/model_records.py)
model-records: logic layout
	-$(SIGNOFF) sim signoff/pga.toml model --corner tt
	@mkdir -p docs/runs
	$(PYTHON) scripts/model_records.py build/signoff/pga.sim.model/spec/model/tt > docs/runs/model_records.txt.tmp \
	  && mv docs/runs/model_records.txt.tmp docs/runs/model_records.txt

# docs/datasheet.md and docs/plots/ds_*.png from the last `signoff run signoff/pga.toml` (CI's run, make signoff)
# and docs/runs/model_records.txt (make model-records); scripts/datasheet.py, needs matplotlib
datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/pga

# the README's results table from the last `signoff run signoff/pga.toml` (CI's run)
results-table:
	$(PYTHON) scripts/results_table.py > docs/results_table.md.tmp && mv docs/results_table.md.tmp docs/results_table.md

# docs/plots/*.png: generated by scripts/plots.py (needs matplotlib) from the ac and top benches at tt;
# the sims exit non-zero when a row misses; the plots need only their waveforms, and plots.py fails on a missing one
plots: logic layout
	-$(SIGNOFF) sim signoff/pga.toml ac --corner tt
	-$(SIGNOFF) sim signoff/pga.toml top --corner tt
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
