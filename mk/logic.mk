# mk/logic.mk -- map rtl/pga_ctrl.sv to IHP SG13G2 standard cells and write its
# transistor-level netlist cells/pga_ctrl.spice (included by the top Makefile).
#
#   make logic   Yosys (read_slang, synth, abc on the typical Liberty) ->
#                build/logic/pga_ctrl_mapped.v -> scripts/v2spice.py ->
#                cells/pga_ctrl.spice
#
# Drive strengths: ABC maps to the smallest cells (x1): d/db drive trim-DAC
# switch gates under 2 um, a few fF each. sel/sel_b switch the low-range
# transmission gate (16 um NMOS + 24 um PMOS, about 30 fF of gate each),
# so the cells driving those two outputs are changed from x1 to x4
# (sg13g2_inv_1 -> sg13g2_inv_4, sg13g2_buf_1 -> sg13g2_buf_4) with chtype on
# the cells whose output pin (X/Y) is sel or sel_b; a select -assert-count
# stops the build if those drivers are anything else afterwards.
# Port-to-port aliases (d[4:0] = trim[4:0], db[5] = trim[5], sel_b = rng) get
# a sg13g2_buf_1 from insbuf (a subcircuit cannot short two pins); constants
# would get sg13g2_tiehi/sg13g2_tielo from hilomap.

PDK_ROOT      ?= /opt/pdk
YOSYS         ?= yosys
PYTHON        ?= python3

LOGIC_BUILD   := build/logic
LOGIC_RTL     := rtl/pga_ctrl.sv
LOGIC_MAPPED  := $(LOGIC_BUILD)/pga_ctrl_mapped.v
LOGIC_SPICE   := cells/pga_ctrl.spice
LOGIC_LIB     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_KIT_SP  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# Kit platform's dont-use list plus the Liberty's dont_use cells (no logic function).
LOGIC_DONT_USE := sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2 \
                  sg13g2_sdfbbp_1 sg13g2_antennanp sg13g2_decap_* sg13g2_fill_*

LOGIC_PINS := trim0 trim1 trim2 trim3 trim4 trim5 rng d0 d1 d2 d3 d4 d5 \
              db0 db1 db2 db3 db4 db5 sel sel_b vdd vss

# cells driving the outputs sel and sel_b (via their X/Y output pin)
LOGIC_SEL_DRV := w:sel w:sel_b %u %ci1:+[X,Y] c:* %i

LOGIC_YS := \
  read_liberty -lib $(LOGIC_LIB); \
  read_slang $(LOGIC_RTL); \
  synth -top pga_ctrl -flatten; \
  abc -liberty $(LOGIC_LIB) $(addprefix -dont_use ,$(LOGIC_DONT_USE)); \
  opt_clean -purge; \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
  insbuf -buf sg13g2_buf_1 A X; \
  opt_clean -purge; \
  chtype -map sg13g2_inv_1 sg13g2_inv_4 -map sg13g2_buf_1 sg13g2_buf_4 $(LOGIC_SEL_DRV); \
  select -assert-count 2 $(LOGIC_SEL_DRV) t:sg13g2_inv_4 t:sg13g2_buf_4 %u %i; \
  check -assert; \
  stat -liberty $(LOGIC_LIB); \
  write_verilog -noattr -noexpr $(LOGIC_MAPPED)

.PHONY: logic
logic: $(LOGIC_SPICE)

$(LOGIC_MAPPED): $(LOGIC_RTL) mk/logic.mk
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/yosys.log -p '$(LOGIC_YS)'

$(LOGIC_SPICE): $(LOGIC_MAPPED) scripts/v2spice.py mk/logic.mk
	$(PYTHON) scripts/v2spice.py $(LOGIC_MAPPED) -o $@ --kit-spice $(LOGIC_KIT_SP) \
	  --source $(LOGIC_RTL) --expect-ports '$(LOGIC_PINS)' \
	  --note 'Sizes: ABC picks x1 cells for d/db (trim-DAC switch gates under 2 um).' \
	  --note 'sel/sel_b drivers are x4 (mk/logic.mk chtype): they switch the low-range' \
	  --note 'transmission gate, 16 um NMOS + 24 um PMOS.'
