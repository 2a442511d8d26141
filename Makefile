# ============================================================================
# Makefile    wickbridge build, benches and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/wickbridge.toml
CORNER  ?= tt_027C_1v80
TABLES  := build/tables/nfet_01v8.csv build/tables/pfet_01v8.csv
SIZES   := build/sizes/wb_sizes.spice
COSIM   := build/rtl/wb_seq.vvp
GDS     := build/gds/wb_core.gds

.PHONY: all tables netlist rtl typ crossings layout model flow test check clean

all: netlist rtl

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

tables: $(TABLES)

$(TABLES) &: sizing/tables.py
	$(PYTHON) sizing/tables.py --out build/tables

$(SIZES): sizing/size.py $(TABLES)
	@mkdir -p $(dir $@)
	$(PYTHON) sizing/size.py --tables build/tables --out $@

netlist: $(SIZES)
	cp $(SIZES) cells/wb_sizes.spice

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------

rtl: $(COSIM)

$(COSIM): rtl/wb_seq.sv rtl/wb_seq_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s wb_seq_cosim -o $@ rtl/wb_seq_cosim.sv rtl/wb_seq.sv

# ----------------------------------------------------------------------------
# Channel at typical
# ----------------------------------------------------------------------------

typ: netlist rtl $(GDS)
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)

# ----------------------------------------------------------------------------
# Core layout
# ----------------------------------------------------------------------------

$(GDS): layout/wb_core.py layout/devices.py cells/wb_sizes.spice
	$(PYTHON) layout/wb_core.py --out $@

layout: $(GDS)
	$(SIGNOFF) run signoff/wb_core.toml

# ----------------------------------------------------------------------------
# Crossings between the corners, run once outside CI
# ----------------------------------------------------------------------------

crossings: netlist rtl
	bash benches/crossings.sh

# ----------------------------------------------------------------------------
# Parts not built yet
# ----------------------------------------------------------------------------
# These stop with an error so that nothing reads a missing part as a pass.

model flow:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: $(TABLES)
	$(PYTHON) -m pytest -q tests

check: $(SIZES) rtl $(GDS) test
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
