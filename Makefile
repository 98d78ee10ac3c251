# annex-tile

# A bench piped into tee must still fail the target when it fails.
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
CORNER ?= tt
BUILD := build

.PHONY: all loop ring ring-tables tuning test check swaps compare clean

# main job: the loop run at the typical corner, its figures and its plot
all: loop

loop:
	@mkdir -p $(BUILD) doc/plots
	ANNEX_RUN=$(BUILD)/loop-$(CORNER) $(PYTHON) benches/pll.py loop --corner $(CORNER) \
	  --plot doc/plots/lock_transient_$(CORNER).png | tee $(BUILD)/loop_$(CORNER).txt

ring:
	@mkdir -p $(BUILD)
	ANNEX_RUN=$(BUILD)/ring-$(CORNER) $(PYTHON) benches/ring.py --corner $(CORNER) | tee $(BUILD)/ring_$(CORNER).txt

# the other benches at one corner, as sign-off runs them
spine pump power:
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

# ring tables of the logic bench's drift cases, tt process at three supply and temperature points
DRIFT_POINTS := 0.700:25 0.665:105 0.735:0
ring-tables:
	@mkdir -p $(BUILD)
	for point in $(DRIFT_POINTS); do \
	  vdd=$${point%:*}; temp=$${point#*:}; name=$${vdd/0./0v}_$${temp}c; \
	  ANNEX_RUN=$(BUILD)/ring-tt-$$name $(PYTHON) benches/ring.py --corner tt --vdd $$vdd --temp $$temp \
	    --table tests/cases/ring_tt_$$name.txt | tee $(BUILD)/ring_tt_$$name.txt || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

check: test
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

clean:
	rm -rf $(BUILD)
