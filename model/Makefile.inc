# REAL-NUMBER MODEL
MODEL_SOURCES := model/sigtide_model.sv model/sigtide_model_oscillator.sv model/sigtide_model_mmd.sv \
                 model/sigtide_model_pfd_cp.sv model/sigtide_model_filter.sv model/sigtide_model_supply.sv
MODEL_DIR     ?= build/model
MODEL_PARAMS  ?= model/fits/tt.txt
FIT_RUNS      ?= build/signoff

.PHONY: model model-test model-fits

# The whole model needs sigtide_logic from rtl/.
model: $(MODEL_DIR)/sigtide_model.vvp

$(MODEL_DIR)/sigtide_model.vvp: $(MODEL_SOURCES) $(wildcard rtl/*.sv) tests/cases/model_top_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s model_top_tb -o $@ $(MODEL_SOURCES) $(wildcard rtl/*.sv) tests/cases/model_top_tb.sv

model-test: venv
	$(PYTHON) -m pytest -q tests/test_model_sv.py tests/test_oscillator_fit.py tests/test_step.py

# FITS FROM THE OSCILLATOR BENCH
# model-curves copies curves.txt from one run folder a corner (FIT_RUNS/fit_vco_<corner>, made by
# signoff sim of the vco bench with --out there) into tests/cases, and model-fits refits from those copies.
FIT_SOURCE = signoff sim signoff/sigtide.toml vco --corner $$corner --out build/signoff/fit_vco_$$corner, bank, varactor pair and compensation pair extracted, on main at 9723705

.PHONY: model-curves
model-curves:
	for corner in tt ss_hot ff_cold; do \
	    curves=$$(find $(FIT_RUNS)/fit_vco_$$corner -name curves.txt | head -n 1); \
	    test -n "$$curves" || { echo "no curves.txt under $(FIT_RUNS)/fit_vco_$$corner"; exit 1; }; \
	    cp $$curves tests/cases/oscillator_curves_$$corner.txt || exit 1; \
	done

model-fits: venv
	for corner in tt ss_hot ff_cold; do \
	    $(PYTHON) model/oscillator_fit.py tests/cases/oscillator_curves_$$corner.txt --corner $$corner \
	        --out model/fits/$$corner.txt --source "$(FIT_SOURCE)" || exit 1; \
	done
