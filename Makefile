# buglerx receiver: simulation, checks and sign-off

CONFIG  ?= signoff/buglerx.toml
CORNER  ?= tt
BENCH   ?= rx_weak
PYTHON  ?= python3
LOGIC   := build/logic/rx_logic.vvp build/logic/trim_bench.vvp
RTL     := rtl/trim_sar.sv

.PHONY: all logic stimulus sim bench pytest signoff test clean skew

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
	@grep -hE '^(expected|decoded|errors|power_mw|trim_code|one_margin|zero_margin)' \
	  build/signoff/buglerx.sim.rx_weak/spec/rx_weak/$(CORNER)/run.log \
	  build/signoff/buglerx.sim.rx_weak/spec/rx_weak/$(CORNER)/post.log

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

# QUAD SKEW RUN
# The trim bench again, with 5 mV in series with one quad gate of the squarer; the null code must not move.
SKEW_RUN := build/signoff/buglerx.sim.trim/spec/trim/tt
skew: logic
	signoff sim $(CONFIG) trim --corner tt --samples 0
	rm -rf build/skew && mkdir -p build/skew
	cp $(SKEW_RUN)/header.spice build/signoff/buglerx.sim.trim/spice/.spiceinit build/skew/
	sed -e '/^\.subckt squarer /a vskew quad_skew gqp 5m' \
	    -e '/^xmq1 /s/ gqp / quad_skew /' $(SKEW_RUN)/cells.spice > build/skew/cells.spice
	@grep -q '^vskew' build/skew/cells.spice && grep -q '^xmq1 .* quad_skew ' build/skew/cells.spice
	SIGNOFF_HEADER=$(CURDIR)/build/skew/header.spice SIGNOFF_NETLIST=$(CURDIR)/build/skew/cells.spice \
	  SIGNOFF_DIR=$(CURDIR)/build/skew SIGNOFF_VDD=1.2 $(PYTHON) -m benches.trim | tee build/skew/result.txt
	@echo "without skew:"; grep -E '^(null_code|trim_code)' $(SKEW_RUN)/command.log
