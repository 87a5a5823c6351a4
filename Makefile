# pga -- differential programmable-gain amplifier on IHP SG13G2.
#
#   make sim      the whole amplifier at the typical corner (top bench: supply ramp, both ranges,
#                 rng toggled under signal, trim word +5), through the project's sign-off tool
#   make test     the project's own tests (measurement code, bench wiring, logic netlist and cells)
#   make logic    rtl/pga_ctrl.sv -> kit cells -> cells/pga_ctrl.spice (mk/logic.mk)
#   make signoff  every row of the specification at every corner: signoff run signoff/pga.toml
#   make runs     the design-review runs that are too long for CI (results in docs/runs/, failures too)

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

include mk/logic.mk

.PHONY: sim test signoff runs bench dr1 dr3 dr9 offset-corners dac-carry clean

sim: logic
	$(SIGNOFF) sim signoff/pga.toml top --corner tt

bench: logic
	$(SIGNOFF) sim signoff/pga.toml $(BENCH) --corner $(CORNER)

test: logic
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

signoff: logic
	$(SIGNOFF) run signoff/pga.toml

# design-review runs (make targets whose results are recorded, failures too)
runs: dr1 dr3 dr9 offset-corners dac-carry

dr1:
	@mkdir -p docs/runs
	$(PYTHON) scripts/quad_thd_sweep.py > docs/runs/dr1_quad_thd.txt

dr3: logic
	@mkdir -p docs/runs
	$(PYTHON) scripts/offset_sensitivity.py > docs/runs/dr3_offset_sensitivity.txt

dr9: logic
	@mkdir -p docs/runs
	$(PYTHON) scripts/run_deck.py benches/runs/open_pins.sp --corner tt > docs/runs/dr9_open_pins.txt

offset-corners: logic
	@mkdir -p docs/runs
	$(PYTHON) scripts/offset_corners.py > docs/runs/offset_corners.txt

dac-carry:
	@mkdir -p docs/runs
	$(PYTHON) scripts/dac_carry_mismatch.py > docs/runs/dac_carry_mismatch.txt

clean:
	rm -rf build
