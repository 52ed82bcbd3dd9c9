# ============================================================================
# Makefile  alarmsense build, benches and checks
# ============================================================================
SHELL      := /bin/bash
PYTHON     ?= python3
CONFIG     := signoff/alarmsense.toml
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
RTL        := rtl/as_logic.sv
SEARCHES   := build/threshold_rise.vvp build/threshold_fall.vvp build/sensitivity.vvp
BUILT      := build/as_logic.vvp $(SEARCHES) build/as_logic.spice

.PHONY: all typ check test signoff corners mismatch envelope core core-layout logic flow model tester datasheet signoff-tables plot-data plots python-packages matplotlib clean

JOBS       ?= 4
SEED       ?= 7
SAMPLES    ?=
SETS       ?=

all: $(BUILT)

# ---- logic for the benches ---------------------------------------------------
build/as_logic.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ -s as_logic $(RTL)

# controllers of the search benches: 0 threshold rise, 1 threshold fall, 2 carrier
SEARCH_threshold_rise := 0
SEARCH_threshold_fall := 1
SEARCH_sensitivity    := 2

$(SEARCHES): build/%.vvp: bench/search_top.sv bench/threshold_ctl.sv bench/sensitivity_ctl.sv $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ -s search_top -P search_top.SEARCH=$(SEARCH_$*) $(filter %.sv,$^)

# ---- logic as kit cells, for the power bench ---------------------------------
build/as_logic.json: $(RTL)
	@mkdir -p build
	yosys -q -p "read_slang $(RTL); synth -top as_logic -flatten; \
	  dfflibmap -liberty $(KIT_LIB); abc -liberty $(KIT_LIB); \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean; write_json $@"

build/as_logic.spice: build/as_logic.json tools/netlist_spice.py
	$(PYTHON) tools/netlist_spice.py $< $(KIT_SPICE) as_logic $@

# ---- logic testbench and flow, run once ------------------------------------------------
logic:
	signoff sim $(CONFIG) logic --corner tt

flow:
	signoff sim $(CONFIG) flow --corner tt

# ---- drawn core ----------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

core-layout:
	@mkdir -p build/layout
	cd build/layout && rm -f *.mag && \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1
	@test -s build/layout/as_core.mag
	@! grep -i -E 'error|unrecognized|unknown|touch near' build/layout/magic.log

core: core-layout all
	signoff extract signoff/core.toml as_core
	signoff run signoff/core.toml -j 2
	signoff sim $(CONFIG) offset threshold -j 1

# ---- benches -----------------------------------------------------------------
typ: all core-layout
	signoff sim $(CONFIG) step --corner tt

test: python-packages
	$(PYTHON) -m pytest -q tests

signoff: all core-layout python-packages
	signoff run $(CONFIG)
	signoff run signoff/core.toml

check: test datasheet signoff

# ---- corners and crossings, outside CI ---------------------------------------------
corners: all core-layout
	$(PYTHON) tools/corners.py --config signoff/crossings.toml --jobs $(JOBS) --out doc/corners.md \
	  --leave-out "sensitivity=a stretch row, and its figure is the carrier floor of the idle flag" \
	  --leave-out "power=the power row holds at the typical corner alone, where CI runs it"

# ---- mismatch samples of the whole channel, outside CI ---------------------------
# SAMPLES replaces the count of every set, for a short run; SETS runs the named sets alone.
mismatch: all core-layout
	$(PYTHON) tools/mismatch.py --seed $(SEED) --jobs $(JOBS) $(if $(SAMPLES),--samples $(SAMPLES)) \
	  $(if $(SETS),--only $(SETS))

# ---- multi-tone signals, outside CI ------------------------------------------------
ENVELOPE_JOBS ?= 3

# The hold bench's tables are copied whether its row is met or not, and signoff's exit code stands.
envelope: all core-layout python-packages
	signoff sim signoff/envelope.toml envelope --corner tt,ss_cold,ff_hot -j $(ENVELOPE_JOBS) \
	  --out build/envelope-hold/envelope; status=$$?; \
	  $(PYTHON) tools/datasheet.py --copy-signoff build/envelope-hold --only envelope \
	    --run "make envelope (signoff sim of signoff/envelope.toml) at commit $$(git rev-parse --short HEAD), $$(date +%F)" \
	  && exit $$status
	$(PYTHON) tools/envelope_near.py --jobs $(ENVELOPE_JOBS)

# ---- model: fit at tt, both bisections, and the decision map -------------------------
model: all core-layout python-packages matplotlib
	signoff sim $(CONFIG) model --corner tt -j 1 --out build/model
	$(PYTHON) tools/decision_map.py --fit build/model/spec/model/tt/fit.json \
	  --run "signoff sim $(CONFIG) model --corner tt" --csv doc/decision_map.csv
	$(PYTHON) tools/decision_plot.py doc/decision_map.csv doc/decision_map.png

# ---- tester sequence on transistors, outside CI ------------------------------------
# STEP is tm, lo, hi, sweep or all; CORNERS lists corners with commas.
STEP         ?= all
CORNER       ?= tt
CORNERS      ?= $(CORNER)
TESTER_JOBS  ?= 3

tester: all core-layout
	$(PYTHON) tools/tester.py --step $(STEP) --corners $(CORNERS) --jobs $(TESTER_JOBS)

# ---- datasheet, from committed tables only ----------------------------------------
# signoff-tables copies the last sign-off run's tables; RUN names that run.
datasheet:
	$(PYTHON) tools/datasheet.py

signoff-tables:
	@test -n "$(RUN)" || { echo "make signoff-tables: give RUN=\"the run that made build/signoff\"" >&2; exit 2; }
	$(PYTHON) tools/datasheet.py --copy-signoff build/signoff --run "$(RUN)"

# plot-data runs ngspice; plots needs matplotlib
plot-data: all core-layout
	$(PYTHON) tools/plot_data.py

plots: matplotlib
	$(PYTHON) tools/plots.py

# Python packages that the machine image does not carry
python-packages:
	@$(PYTHON) -c "import pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

matplotlib:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

clean:
	rm -rf build
