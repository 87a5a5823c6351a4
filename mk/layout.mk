# Layout of the drawn blocks (pga_quad, pga_fvs): KLayout scripts in layout/ write build/gds/.
#
#   make layout       build/gds/NAME.gds for each layout/pga_NAME.py (the kit's PCells, straight metal by script),
#                     then layout/tie_reach.py: every point of N+ active within 20 um of a substrate tie (LU.b)
#   make layout-png   docs/plots/pga_quad_layout.png and pga_fvs_layout.png from their GDS (committed; the GDS is not)
#
# The scripts run in KLayout with the kit's technology folder, where its PCell library SG13_dev is registered.
KLAYOUT ?= klayout
KLAYOUT_TECH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/pga_*.py))

.PHONY: layout layout-png

# every script is run each time (a second each): a GDS always follows its script and the shared helpers
layout:
	@mkdir -p build/gds
	@for script in $(patsubst build/gds/%.gds,layout/%.py,$(LAYOUTS)); do \
	  echo "KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r $$script"; \
	  KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r $$script || exit 1; \
	done
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "layout: $$gds was not written"; exit 1; }; done
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd gds="$(LAYOUTS)" -r layout/tie_reach.py

layout-png: layout
	@mkdir -p docs/plots
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd gds=build/gds/pga_quad.gds -rd png=docs/plots/pga_quad_layout.png -r layout/png.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd gds=build/gds/pga_fvs.gds -rd png=docs/plots/pga_fvs_layout.png -rd upper=1 -r layout/png.py
