# buglerx receiver: simulation, checks and sign-off

CONFIG  ?= signoff/buglerx.toml
CORNER  ?= tt
BENCH   ?= rx_weak
PYTHON  ?= python3
LOGIC   := build/logic/rx_logic.vvp build/logic/trim_bench.vvp
RTL     := rtl/trim_sar.sv

.PHONY: all logic stimulus sim bench pytest signoff test clean

all: logic

# LOGIC FOR THE MIXED-SIGNAL BENCHES
build/logic/%.vvp: benches/%.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

logic: $(LOGIC)

# PULSE AND CODE SOURCES (committed; regenerate after a change of benches/patterns.py)
stimulus:
	$(PYTHON) -m benches.stimulus

# WHOLE RECEIVER AT ONE CORNER
sim: logic
	signoff sim $(CONFIG) rx_weak --corner $(CORNER) --samples 0
	@grep -E '^(expected|decoded|errors|power_mw|trim_code|one_margin|zero_margin)' \
	  build/signoff/buglerx.sim.rx_weak/spec/rx_weak/$(CORNER)/run.log

bench: logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CHECKS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

test: pytest signoff
	@echo "pending rows (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build
