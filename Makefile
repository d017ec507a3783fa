# ============================================================================
# Makefile : benches, tests and sign-off of mikip2
# ============================================================================
CORNER  ?= tt
PYTHON  ?= python3
VENV    := build/venv
SIGNOFF := signoff
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

MAIN_BENCHES  := chain iq s11 nf detector lnta_loops lo_stopped tia_loops startup switches model trim im2_check code_law
MIXER_BENCHES := vth_span

.PHONY: all test unit setup tools logic_tools logic model_seeds flow layout model_if plots trim_step trim_step_seed lines lines_corners lines_spread margin tia_beat mismatch_scope attribution mixer_current loop_steps iq_p1db im2_check_corners trim_corners trim_tone chain_crossings crossings $(MAIN_BENCHES) $(MIXER_BENCHES)

all: iq

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
tools:
	@for tool in $(SIGNOFF) ngspice stdbuf $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT does not hold sky130A" >&2; exit 1; }

logic_tools:
	@for tool in iverilog vvp yosys openroad klayout; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -n "$$FLOW_HOME" && test -f "$$FLOW_HOME/Makefile" || { echo "error: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir pytest

setup: tools logic_tools $(VENV)/bin/pytest

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# The GDS is removed first, so a script that stops early leaves none behind.
layout: tools
	@command -v magic >/dev/null || { echo "error: magic is not on PATH" >&2; exit 1; }
	@mkdir -p build/layout
	@rm -f build/layout/mixer.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_layout.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s build/layout/mixer.gds || { echo "error: no GDS, see build/layout/magic.log" >&2; exit 1; }

# ----------------------------------------------------------------------------
# One bench at one corner
# ----------------------------------------------------------------------------
$(MAIN_BENCHES): tools layout
	$(SIGNOFF) sim signoff/mikip2.toml $@ --corner $(CORNER) --out build/bench/$@-$(CORNER)

$(MIXER_BENCHES): tools layout
	$(SIGNOFF) sim signoff/mixer.toml $@ --corner $(CORNER) --out build/bench/$@-$(CORNER)

# ----------------------------------------------------------------------------
# Calibration logic
# ----------------------------------------------------------------------------
logic: tools logic_tools
	$(SIGNOFF) sim signoff/mikip2.toml logic --corner tt --out build/bench/logic

# Parameter sets of the logic bench from the 20 samples of a trim run
# (TRIM_RUN=<run>/spec/trim)
model_seeds:
	@test -n "$(TRIM_RUN)" || { echo "error: set TRIM_RUN to the spec/trim folder of a trim run" >&2; exit 1; }
	$(PYTHON) tests/cases/make_model_seeds.py $(TRIM_RUN)

flow: tools logic_tools
	$(SIGNOFF) sim signoff/mikip2.toml flow --corner tt --out build/bench/flow

# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------
MODEL_CORNERS := tt ss_cold ss_hot ff_cold
MODEL_FILES   := model/lnta.sv model/mixer.sv model/tia.sv model/rx_chain.sv model/tb/model_tb.sv

$(VENV)/.matplotlib:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir matplotlib
	touch $@

# Model gain over the IF, from the parameter files of a model run
# (MODEL_RUN=<run>/spec/model)
model_if:
	@test -n "$(MODEL_RUN)" || { echo "error: set MODEL_RUN to the spec/model folder of a model run" >&2; exit 1; }
	@mkdir -p build/bench/model_if
	@for corner in $(MODEL_CORNERS); do \
	  test -f $(MODEL_RUN)/$$corner/model_params.svh || { echo "error: $(MODEL_RUN)/$$corner/model_params.svh is missing" >&2; exit 1; }; \
	  iverilog -g2012 -I $(MODEL_RUN)/$$corner -o build/bench/model_if/$$corner.vvp $(MODEL_FILES) || exit 1; \
	  vvp -n build/bench/model_if/$$corner.vvp >build/bench/model_if/$$corner.log || exit 1; \
	done

# S11_RUN from `signoff sim signoff/mikip2.toml s11` at the four corners,
# CORNERS_RUN and CROSSINGS_RUN from the sign-off runs of mikip2 and crossings,
# IM2_RUN from `make im2_check_corners`. CODE_LAW_RUN holds the code_law bench
# at the four corners and defaults to CORNERS_RUN.
CODE_LAW_RUN ?= $(CORNERS_RUN)

plots: $(VENV)/.matplotlib
	@test -n "$(S11_RUN)" && test -n "$(CORNERS_RUN)" && test -n "$(CROSSINGS_RUN)" && test -n "$(IM2_RUN)" || { echo "error: set S11_RUN, CORNERS_RUN, CROSSINGS_RUN and IM2_RUN" >&2; exit 1; }
	$(VENV)/bin/python doc/plots/make_plots.py --s11 $(S11_RUN) --model-if build/bench/model_if --corners $(CORNERS_RUN) --crossings $(CROSSINGS_RUN) --im2-corners $(IM2_RUN) --code-law $(CODE_LAW_RUN) --out doc/plots

# ----------------------------------------------------------------------------
# Outside CI
# ----------------------------------------------------------------------------
# Settled blocker line at codes 0 and 63, at -10 and -16 dBm, typical
trim_step: tools layout
	$(SIGNOFF) sim bench/outside_ci.toml trim_step --corner tt --samples 0 --out build/bench/trim_step-tt

# The same at two fixed-seed mismatch samples (signoff draws two or more)
trim_step_seed: tools layout
	$(SIGNOFF) sim bench/outside_ci.toml trim_step --corner tt --samples 2 -j 2 --out build/bench/trim_step_seed-tt

# Each chip's settled line, the transistor reference of the trim: seeds 1
# to 8 at tt, with code 32 at seeds 1 and 2, seeds 1 to 8 at ss_cold and
# ff_cold, and seeds 1 to 4 at ss_hot
lines: tools layout
	$(SIGNOFF) sim bench/outside_ci.toml lines --corner tt --samples 8 --at midseeds=2 -j 8 --out build/bench/lines-tt

lines_corners: tools layout
	$(SIGNOFF) sim bench/outside_ci.toml lines --corner ss_cold,ff_cold --samples 8 -j 8 --out build/bench/lines-cold
	$(SIGNOFF) sim bench/outside_ci.toml lines --corner ss_hot --samples 4 -j 4 --out build/bench/lines-ss_hot

# rms of the nulls about mid code at each corner, from the values.csv files
# of lines runs (LINES_VALUES="build/bench/lines-tt/spec/values.csv ...")
lines_spread:
	@test -n "$(LINES_VALUES)" || { echo "error: set LINES_VALUES to the spec/values.csv files of lines runs" >&2; exit 1; }
	$(PYTHON) bench/chain_lines.py spread $(LINES_VALUES)

# The lines' numerical margin at seeds 1 and 2 of CORNER (signoff draws two
# or more): codes 0 and 63 for 2 us after the blocker at reltol 1e-4, about
# 35 CPU-minutes a transient
margin: tools layout
	$(SIGNOFF) sim bench/outside_ci.toml margin --corner $(CORNER) --samples 2 -j 2 --out build/bench/margin-$(CORNER)

# The kit's mismatch switch in one instance's scope, at seeds 1 and 2
mismatch_scope: tools
	$(SIGNOFF) sim bench/outside_ci.toml mismatch_scope --corner tt --samples 2 -j 2 --out build/bench/mismatch_scope-tt

# Each block's share of the blocker DC at seeds 1 and 2 of CORNER
attribution: tools layout
	@test -n "$(CORNER)" || { echo "error: set CORNER" >&2; exit 1; }
	$(SIGNOFF) sim bench/outside_ci.toml attribution --corner $(CORNER) --samples 2 -j 1 --out build/bench/attribution-$(CORNER)

# The mixers' blocker DC current with the baseband held, seeds 1 and 2 of CORNER
mixer_current: tools layout
	@test -n "$(CORNER)" || { echo "error: set CORNER" >&2; exit 1; }
	$(SIGNOFF) sim bench/outside_ci.toml mixer_current --corner $(CORNER) --samples 2 -j 2 --out build/bench/mixer_current-$(CORNER)

# I TIA's own share of the blocker DC at 40, 104 and 160 MHz, seeds 1 and 2
tia_beat: tools layout
	$(SIGNOFF) sim bench/outside_ci.toml tia_beat --corner $(CORNER) --samples 2 -j 2 --out build/bench/tia_beat-$(CORNER)

# Supply step with the LO running, common-mode loops
loop_steps: tools layout
	$(SIGNOFF) sim bench/outside_ci.toml loop_steps --corner $(CORNER) --out build/bench/loop_steps-$(CORNER)

# Model IM2 against the whole chain at the other corners
im2_check_corners: tools layout
	$(SIGNOFF) sim signoff/mikip2.toml im2_check --corner ss_cold,ss_hot,ff_cold -j 6 --out build/bench/im2_check_corners

# Trim bench's 20 seeds at the corners other than typical
trim_corners: tools layout
	$(SIGNOFF) sim signoff/mikip2.toml trim --corner ss_cold,ss_hot,ff_cold -j 8 --out build/bench/trim_corners

# IIP2 of the first two seeds with the tones 6 dB lower
trim_tone: tools layout
	$(SIGNOFF) sim signoff/mikip2.toml trim --corner tt --samples 2 --at tone=-36 -j 2 --out build/bench/trim_tone36

# Whole chain at the model's P1dB input, typical
iq_p1db: tools layout
	$(SIGNOFF) sim signoff/mikip2.toml iq --corner tt --at prf=-40,-20,-18 -j 3 --out build/bench/iq_p1db

# Whole chain at the two crossings that bound the gain
chain_crossings: tools layout
	$(SIGNOFF) sim bench/outside_ci.toml chain --corner ff_hot_low,ss_cold_rlow -j 2 --out build/bench/chain_crossings

# Every short bench at every crossing, as CI runs it
crossings: tools layout
	$(SIGNOFF) run signoff/crossings.toml

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# Every sign-off run goes ahead even when one fails, and the open items are
# printed last, so a log shows every verdict.
unit: setup
	$(VENV)/bin/pytest -q tests

test: setup layout
	@status=0; \
	$(VENV)/bin/pytest -q tests || status=1; \
	$(SIGNOFF) run signoff/mikip2.toml || status=1; \
	$(SIGNOFF) run signoff/mixer.toml || status=1; \
	$(SIGNOFF) run signoff/crossings.toml || status=1; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending || status=1; \
	exit $$status
