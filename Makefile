PYTHON := build/venv/bin/python

# Every ngspice run outside signoff reads the kit's settings that signoff's own start-up file sets.
export SPICE_USERINIT_DIR := $(CURDIR)
CORNERS := tt ss_hot ff_cold ss_cold ff_hot cold_high_rc hot_low_rc

.PHONY: all venv headers test loop signoff clean

all: venv headers cosim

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
	$(PYTHON) model/characterize.py loop --corner tt --plot doc/plots/lock_tt.png

signoff: all
	signoff run signoff/sigtide.toml

clean:
	rm -rf build
