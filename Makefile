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
BLOCKS  := wb_core wb_bias wb_lvlshift wb_lvlshift_ok wb_tapsel wb_clamp
GDS     := build/gds/wb_analog.gds
LEF     := build/lef/wb_analog.lef
MODEL   := build/model/wb_channel.osdi
MODELFIT = build/signoff/wickbridge.sim.model/spec/model/$(CORNER)/fit.json

.PHONY: all tables netlist rtl logic typ crossings plots datasheet layout flow model test check clean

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
# Sequencer bench and reset test
# ----------------------------------------------------------------------------

logic:
	SIGNOFF_DIR=build/logic bash benches/logic.sh

# ----------------------------------------------------------------------------
# Channel at typical
# ----------------------------------------------------------------------------

typ: netlist rtl $(GDS)
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Each block script writes its own GDS. The macro places those GDS files, so
# it is drawn again whenever a block is.

build/gds/%.gds: layout/%.py layout/devices.py layout/wb_core.py $(wildcard layout/cells.py) cells/wb_sizes.spice
	$(PYTHON) layout/$*.py --out $@

$(GDS): layout/wb_analog.py layout/devices.py $(BLOCKS:%=build/gds/%.gds) $(wildcard cells/wb_*.spice)
	$(PYTHON) layout/wb_analog.py --out $@

$(LEF): layout/lef.py layout/wb_analog.py $(GDS)
	$(PYTHON) layout/lef.py --gds $(GDS) --out $@

layout: $(GDS) $(LEF)
	@for config in $(BLOCKS) wb_analog; do \
	  $(SIGNOFF) run signoff/$$config.toml || exit 1; \
	done

# ----------------------------------------------------------------------------
# Crossings between the corners, run once outside CI
# ----------------------------------------------------------------------------

crossings: netlist rtl
	bash benches/crossings.sh

# ----------------------------------------------------------------------------
# Typical curves of the datasheet, run outside CI
# ----------------------------------------------------------------------------
# The sign-off benches write their curves into their run folders. Each runs
# here at typical and at the worst corner of its row, and plot.py draws them.

PLOTS := build/plots

plots: netlist rtl $(GDS)
	$(SIGNOFF) sim $(CONFIG) noise -j 1 --out $(PLOTS)/noise \
	  --corner tt_027C_1v80,ff_085C_1v98_rc_high
	$(SIGNOFF) sim $(CONFIG) channel -j 1 --out $(PLOTS)/channel \
	  --corner tt_027C_1v80,ss_000C_1v62
	$(SIGNOFF) sim $(CONFIG) loop -j 1 --out $(PLOTS)/loop \
	  --corner tt_027C_1v80,ss_000C_1v62_rc_low
	$(SIGNOFF) sim $(CONFIG) cmrr -j 1 --out $(PLOTS)/cmrr_nominal \
	  --corner tt_027C_1v80,ff_085C_1v98 --samples 0
	$(SIGNOFF) sim $(CONFIG) cmrr -j 1 --out $(PLOTS)/cmrr_tt_027C_1v80 \
	  --corner tt_027C_1v80 --at temp=27 --samples 3
	$(SIGNOFF) sim $(CONFIG) cmrr -j 1 --out $(PLOTS)/cmrr_ff_085C_1v98 \
	  --corner ff_085C_1v98 --at temp=85 --samples 3
	$(PYTHON) doc/plots/plot.py --runs $(PLOTS) --out doc

# ----------------------------------------------------------------------------
# Datasheet tables, from the sign-off runs left in build/signoff
# ----------------------------------------------------------------------------

datasheet:
	@test -n "$(RUN)" || { echo "make datasheet: name the sign-off run, RUN=\"...\""; exit 1; }
	$(PYTHON) doc/datasheet_tables.py --name "$(RUN)"

# ----------------------------------------------------------------------------
# Sequencer through OpenROAD
# ----------------------------------------------------------------------------

flow:
	bash flow/flow.sh build/flow

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------
# The model bench compiles its own copy at each corner; this one serves the
# long records, which run from the parameters fitted at CORNER.

$(MODEL): model/wb_channel.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

model: netlist rtl $(GDS) $(MODEL)
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)
	$(PYTHON) model/records.py --fit $(MODELFIT) --osdi $(MODEL) --out build/model
	$(PYTHON) model/plot.py --records build/model --fit $(MODELFIT) --out doc/model_transfer.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: $(TABLES)
	$(PYTHON) -m pytest -q tests

check: $(SIZES) rtl $(GDS) $(LEF) test
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
