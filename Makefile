# buglerx receiver: simulation, checks and sign-off

CONFIG  ?= signoff/buglerx.toml
CORNER  ?= tt
BENCH   ?= rx_weak
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LOGIC   := build/logic/rx_logic.vvp build/logic/trim_bench.vvp
RTL     := rtl/trim_sar.sv

.PHONY: all logic stimulus layout layout-plot sim bench pytest signoff test clean crossings drift offsets model-sweep plots powerup

all: logic

# LOGIC FOR THE MIXED-SIGNAL BENCHES
build/logic/%.vvp: benches/%.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

logic: $(LOGIC)

# PULSE AND CODE SOURCES (committed; regenerate after a change of benches/patterns.py)
stimulus:
	$(PYTHON) -m benches.stimulus

# DRAWN CORE
# Rebuilt every time, so a changed script never leaves an old GDS behind. The drawn core loses the
# estimated wire loads (cparasitic) of its schematics, so LVS compares against a copy without them.
CORE_SCHEMATICS := spice/core.spice spice/squarer.spice spice/integrator.spice

layout:
	@mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/core.py
	sed '/ cparasitic /d' $(CORE_SCHEMATICS) > build/layout/core.spice

layout-plot: layout
	klayout -zz -r layout/plot.py

# TRIM LOGIC THROUGH THE STOCK FLOW
.PHONY: flow
flow:
	flow/run.sh

# WHOLE RECEIVER AT ONE CORNER
sim: logic
	signoff sim $(CONFIG) rx_weak --corner $(CORNER) --samples 0
	@grep -hE '^(expected|decoded|errors|power_mw|trim_code|one_margin|zero_margin)' \
	  build/signoff/buglerx.sim.rx_weak/spec/rx_weak/$(CORNER)/run.log \
	  build/signoff/buglerx.sim.rx_weak/spec/rx_weak/$(CORNER)/post.log

bench: logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CHECKS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

test: pytest signoff
	@echo "pending rows (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build

# CROSSING RUNS
# Each block's shortest bench once at the crossings of the specification's ranges, outside CI; the results
# are kept in doc/design_notes.rst.
CROSSINGS := cross_slow_cold_high cross_fast_hot_low cross_fast_mos_slow_passives cross_slow_mos_fast_passives
CROSS_BENCHES := lna squarer ota_loop phase core_windows
crossings: logic
	@for corner in $(CROSSINGS); do for bench in $(CROSS_BENCHES); do \
	  echo "== $$bench $$corner"; signoff sim benches/offline.toml $$bench --corner $$corner --samples 0 \
	  | grep -E "^(row|$$bench)"; done; done

# MODEL RECORDS
# The model bench at one corner, then a fine amplitude sweep and counted bit errors from its block runs, outside
# CI; the results are kept in doc/design_notes.rst.
model-sweep:
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model_sweep
	$(PYTHON) -m benches.model_sweep build/model_sweep/spec/model/$(CORNER)

# DATASHEET PLOTS
# From the run folders of one whole signoff run (RUN holds buglerx/ and core/), named by LABEL; needs matplotlib.
RUN   ?= build/signoff
LABEL ?= signoff run
plots:
	$(PYTHON) -m model.plots $(RUN) "$(LABEL)"

# DRIFT RUNS
# Ten mismatch samples trimmed at 27 C and 1.2 V, each decoded at -40 and 85 C at both supply limits, outside CI.
drift: logic
	signoff sim benches/offline.toml drift --corner tt --samples 10

# POWER-UP RUNS
# The receiver from VDD at zero at slow_cold, RST_N released after each wait of benches/patterns.py, against a
# settled start with the same trimmed code, outside CI.
powerup: logic
	signoff sim benches/offline.toml powerup --corner slow_cold --samples 0

# SQUARER NULL RUNS
# The null against a bench offset half-way between two codes at tt and slow_hot, and a part forced to the
# squarer code next to its own at tt, outside CI.
offsets: logic
	signoff sim benches/offline.toml offsets --corner tt --samples 0 --out build/offsets/tt
	signoff sim benches/offline.toml offsets --corner slow_hot --samples 0 --out build/offsets/slow_hot
