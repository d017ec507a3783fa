# ============================================================================
# Makefile : benches, tests and sign-off of mikip2
# ============================================================================
CORNER  ?= tt
PYTHON  ?= python3
VENV    := build/venv
SIGNOFF := signoff
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

MAIN_BENCHES  := chain iq s11 nf detector lnta_loops tia_loops startup
MIXER_BENCHES := vth_span

.PHONY: all test unit setup tools layout trim_step $(MAIN_BENCHES) $(MIXER_BENCHES)

all: iq

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
tools:
	@for tool in $(SIGNOFF) ngspice stdbuf $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT does not hold sky130A" >&2; exit 1; }

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir pytest

setup: tools $(VENV)/bin/pytest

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
$(MAIN_BENCHES): tools
	$(SIGNOFF) sim signoff/mikip2.toml $@ --corner $(CORNER) --out build/bench/$@-$(CORNER)

$(MIXER_BENCHES): tools layout
	$(SIGNOFF) sim signoff/mixer.toml $@ --corner $(CORNER) --out build/bench/$@-$(CORNER)

# Outside CI: blocker off and on at codes 0, 32 and 63, typical corner
trim_step: tools
	$(SIGNOFF) sim bench/outside_ci.toml trim_step --corner tt --out build/bench/trim_step-tt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# Both sign-off runs go ahead even when one fails, and the open items are
# printed last, so a log shows every verdict.
unit: setup
	$(VENV)/bin/pytest -q tests

test: setup layout
	@status=0; \
	$(VENV)/bin/pytest -q tests || status=1; \
	$(SIGNOFF) run signoff/mikip2.toml || status=1; \
	$(SIGNOFF) run signoff/mixer.toml || status=1; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending || status=1; \
	exit $$status
