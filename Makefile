# Zarcol build
PYTHON312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12.*/bin/python3.12) $(shell command -v python3.12))
VENV := .venv
PY := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := zarcol_pfbias zarcol_pfbuf_t3_1 zarcol_pfrx_1 zarcol_pfkeep_1
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
LIBS := $(CORNERS:%=build/lib/zarcol_%.lib)
CHAR_SOURCES := $(wildcard zarcol/char/*.py)
LAYOUT_SOURCES := zarcol/__init__.py zarcol/canvas.py zarcol/cdl.py zarcol/rppd.py
KIT_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

.PHONY: all cells lef char lib char-step verilog datasheets views vddmin bufarea biasloop test pytest signoff pending template clean
.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:

all: views column8

# Python environment
$(VENV)/stamp: requirements.txt
	@test -n "$(PYTHON312)" || { echo "python3.12 not found"; exit 1; }
	$(PYTHON312) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Row template, committed with its generator
template: $(VENV)/stamp
	$(PY) tools/measure_template.py --gds $(KIT_STDCELL)/gds/sg13g2_stdcell.gds \
	  --lef $(KIT_STDCELL)/lef/sg13g2_stdcell.lef --tech-lef $(KIT_STDCELL)/lef/sg13g2_tech.lef \
	  --out spec/template.toml

# Layouts
cells: $(GDS)

build/gds/%.gds: cells/$$*/$$*.py cells/$$*/$$*.cdl spec/template.toml $(LAYOUT_SOURCES) $(VENV)/stamp
	@mkdir -p $(@D)
	$(PY) cells/$*/$*.py $@

# LEF from Magic
lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl tools/lef_write.sh tools/lef_write.tcl
	@mkdir -p $(@D) build/magic/$*
	CELL=$* GDS=$(abspath $<) OUT=$(abspath $@) tools/lef_write.sh build/magic/$*

# Netlists that signoff extracts, which the characteriser simulates
build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/zarcol.toml $*

# Characterisation at every corner, then Liberty
char: build/char/stamp

build/char/stamp: $(EXTRACTED) $(CHAR_SOURCES) signoff/zarcol.limits.toml $(VENV)/stamp
	$(PY) -m zarcol.char --jobs $(JOBS)
	touch $@

lib: $(LIBS)

# Corner points of each arc's grid against a 2.5 ps step, at the slow and fast corners
char-step: $(LIBS)
	$(PY) -m pytest -q tests/step

build/lib/zarcol_%.lib: build/char/stamp $(LEF) zarcol/liberty.py
	$(PY) -m zarcol.liberty --corners $* --lef build/lef --out build/lib

# Verilog models from the committed typical Liberty
verilog: $(VENV)/stamp
	$(PY) -m zarcol.verilog

# Datasheets from the committed views and the last full signoff run's specification table
datasheets: $(VENV)/stamp
	$(PY) -m zarcol.datasheet

views: $(LEF) $(LIBS)
	cp $(LEF) views/lef/
	cp $(LIBS) views/lib/
	$(MAKE) verilog

# Minimum-supply study, schematic level
vddmin: $(VENV)/stamp
	$(PY) studies/vddmin/vddmin.py --jobs $(JOBS)

# Buffer area sizing study on the schematic netlists, through signoff sim (reports/buffer-area.md)
bufarea: $(VENV)/stamp
	$(PY) studies/bufarea/bufarea.py --jobs 2

# Bias-loop study of the bias scheme on the schematic netlists (reports/bias-scheme.md)
biasloop: $(VENV)/stamp
	$(PY) studies/biasloop/biasloop.py --jobs 2

# Column slice: own synthesis, ORFS on ihp-sg13g2 to a routed GDS, and the zarcol_* counts of both
.PHONY: column8
FLOW_HOME ?= /opt/orfs/flow
COLUMN8 := build/column8
COLUMN8_RESULTS := $(COLUMN8)/results/ihp-sg13g2/column8/base
COLUMN8_CORES := $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)
COLUMN8_FLOW_SOURCES := block/column8/config.mk block/column8/column8.sdc $(wildcard block/column8/*.tcl) \
  $(wildcard views/lef/zarcol_*.lef views/lib/zarcol_*.lib)

column8: $(COLUMN8)/final/6_final.odb $(VENV)/stamp
	@echo "column8: zarcol_* counts in the synthesised netlist and the routed database"
	$(PY) tools/column8_counts.py --netlist $(COLUMN8)/synth/column8.v --odb $<

$(COLUMN8)/synth/column8.v: block/column8/synth.tcl $(wildcard block/column8/rtl/*.v) views/lib/zarcol_typ_1p20V_25C.lib
	@echo "column8: synthesis with block/column8/synth.tcl, log in $(@D)/yosys.log"
	@mkdir -p $(@D)
	@command -v yosys >/dev/null || { echo "column8: FAIL: yosys is not on PATH"; exit 1; }
	@COLUMN8_OUT=$@ yosys -q -l $(@D)/yosys.log -c block/column8/synth.tcl 2>/dev/null || \
	  { grep -A2 ERROR $(@D)/yosys.log; echo "column8: FAIL: synthesis stopped"; exit 1; }
	@sed -n '/Printing statistics/,/Chip area/p' $(@D)/yosys.log | grep -E "cells|sg13g2_|zarcol_|Chip area"

# ORFS starts afresh each time, because it does not track its configuration files
$(COLUMN8)/final/6_final.odb: $(COLUMN8)/synth/column8.v $(COLUMN8_FLOW_SOURCES) $(GDS)
	@echo "column8: ORFS with $(COLUMN8_CORES) cores into $(COLUMN8), log in $(COLUMN8)/flow.log"
	rm -rf $(COLUMN8)/results $(COLUMN8)/logs $(COLUMN8)/reports $(COLUMN8)/objects $(COLUMN8)/final
	@mkdir -p $(COLUMN8)/final
	@bash -o pipefail -c '$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/block/column8/config.mk WORK_HOME=$(CURDIR)/$(COLUMN8) FLOW_HOME=$(FLOW_HOME) \
	  NUM_CORES=$(COLUMN8_CORES) 2>&1 | tee $(COLUMN8)/flow.log | { grep --line-buffered -E "^Running |^Took |DRT-0199|ERROR" || true; }' || \
	  { tail -20 $(COLUMN8)/flow.log; echo "column8: FAIL: ORFS stopped"; exit 1; }
	@echo "column8: checking pin access and the detailed-route report"
	@grep -q "#stdCellPinNoAp *= 0$$" $(COLUMN8)/logs/ihp-sg13g2/column8/base/5_2_route.log || \
	  { echo "column8: FAIL: pins without access point, see $(COLUMN8)/logs/ihp-sg13g2/column8/base/5_2_route.log"; exit 1; }
	@test -f $(COLUMN8)/reports/ihp-sg13g2/column8/base/5_route_drc.rpt || { echo "column8: FAIL: no 5_route_drc.rpt"; exit 1; }
	@test ! -s $(COLUMN8)/reports/ihp-sg13g2/column8/base/5_route_drc.rpt || \
	  { echo "column8: FAIL: detailed-route violations in $(COLUMN8)/reports/ihp-sg13g2/column8/base/5_route_drc.rpt"; exit 1; }
	@echo "column8: copying the routed database, GDS and netlist to $(COLUMN8)/final"
	cp $(COLUMN8_RESULTS)/6_final.gds $(COLUMN8_RESULTS)/6_final.v $(COLUMN8)/final/
	cp $(COLUMN8_RESULTS)/6_final.odb $@

# Tests and sign-off
test: pytest signoff pending

# The 2.5 ps step check runs in the characterisation stage of CI
pytest: $(VENV)/stamp $(EXTRACTED) $(COLUMN8)/final/6_final.odb
	tools/stage.sh pytest -- $(PY) -m pytest -q tests --ignore=tests/step

signoff: $(GDS) $(LEF) $(LIBS) $(COLUMN8)/final/6_final.odb
	tools/stage.sh signoff -- signoff run signoff/zarcol.toml
	tools/stage.sh window -- signoff run signoff/window.toml
	tools/stage.sh column8-signoff -- signoff run signoff/column8.toml
	$(PY) tools/window_edges.py

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
