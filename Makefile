# =============================================================================
# Makefile  build, tests and sign-off of the WADIQ port
# =============================================================================

PYTHON_BASE ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/wadiq.toml
CORNER      ?= tt_1p20V_25C
CORNERS     := tt_1p20V_25C,ss_1p14V_125C,ff_1p26V_m40C
PACKAGES    := numpy scipy matplotlib pytest cocotb==2.1.0

.PHONY: setup test channel lane lint ref_dac delaypair delaypair_extracted signoff check plots clean

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

setup: $(VENV)/.done

$(VENV)/.done:
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet $(PACKAGES)
	touch $@

# -----------------------------------------------------------------------------
# Tests and benches
# -----------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m wadiq.channel

channel: setup
	$(PYTHON) -m wadiq.channel --plots

lane: setup extracted
	signoff sim $(CONFIG) lane --corner $(CORNER)

RTL_FILES := rtl/wadiq_pkg.sv rtl/wadiq_microcode_pkg.sv \
             $(filter-out %_pkg.sv,$(wildcard rtl/*.sv))

lint:
	python3 rtl/microcode.py --check
	verilator --lint-only -Wall --top-module wadiq_port $(RTL_FILES)
	yosys -q -p 'read_slang $(RTL_FILES); hierarchy -top wadiq_port; proc; select -assert-none t:$$dlatch t:$$sr'

ref_dac: setup
	signoff sim $(CONFIG) ref_dac_dnl --corner $(CORNERS) --out build/signoff/ref_dac

# The delay-pair sweep at a 10 ps step costs 36 to 50 CPU minutes a corner,
# so it runs outside CI (two ngspice runs at a time for each corner), on the
# schematic and on the extracted layout.
delaypair: setup lvs_netlist
	signoff sim benches/delay.toml delaypair --corner $(CORNERS) --out build/signoff/delaypair -j 1

delaypair_extracted: setup extracted
	signoff sim benches/delay_extracted.toml delaypair --corner $(CORNERS) \
	    --out build/signoff/delaypair_extracted -j 1

# -----------------------------------------------------------------------------
# Sign-off
# -----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: setup extracted
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

check: test lint klayout_lvs extracted signoff

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Model parameter tables
# -----------------------------------------------------------------------------
# Each table comes from the transistor blocks at its corner, about 1.5 CPU
# minutes each. make -j3 tables runs the three corners at once.

TABLE_CORNERS := tt_1p20V_25C ss_1p14V_125C ff_1p26V_m40C
TABLES        := $(TABLE_CORNERS:%=model/tables/%.json)

.PHONY: tables $(TABLES)

tables: $(TABLES)

$(TABLES): model/tables/%.json: setup extracted
	signoff sim benches/model.toml characterise --corner $* --out build/tables/$* -j 1
	mkdir -p model/tables
	cp build/tables/$*/spec/characterise/$*/table.json $@

# -----------------------------------------------------------------------------
# Crossed corners, outside CI
# -----------------------------------------------------------------------------
# About 50 CPU minutes, two simulations at a time. The slow corner in the cold
# needs a 1 pS shunt on every node for an operating point of two decks.

CROSSED        := benches/crossed.toml
CROSSED_BLOCKS := tx_driver tx_mux tx_retimer pad_esd rx_term ref_dac rx_amp sampler \
                  clock_converter clock_buffer clock_divider delay_line phase_buffer
CROSSED_OUT    := build/crossed

.PHONY: crossed crossed_blocks crossed_lanes

crossed: crossed_blocks crossed_lanes

crossed_blocks: setup lvs_netlist
	signoff sim $(CROSSED) $(CROSSED_BLOCKS) retimer --corner ss_1p14V_m40C --samples 0 \
	    -D options=rshunt=1e12 --out $(CROSSED_OUT)/ss_cold -j 2
	signoff sim $(CROSSED) $(CROSSED_BLOCKS) retimer --corner ff_1p14V_125C --samples 0 \
	    --out $(CROSSED_OUT)/ff_hot -j 2
	signoff sim $(CROSSED) offset --corner ff_1p14V_125C --samples 30 --out $(CROSSED_OUT)/ff_hot_offset -j 2
	signoff sim $(CROSSED) $(CROSSED_BLOCKS) --corner tt_rcwcs_1p20V_25C --samples 0 --out $(CROSSED_OUT)/rcwcs -j 2
	signoff sim $(CROSSED) $(CROSSED_BLOCKS) --corner tt_rcbcs_1p20V_25C --samples 0 --out $(CROSSED_OUT)/rcbcs -j 2

crossed_lanes: setup lvs_netlist
	signoff sim $(CROSSED) crossed_lane --corner tt_tx1p14V_rx1p26V_25C --out $(CROSSED_OUT)/split_low_high -j 1
	signoff sim $(CROSSED) crossed_lane crossed_lane_receive --corner tt_tx1p26V_rx1p14V_25C \
	    --out $(CROSSED_OUT)/split_high_low -j 2

# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
# The kit's LVS reader takes MOS devices only as M lines and no inline
# comments, so it gets a copy of the schematic with both changed. Its script
# exits with 0 on a mismatch too, so the match is read from its log.

KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_GDS   := build/layout/delay_pair.gds
LAYOUT_LVS   := build/layout/klayout_lvs
LAYOUT_SPICE := build/spice/delay_pair_lvs.sp
LAYOUT_MERGED := build/layout/delay_pair_merged.spice

.PHONY: layout lvs_netlist klayout_lvs extracted layout_plot

layout:
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -rd out=$(LAYOUT_GDS) -r layout/delay_pair.py

klayout_lvs: layout lvs_netlist
	rm -rf $(LAYOUT_LVS)
	mkdir -p $(LAYOUT_LVS)
	cat $(LAYOUT_SPICE) | sed -E -e 's/[[:space:]]\$$.*//' \
	    -e '/^[xX]([^[:space:]]+[[:space:]]+){5}sg13_lv_[np]mos/s/^/M/' > $(LAYOUT_LVS)/delay_pair.cir
	python3 $(KLAYOUT_TECH)/tech/lvs/run_lvs.py --layout=$(LAYOUT_GDS) --topcell=delay_pair \
	    --netlist=$(LAYOUT_LVS)/delay_pair.cir --run_dir=$(LAYOUT_LVS)/run > $(LAYOUT_LVS)/run_lvs.log 2>&1
	grep -q "Congratulations! Netlists match." $(LAYOUT_LVS)/run/delay_pair.log
	@echo "klayout_lvs: netlists match ($(LAYOUT_LVS)/run/delay_pair.log)"

# The cell files hold devices only, the LVS reference as they stand; the
# schematic view adds the estimated wire loads of spice/delay_pair_wires.sp.
lvs_netlist:
	python3 -m wadiq.wires

# Magic keeps every finger as a device, ten times the schematic's count, so
# the netlist that the benches simulate has parallel fingers merged.
extracted: layout lvs_netlist
	signoff extract layout/extract.toml delay_pair
	python3 -m wadiq.fingers build/extracted/delay_pair.spice $(LAYOUT_MERGED)

layout_plot:
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -rd out=$(LAYOUT_GDS) -rd plot=doc/plots/delay_pair_layout.png \
	    -r layout/delay_pair.py
