# annex-tile

# A bench piped into tee must still fail the target when it fails.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
CORNER ?= tt
BUILD := build

.PHONY: all setup loop loop-whole loop-substitute loop-k3 ring ring-tables tuning test check swaps compare scheme wireload wireload-table flow layout-plot clean

# main job: the whole loop run at the typical corner, its figures and its plot
all: setup loop

# check the tools that the benches call, and install the Python packages if one is missing
TOOLS := ngspice iverilog verilator signoff openroad yosys
setup:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -f "$${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" || \
	  { echo "setup: the ASAP7 kit is not under $${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
	@test -f "$${FLOW_HOME:-/opt/orfs/flow}/Makefile" || { echo "setup: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest, cocotb" 2>/dev/null || \
	  $(PYTHON) -m pip install -q -r requirements.txt
	@echo "setup: tools and packages present"

loop: loop-whole

# every block as transistors through the 32 fractional and 16 integer cycles
loop-whole:
	@mkdir -p $(BUILD) doc/plots
	ANNEX_RUN=$(BUILD)/loop-$(CORNER) $(PYTHON) benches/pll.py loop --whole --corner $(CORNER) \
	  --plot doc/plots/lock_transient_$(CORNER).png | tee $(BUILD)/loop_$(CORNER).txt

# the transistor run and the settling run that sign-off runs in place of the whole run
loop-substitute:
	@mkdir -p $(BUILD)
	ANNEX_RUN=$(BUILD)/loop_substitute-$(CORNER) $(PYTHON) benches/pll.py loop --corner $(CORNER) \
	  --plot $(BUILD)/settling_transient_$(CORNER).png | tee $(BUILD)/loop_substitute_$(CORNER).txt

# channel 23 (2.875 GHz, k = 3), where the offset current pushes instead of sinking
loop-k3:
	@mkdir -p $(BUILD)
	ANNEX_RUN=$(BUILD)/loop_k3-$(CORNER) $(PYTHON) benches/pll.py loop --whole --channel 23 --corner $(CORNER) \
	  --plot $(BUILD)/lock_transient_k3_$(CORNER).png | tee $(BUILD)/loop_k3_$(CORNER).txt

ring:
	@mkdir -p $(BUILD)
	ANNEX_RUN=$(BUILD)/ring-$(CORNER) $(PYTHON) benches/ring.py --corner $(CORNER) | tee $(BUILD)/ring_$(CORNER).txt

# the other benches at one corner, as sign-off runs them
spine pump power drift:
	@mkdir -p $(BUILD)
	ANNEX_RUN=$(BUILD)/$@-$(CORNER) $(PYTHON) benches/$@.py --corner $(CORNER) | tee $(BUILD)/$@_$(CORNER).txt

margin model:
	@mkdir -p $(BUILD)
	ANNEX_RUN=$(BUILD)/$@-$(CORNER) $(PYTHON) benches/pll.py $@ --corner $(CORNER) | tee $(BUILD)/$@_$(CORNER).txt

logic:
	@mkdir -p $(BUILD)
	ANNEX_RUN=$(BUILD)/logic $(PYTHON) tb/run.py | tee $(BUILD)/logic.txt

# tuning-curve plot from the ring bench at the three corners
tuning:
	$(MAKE) ring CORNER=tt
	$(MAKE) ring CORNER=ss
	$(MAKE) ring CORNER=ff
	$(PYTHON) benches/plot_tuning.py doc/plots/tuning_curves.png tt=$(BUILD)/ring_tt.txt \
	  ss=$(BUILD)/ring_ss.txt ff=$(BUILD)/ring_ff.txt

# ring tables of the logic bench, tt process at three supply and temperature points, then ss and ff
DRIFT_POINTS := 0.700:25 0.665:105 0.735:0
ring-tables:
	@mkdir -p $(BUILD)
	for point in $(DRIFT_POINTS); do \
	  vdd=$${point%:*}; temp=$${point#*:}; name=$${vdd/0./0v}_$${temp}c; \
	  ANNEX_RUN=$(BUILD)/ring-tt-$$name $(PYTHON) benches/ring.py --corner tt --vdd $$vdd --temp $$temp \
	    --table tests/cases/ring_tt_$$name.txt | tee $(BUILD)/ring_tt_$$name.txt || exit 1; \
	done
	for corner in ss ff; do \
	  ANNEX_RUN=$(BUILD)/ring-table-$$corner $(PYTHON) benches/ring.py --corner $$corner \
	    --table tests/cases/ring_$$corner.txt | tee $(BUILD)/ring_table_$$corner.txt || exit 1; \
	done

# the logic through the stock OpenROAD flow, and the plot of its routed layout
FLOW_ODB := $(BUILD)/flow/results/asap7/annex_tile_ctrl/base/6_final.odb

flow:
	@mkdir -p $(BUILD)
	ANNEX_RUN=$(BUILD)/flow $(PYTHON) flow/run.py | tee $(BUILD)/flow.txt

$(FLOW_ODB):
	$(MAKE) flow

layout-plot: $(FLOW_ODB)
	ANNEX_RUN=$(BUILD)/flow $(PYTHON) flow/plot.py doc/plots/annex_tile_ctrl_layout.png

test:
	$(PYTHON) -m pytest -q tests

check: setup test
	signoff run signoff/annex_tile.toml

# blocks swapped from stand-ins to transistors one at a time, each a whole loop run
swaps:
	@mkdir -p $(BUILD)
	$(PYTHON) benches/swaps.py --corner $(CORNER) | tee $(BUILD)/swaps_$(CORNER).txt

# model: hybrid settling against either mode alone, and the TIMER sweep at ss
MODEL_PARAMETERS ?= tests/cases/model_nominal.json
compare:
	@mkdir -p $(BUILD)
	$(PYTHON) -m model.compare $(MODEL_PARAMETERS) | tee $(BUILD)/compare.txt

# settling schemes of the request on the three corners' parameter files from `make model`
SCHEME_FILES ?= $(foreach corner,tt ss ff,$(BUILD)/model-$(corner)/parameters_$(corner).json)
SCHEME_JOBS ?= 2
scheme:
	@mkdir -p $(BUILD)
	$(PYTHON) -m model.scheme $(SCHEME_FILES) --jobs $(SCHEME_JOBS) | tee $(BUILD)/scheme.txt

# doubled wire loads in the ring, the divider and the loads between them
# Each bench runs at tt and at the corner of its tightest row in the sign-off run before the ring
# was tripled: ss and ff for the ring (fmax and overlap at ss, fmin at ff), ss for spine, pump, model
# and loop, and tt alone for power and margin, whose rows are tightest (power) or judged only
# (margin) there. Run it serially, because margin and model start two ngspice processes each, and
# with -k, because on the first sizing of the ring no band reached 4.0 GHz at ss at a factor of 2 and
# the pump and model benches stopped there.
WIRE_LOAD ?= 2
WIRELOAD_RUNS := loop-tt loop-ss ring-tt ring-ss ring-ff spine-tt spine-ss pump-tt pump-ss \
  power-tt margin-tt model-tt model-ss
WIRELOAD := $(BUILD)/wireload

wireload: $(WIRELOAD_RUNS:%=$(WIRELOAD)/%.txt) wireload-table

# factor-1 figures from the values.csv of a whole sign-off run, such as
# make wireload-table VALUES=build/signoff/annex_tile/spec/values.csv
# VALUES has no default, so that the table never takes the values.csv of a single bench run.
wireload-table:
	@test -n "$(VALUES)" || { echo "wireload-table: give VALUES=, the values.csv of a whole sign-off run" >&2; exit 1; }
	@mkdir -p $(WIRELOAD)
	$(PYTHON) benches/wire_load_table.py $(WIRELOAD) --baseline $(VALUES) | tee $(WIRELOAD)/table.txt

$(WIRELOAD)/%.txt:
	@mkdir -p $(WIRELOAD)
	ANNEX_WIRE_LOAD=$(WIRE_LOAD) ANNEX_RUN=$(WIRELOAD)/$* \
	  $(PYTHON) $(call bench_command,$(word 1,$(subst -, ,$*))) --corner $(word 2,$(subst -, ,$*)) \
	  > $@.part 2>&1 && mv $@.part $@

bench_command = $(if $(filter loop margin model,$(1)),benches/pll.py $(1),benches/$(1).py)

clean:
	rm -rf $(BUILD)

# divider started from each of its 64 counter states at every nsel and mc, or at the nsel:mc pairs
# in DIVIDER_SETTINGS (such as 0:1,3:0)
DIVIDER_SETTINGS ?=
divider-states:
	@mkdir -p $(BUILD)
	ANNEX_RUN=$(BUILD)/divider_states-$(CORNER) $(PYTHON) benches/tspc_divider_states.py --corner $(CORNER) \
	  $(if $(DIVIDER_SETTINGS),--settings $(DIVIDER_SETTINGS)) | tee $(BUILD)/divider_states_$(CORNER).txt

# divider hold and release, twelve releases over three settings, with the watch output, at one corner
divider-release:
	@mkdir -p $(BUILD)
	ANNEX_RUN=$(BUILD)/divider_release-$(CORNER) $(PYTHON) benches/tspc_divider_states.py --release \
	  --corner $(CORNER) | tee $(BUILD)/divider_release_$(CORNER).txt

# divider ratio, mc pattern, speed and top-speed decks at one corner, each log in its own file
DIVIDER_DECKS := tspc_divider_tb tspc_divider_mc tspc_divider_speed tspc_divider_fmax
divider-decks:
	@mkdir -p $(BUILD)
	set -e; for deck in $(DIVIDER_DECKS); do \
	  ANNEX_RUN=$(BUILD)/$$deck-$(CORNER) $(PYTHON) benches/ngrun.py benches/$$deck.sp $(CORNER) \
	    > $(BUILD)/$${deck}_$(CORNER).txt; \
	  grep -E '^[a-z_0-9]+ = ' $(BUILD)/$${deck}_$(CORNER).txt; done

# mode divider path skew and detector width difference over 30 mismatch seeds
path-spread:
	@mkdir -p $(BUILD)
	ANNEX_RUN=$(BUILD)/path_spread-$(CORNER) $(PYTHON) benches/path_spread.py --corner $(CORNER) \
	  | tee $(BUILD)/path_spread_$(CORNER).txt

.PHONY: divider-states divider-release divider-decks path-spread
