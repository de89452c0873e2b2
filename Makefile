# ----------------------------------------------------------------------------
# Makefile   build, simulate and sign off the biquad
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/biquad.toml
CORNER  ?= tt
BENCH   ?= ac
SIMRUN  := build/signoff/biquad.sim

export PDK_ROOT ?= /opt/pdk
export TMPDIR   ?= /tmp

.PHONY: all deps ctrl demo sim corners crossings unit test signoff gmid clean

all: ctrl

# ---- Python packages that the scripts import ---------------------------------
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy matplotlib pytest

# ---- control logic ----------------------------------------------------------
ctrl: build/ctrl/ctrl.spice

build/ctrl/ctrl.spice: rtl/ctrl.sv scripts/ctrl_netlist.py
	$(PYTHON) scripts/ctrl_netlist.py

# ---- main job: the filter at tt in both modes ---------------------------------
demo: deps ctrl
	signoff sim $(CONFIG) ac --corner tt
	$(PYTHON) scripts/plot_bode.py $(SIMRUN).ac/spec/ac/tt build/bode_tt.png

# ---- one testbench at one corner ----------------------------------------------
sim: ctrl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

corners: ctrl
	for corner in tt slow fast; do \
	    signoff sim $(CONFIG) $(BENCH) --corner $$corner || exit 1; \
	done

# ---- crossings of the corners, outside CI ------------------------------------------
# CROSSINGS_FLAGS narrows a trial run, for example --bench ac --crossing ss_hot_high
CROSSINGS_FLAGS ?=

crossings: ctrl
	$(PYTHON) scripts/crossings.py $(CROSSINGS_FLAGS)

# ---- tests that CI runs ---------------------------------------------------------
unit: deps
	$(PYTHON) -m pytest -q tests

signoff: ctrl
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || \
	    { echo "sign-off verdict is neither PASS nor OPEN" >&2; exit 1; }

test: unit signoff

# ---- gm/ID tables ------------------------------------------------------------------
gmid:
	$(PYTHON) scripts/gmid_sweep.py

clean:
	rm -rf build
