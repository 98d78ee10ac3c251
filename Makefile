# annex-tile

PYTHON ?= python3
CORNER ?= tt
BUILD := build

.PHONY: all loop ring test check swaps timing clean

# main job: the loop run at the typical corner, its figures and its plot
all: loop

loop:
	@mkdir -p $(BUILD) doc/plots
	ANNEX_RUN=$(BUILD)/loop-$(CORNER) $(PYTHON) benches/pll.py loop --corner $(CORNER) \
	  --plot doc/plots/lock_transient_$(CORNER).png | tee $(BUILD)/loop_$(CORNER).txt

ring:
	@mkdir -p $(BUILD)
	ANNEX_RUN=$(BUILD)/ring-$(CORNER) $(PYTHON) benches/ring.py --corner $(CORNER) | tee $(BUILD)/ring_$(CORNER).txt

test:
	$(PYTHON) -m pytest -q tests

check: test
	signoff run signoff/annex_tile.toml

# blocks swapped from stand-ins to transistors one at a time, each a whole loop run
swaps:
	@mkdir -p $(BUILD)
	$(PYTHON) benches/swaps.py --corner $(CORNER) | tee $(BUILD)/swaps_$(CORNER).txt

clean:
	rm -rf $(BUILD)
