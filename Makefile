PYTHON := build/venv/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3

# Every ngspice run outside signoff reads the kit's settings that signoff's own start-up file sets.
export SPICE_USERINIT_DIR := $(CURDIR)
CORNERS := tt ss_hot ff_cold ss_cold ff_hot cold_high_rc hot_low_rc

.PHONY: all venv headers test loop signoff datasheet clean layout layout-plots

all: venv headers cosim layout

# PYTHON ENVIRONMENT
venv: build/venv/installed
build/venv/installed: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

# CORNER HEADERS FOR BLOCK TESTBENCHES
headers: $(CORNERS:%=build/corners/%.spice)
build/corners/%.spice: benches/corner_header.sh
	@mkdir -p build/corners
	benches/corner_header.sh $* > $@

# LAYOUT
# Each layout/sigtide_*.py draws one cell with klayout.db.
LAYOUT_CELLS := $(patsubst layout/%.py,%,$(wildcard layout/sigtide_*.py))

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)
build/gds/%.gds: layout/%.py layout/sky130.py
	@mkdir -p build/gds
	$(PYTHON_EXE) $< $@

layout-plots: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_CELLS:%=build/gds/%.gds)

include rtl/Makefile.inc
include benches/behavioural.mk
include model/Makefile.inc
include benches/logic/Makefile.inc
include flow/Makefile.inc

# TESTS
test: all
	$(PYTHON) -m pytest tests -q

# LOOP BENCH AT TT
loop: all
	$(PYTHON) model/characterize.py loop --corner tt --plot build/dev/lock_tt.png

signoff: all
	signoff run signoff/sigtide.toml

# DATASHEET TABLE AND PLOTS
# Drawn from the run folders that signoff run leaves in build/signoff, so run it on every
# configuration first (as .ci/run does).
datasheet: venv
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build
