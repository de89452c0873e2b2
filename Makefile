# ----------------------------------------------------------------------------
# Makefile   build, simulate and sign off the biquad
# ----------------------------------------------------------------------------

PYTHON  ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG  := signoff/biquad.toml
CORNER  ?= tt
BENCH   ?= ac
SIMRUN  := build/signoff/biquad.sim

export PDK_ROOT ?= /opt/pdk
export TMPDIR   ?= /tmp

.PHONY: all deps ctrl logic layout layout-figure layout-rbank layout-figure-rbank demo sim corners crossings results datasheet unit test signoff signoff-ota signoff-rbank signoff-crossings gmid clean

.PHONY: all deps ctrl logic layout layout-figure layout-carray carray-figure signoff-carray demo sim corners crossings results datasheet unit test signoff signoff-ota signoff-crossings gmid clean

all: ctrl

# ---- Python packages that the scripts import ---------------------------------
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy matplotlib pytest

# ---- control logic ----------------------------------------------------------
ctrl: build/ctrl/ctrl.spice

build/ctrl/ctrl.spice: rtl/ctrl.sv scripts/ctrl_netlist.py
	$(PYTHON) scripts/ctrl_netlist.py

# RTL and gate-level bench and reset test, also the command of the logic bench
logic: ctrl
	bash tests/logic/run_logic.sh
# ---- place and route of the control logic -----------------------------------------
.PHONY: flow

flow:
	scripts/ctrl_flow.sh

# ---- OTA core layout ------------------------------------------------------------
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
OTA_GDS   ?= build/layout/ota.gds

$(OTA_GDS): layout/ota.tcl layout/draw.tcl
	mkdir -p $(dir $@)
	rm -f $@
	OTA_GDS=$@ $(MAGIC) layout/ota.tcl > $(dir $@)magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 20 $(dir $@)magic.log >&2; exit 1; }

# The committed picture is remade from the drawn layout, never by hand
layout-figure: $(OTA_GDS)
	$(PYTHON_EXE) scripts/plot_layout.py $(OTA_GDS) doc/figures/ota_layout.png

# ---- resistor bank layouts --------------------------------------------------------
# One script draws both cells, rbank_r (R1, R2, R3) and rbank_q (RQ)
RBANK_GDS := build/layout/rbank_r.gds build/layout/rbank_q.gds

layout-rbank: $(RBANK_GDS)

$(RBANK_GDS) &: layout/rbank.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $(RBANK_GDS)
	RBANK_DIR=build/layout $(MAGIC) layout/rbank.tcl > build/layout/rbank_magic.log 2>&1 < /dev/null
	@for gds in $(RBANK_GDS); do \
	    test -s $$gds || { tail -n 20 build/layout/rbank_magic.log >&2; exit 1; }; \
	done

layout-figure-rbank: $(RBANK_GDS)
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/rbank_r.gds doc/figures/rbank_r_layout.png --width 240

# ---- bias cell layout -------------------------------------------------------------
BIAS_GDS  ?= build/layout/bias.gds

.PHONY: layout-bias layout-bias-figure signoff-bias

layout-bias: $(BIAS_GDS)

$(BIAS_GDS): layout/bias.tcl layout/draw.tcl
	mkdir -p $(dir $@)
	rm -f $@
	BIAS_GDS=$@ $(MAGIC) layout/bias.tcl > $(dir $@)magic_bias.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 20 $(dir $@)magic_bias.log >&2; exit 1; }

layout-bias-figure: $(BIAS_GDS)
	$(PYTHON_EXE) scripts/plot_layout.py $(BIAS_GDS) doc/figures/bias_layout.png --width 500

# The drawn bias has no open items, so only PASS is accepted
signoff-bias: layout-bias
	mkdir -p build
	signoff run signoff/bias.toml 2>&1 | tee build/signoff_bias.log
	@tail -n 1 build/signoff_bias.log | grep -Eq '^SIGNOFF PASS( |$$)' || \
	    { echo "bias sign-off verdict is not PASS" >&2; exit 1; }

# ---- capacitor array pair layout --------------------------------------------------
CARRAY_GDS ?= build/layout/carray_pair.gds

layout-carray: $(CARRAY_GDS)

$(CARRAY_GDS): layout/carray.tcl layout/draw.tcl
	mkdir -p $(dir $@)
	rm -f $@
	CARRAY_GDS=$@ $(MAGIC) layout/carray.tcl > $(dir $@)carray_magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 20 $(dir $@)carray_magic.log >&2; exit 1; }

carray-figure: $(CARRAY_GDS)
	$(PYTHON_EXE) scripts/plot_layout.py $(CARRAY_GDS) doc/figures/carray_layout.png

# ---- quiet rail and gate drivers layout ------------------------------------------
GATEDRIVE_GDS ?= build/layout/gatedrive.gds

.PHONY: layout-gatedrive layout-gatedrive-figure signoff-gatedrive
layout-gatedrive: $(GATEDRIVE_GDS)

$(GATEDRIVE_GDS): layout/gatedrive.tcl layout/draw.tcl
	mkdir -p $(dir $@)
	rm -f $@
	GATEDRIVE_GDS=$@ $(MAGIC) layout/gatedrive.tcl > $(dir $@)gatedrive_magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 20 $(dir $@)gatedrive_magic.log >&2; exit 1; }

layout-gatedrive-figure: $(GATEDRIVE_GDS)
	$(PYTHON_EXE) scripts/plot_layout.py $(GATEDRIVE_GDS) doc/figures/gatedrive_layout.png

signoff-gatedrive: layout-gatedrive
	mkdir -p build
	signoff run signoff/gatedrive.toml 2>&1 | tee build/signoff_gatedrive.log
	@tail -n 1 build/signoff_gatedrive.log | grep -Eq '^SIGNOFF PASS( |$$)' || \
	    { echo "gatedrive sign-off verdict is not PASS" >&2; exit 1; }

# ---- every drawn leaf -------------------------------------------------------------
layout: $(OTA_GDS) $(RBANK_GDS) $(BIAS_GDS) $(CARRAY_GDS) $(GATEDRIVE_GDS)

# The drawn pair has no open items, so only PASS is accepted
signoff-carray: layout-carray
	mkdir -p build
	signoff run signoff/carray.toml 2>&1 | tee build/signoff_carray.log
	@tail -n 1 build/signoff_carray.log | grep -Eq '^SIGNOFF PASS( |$$)' || \
	    { echo "carray sign-off verdict is not PASS" >&2; exit 1; }

# ---- main job: the filter at tt in both modes ---------------------------------
demo: deps ctrl layout
	signoff sim $(CONFIG) ac --corner tt
	$(PYTHON) scripts/plot_bode.py $(SIMRUN).ac/spec/ac/tt build/bode_tt.png

# ---- one testbench at one corner ----------------------------------------------
sim: ctrl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

corners: ctrl layout
	for corner in tt slow fast; do \
	    signoff sim $(CONFIG) $(BENCH) --corner $$corner || exit 1; \
	done

# ---- long benches at the crossings, outside CI ----------------------------------------
# thd, stab, the wakes and the PSRR and mismatch samples at the crossings, then
# doc/crossings.rst from this run and the one of make signoff-crossings. A missed
# row here is recorded in the document, so only a run that gave no verdict fails.
# The long run takes about two hours on two cores and half an hour on eight.
CROSSINGS_CORES ?= 2
crossings: signoff-crossings
	mkdir -p build
	signoff run scripts/crossings_long.toml -j $(CROSSINGS_CORES) 2>&1 | tee build/signoff_crossings_long.log
	@tail -n 1 build/signoff_crossings_long.log | grep -Eq '^SIGNOFF (PASS|OPEN|FAIL)( |$$)' || \
	    { echo "the long crossings run gave no verdict" >&2; exit 1; }
	$(PYTHON) scripts/crossings.py

# ---- datasheet curves, outside CI ---------------------------------------------------
# Each bench runs into its own folder, so these runs leave those of make sim alone.
FIGURE_RUN := build/figures
PLOT       := $(PYTHON) scripts/plot_figures.py

.PHONY: figures
figures: deps ctrl layout
	signoff sim $(CONFIG) ac --corner tt,slow,fast -j 2 --out $(FIGURE_RUN)/ac
	signoff sim $(CONFIG) noise --corner tt -j 2 --out $(FIGURE_RUN)/noise
	signoff sim $(CONFIG) startup --corner tt --out $(FIGURE_RUN)/startup
	signoff sim scripts/figures.toml psrr_sweep --corner tt --samples 5 -j 2 --out $(FIGURE_RUN)/psrr_sweep
	$(PLOT) gain $(foreach corner,tt slow fast,$(corner)=$(FIGURE_RUN)/ac/spec/ac/$(corner)) \
	    --out doc/figures/gain_corners.png
	$(PLOT) noise $(FIGURE_RUN)/noise/spec/noise/tt --out doc/figures/noise_tt.png
	$(PLOT) psrr $(FIGURE_RUN)/psrr_sweep/spec/psrr_sweep --out doc/figures/psrr_tt.png
	$(PLOT) wake $(FIGURE_RUN)/startup/spec/startup/tt --out doc/figures/wake_tt.png

# ---- cutoff against trim code, outside CI --------------------------------------------
# The ac testbench at every code and corner, 96 runs, then the curve and the
# datasheet's table of the cutoff at every code at tt. The end codes take the
# cutoff out of its window on purpose, so the sim's verdict is not the test;
# the plot fails unless every run printed both cutoffs.
TRIM_CODES := -16,-15,-14,-13,-12,-11,-10,-9,-8,-7,-6,-5,-4,-3,-2,-1,0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

.PHONY: trim-figure
trim-figure: deps ctrl layout
	-signoff sim $(CONFIG) ac --corner tt,slow,fast --at code=$(TRIM_CODES) -j 4 --out $(FIGURE_RUN)/trim
	$(PLOT) trim $(FIGURE_RUN)/trim/spec/ac --table doc/datasheet.rst --out doc/figures/trim_codes.png

# ---- model THD against swing, outside CI -------------------------------------------
# One model run at tt gives the block parameters; the sweep then runs the
# model alone.
MODEL_RUN := build/model

.PHONY: model-thd
model-thd: deps ctrl layout
	signoff sim $(CONFIG) model --corner tt --out $(MODEL_RUN)
	$(PYTHON) model/sweep_thd.py $(MODEL_RUN)/spec/model/tt/model.json \
	    --table $(MODEL_RUN)/thd_sweep_tt.txt --plot doc/figures/thd_model_tt.png \
	    --title "Model THD from block runs, tt, full mode, 50 kHz"

# ---- datasheet tables from the last make signoff and make results --------------------
datasheet:
	$(PYTHON) scripts/datasheet_tables.py

# ---- tests that CI runs ---------------------------------------------------------
unit: deps
	$(PYTHON) -m pytest -q tests

signoff: ctrl layout
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || \
	    { echo "sign-off verdict is neither PASS nor OPEN" >&2; exit 1; }

# The untrimmed misses at the crossings stand in signoff/pending
signoff-crossings: ctrl layout
	mkdir -p build
	signoff run signoff/crossings.toml 2>&1 | tee build/signoff_crossings.log
	@tail -n 1 build/signoff_crossings.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || \
	    { echo "crossings sign-off verdict is neither PASS nor OPEN" >&2; exit 1; }

# The drawn OTA core has no open items, so only PASS is accepted
signoff-ota: layout
	mkdir -p build
	signoff run signoff/ota.toml 2>&1 | tee build/signoff_ota.log
	@tail -n 1 build/signoff_ota.log | grep -Eq '^SIGNOFF PASS( |$$)' || \
	    { echo "OTA sign-off verdict is not PASS" >&2; exit 1; }

# The drawn banks have no open items, so only PASS is accepted
signoff-rbank: layout-rbank
	mkdir -p build
	signoff run signoff/rbank.toml 2>&1 | tee build/signoff_rbank.log
	@tail -n 1 build/signoff_rbank.log | grep -Eq '^SIGNOFF PASS( |$$)' || \
	    { echo "bank sign-off verdict is not PASS" >&2; exit 1; }

test: unit signoff signoff-ota signoff-rbank signoff-bias signoff-carray signoff-gatedrive signoff-crossings

# ---- the same rows on the schematic OTA, and the worst-corner table --------------
# The table compares this run with the last make signoff, outside CI.
results: ctrl layout
	$(PYTHON) scripts/results_table.py --write-config build/schematic.toml
	signoff run build/schematic.toml --out build/signoff/schematic > build/signoff_schematic.log 2>&1 || true
	@tail -n 1 build/signoff_schematic.log
	$(PYTHON) scripts/results_table.py

# ---- gm/ID tables ------------------------------------------------------------------
gmid:
	$(PYTHON) scripts/gmid_sweep.py

clean:
	rm -rf build
