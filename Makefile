# Drylight-Doubler
CONFIG := signoff/doubler.toml
CORNER ?= tt
JOBS ?= 2
CROSSINGS := ff_hot_low,ss_cold_bcs,ff_hot_wcs,ss_cold

.PHONY: test gds extracted steady startup sharing states blocks hold crossings slow_hot model plots lightstep signoff lock clean

# Unit tests of the project's own measurements
test:
	python3 -m pytest -q tests

# Power stage layout and its well netlist, drawn with gdstk
# (python3 -m pip install gdstk)
gds:
	python3 layout/power_stage.py build/gds/power_stage.gds

# Merged copy of Magic's extraction, which the macro's benches simulate
extracted: gds
	signoff extract -D merged= --to build/extracted/magic signoff/power_stage.toml power_stage
	python3 tools/merge_extracted.py build/extracted/magic/power_stage.spice build/extracted/power_stage_merged.spice build/gds/power_stage_inner_wells.sp

# Main job: regulation and efficiency at 400 uW, 100% light
steady: extracted
	python3 tools/main_config.py steady $(CONFIG) build/main/steady.toml
	signoff sim build/main/steady.toml steady --corner $(CORNER) -j 1 --out build/signoff/main_steady

startup: extracted
	signoff sim $(CONFIG) startup --corner $(CORNER) --at light=1.0 --samples 0 -j 1 --out build/signoff/main_startup

sharing: extracted
	signoff sim $(CONFIG) sharing --corner $(CORNER) --at light=1.0 --out build/signoff/main_sharing

# Controller from each of its 16 forced latch states, one run a state
states: extracted
	python3 tools/main_config.py states $(CONFIG) build/main/states.toml
	signoff sim build/main/states.toml controller_states --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/signoff/main_states

# Controller sequence and timing at the corners
blocks: extracted
	python3 tools/main_config.py blocks $(CONFIG) build/main/blocks.toml
	signoff sim build/main/blocks.toml controller --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/signoff/main_blocks

# EN hold through a short drop at the corners, one corner a run, since the block has no VDD
hold:
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) enable_hold --corner $$corner --samples 0 -j 1 --out build/signoff/main_hold_$$corner || exit 1; done

# Block benches at the crossings of the corner ranges, and at ss_cold
crossings: extracted
	python3 tools/main_config.py crossings $(CONFIG) build/main/crossings.toml
	signoff sim build/main/crossings.toml biasstart decap_gate sharing comparator controller --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/signoff/main_crossings
	signoff sim build/main/crossings_power_stage.toml power_stage_char --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/signoff/main_crossings_power_stage

# The whole macro at ss and 50 C: start-up and steady runs, half an hour to two and a half hours each
slow_hot: extracted
	python3 tools/main_config.py slow_hot $(CONFIG) build/main/slow_hot.toml
	signoff sim build/main/slow_hot.toml startup steady --corner ss_hot -j $(JOBS) --out build/signoff/main_slow_hot

# Real-number model at the three corners, with its block decks
model: extracted
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --at light=1.0 -j $(JOBS) --out build/signoff/main_model

# Model plots from a sign-off's output, named by RUN (python3 -m pip install matplotlib)
# STEP and STEP_RUN add the transistors' light steps of make lightstep at tt.
SPEC ?= build/signoff/doubler/spec
plots:
	python3 model/plot.py $(SPEC) --run "$(RUN)" --to doc/model $(if $(STEP),--transistor-step $(STEP) --transistor-run "$(STEP_RUN)")

# Transistor light steps at 30 uW, to hold the model's light steps against
lightstep: extracted
	signoff sim $(CONFIG) lightstep --corner tt --at light=1.0 -j 1 --out build/signoff/main_lightstep

# Whole sign-off, as CI runs it
signoff: extracted
	signoff run signoff/power_stage.toml
	signoff run $(CONFIG)

# Copy the locked limits after they change upstream
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
