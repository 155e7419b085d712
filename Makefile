# ---------------------------------------------------------------------------
# Makefile                 weyro builds, benches and checks
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/weyro.toml
CORNER  ?= tt

.PHONY: all deps rtl osc test trim-rate logic flow model jitter spread datasheet review crossings signoff pending check clean

all: rtl

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------

rtl: build/rtl/trim_search_cosim.vvp build/rtl/spread_cosim.vvp

build/rtl/trim_search_cosim.vvp: rtl/trim_search_cosim.sv rtl/trim_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s trim_search_cosim -o $@ $^

build/rtl/spread_cosim.vvp: rtl/spread_cosim.sv rtl/spread.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s spread_cosim -o $@ $^

build/rtl/tb_trim_rate.vvp: tests/rtl/tb_trim_rate.sv rtl/trim_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s tb_trim_rate -o $@ $^

build/rtl/tb_trim_rate_full.vvp: tests/rtl/tb_trim_rate.sv rtl/trim_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s tb_trim_rate -P tb_trim_rate.WINDOW=512 -P tb_trim_rate.TARGET=2048 -o $@ $^

# search time against oscillator rate, co-simulation and production sizes
trim-rate: build/rtl/tb_trim_rate.vvp build/rtl/tb_trim_rate_full.vvp
	vvp -n build/rtl/tb_trim_rate.vvp
	vvp -n build/rtl/tb_trim_rate_full.vvp

# trim search and spread benches, and the reset test of weyro_ctrl
logic:
	signoff sim $(CONFIG) logic
	signoff sim $(CONFIG) reset

# weyro_ctrl through the OpenROAD flow, slack at the slow and fast corners
flow:
	signoff sim $(CONFIG) flow

# ---------------------------------------------------------------------------
# Main job and tests
# ---------------------------------------------------------------------------

# whole circuit at code 32, frequency and supply current
osc: layout
	signoff sim $(CONFIG) osc --corner $(CORNER)

# error-and-noise model against the transistors, and the jitter estimate
model: layout
	signoff sim $(CONFIG) model --corner $(CORNER)

jitter: layout
	signoff sim $(CONFIG) jitter --corner $(CORNER)

spread: rtl layout
	signoff sim $(CONFIG) spread --corner $(CORNER)

# datasheet plots from the last sign-off run of the models configuration
datasheet:
	$(PYTHON) tools/plots.py --run build/signoff/weyro/spec --out doc

# Python packages that the tools and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest klayout matplotlib

test: deps trim-rate
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------------------
# Review runs, outside CI
# ---------------------------------------------------------------------------

review: trim-rate
	signoff sim $(CONFIG) cmp_delay
	signoff sim $(CONFIG) bias_op
	signoff sim $(CONFIG) bias_op --corner tt --at vdd=1.62
	for process in tt ss ff; do for passives in high low; do \
	    $(PYTHON) tools/pairing_run.py benches/bias_op.sp --process $$process \
	        --res $$passives --cap $$passives || exit 1; \
	done; done

# block benches at the corner crossings, cmp_delay, range, overlap and trimmed
# at the ten pairings, trimmed mismatch samples and the head variants, with the
# core extracted
CROSSINGS_JOBS ?= 4

# The exit status goes through a file because tee would hide a failed run.
crossings: deps layout
	signoff extract signoff/core.toml core
	mkdir -p build/crossings
	{ $(PYTHON) tools/crossings.py --jobs $(CROSSINGS_JOBS); echo $$? > build/crossings/status; } \
	    | tee build/crossings/results.txt
	@exit $$(cat build/crossings/status)

.PHONY: heads

# trimmed drift at tt with the kit's, the body's and the commented head coefficients
heads: layout
	signoff sim $(CONFIG) heads

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

PYTHON_EXE ?= python3

.PHONY: klayout-module layout layout-picture

# klayout module of the drawing script, installed where the interpreter lacks it
klayout-module:
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || \
	    $(PYTHON_EXE) -m pip install --quiet --disable-pip-version-check klayout
	@$(PYTHON_EXE) -c "import klayout.db" || \
	    { echo "layout: $(PYTHON_EXE) has no klayout module (set PYTHON_EXE)" >&2; exit 1; }

# the core's GDS, always redrawn because a planted fault edits the script
layout: klayout-module
	$(PYTHON_EXE) layout/core.py --gds build/gds/core.gds

layout-picture: layout
	$(PYTHON_EXE) layout/plot.py build/gds/core.gds doc/core_layout.png

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

signoff: rtl layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the README's test command
check: rtl test layout
	status=0; \
	for config in signoff/core.toml $(CONFIG); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
