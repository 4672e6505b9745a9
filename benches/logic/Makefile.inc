# LOGIC BENCH AROUND THE MODEL
# Prints failures, cases and a miss line for each failed case on stdout.
LOGIC_BENCH_DIR ?= build/logic-bench

.PHONY: logic-bench spread

logic-bench: venv
	@$(PYTHON) model/logic_bench.py --out $(LOGIC_BENCH_DIR)

# SPREAD RUN AT ONE CORNER
SPREAD_CORNER ?= tt

spread: venv
	$(PYTHON) model/spread.py model/fits/$(SPREAD_CORNER).txt --out build/spread/$(SPREAD_CORNER)
