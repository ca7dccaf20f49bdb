CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all layout plot channel sim model test bench-tests signoff pending case-summing crossings clean

all: test

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# conveyor layout and its netlist for simulation, from layout/ddcc.tcl and the schematic
layout:
	@test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }
	@rm -rf build/layout && mkdir -p build
	$(MAGIC) layout/ddcc.tcl > build/magic-layout.log 2>&1 || { tail -20 build/magic-layout.log; exit 1; }
	@grep -q "Error" build/magic-layout.log && { grep -m5 "Error" build/magic-layout.log; exit 1; } || true
	@test -s build/layout/ddcc.gds && test -s build/layout/ddcc.spice || { tail -20 build/magic-layout.log; echo "the layout script wrote no layout"; exit 1; }

# the small picture of the layout in the docs
plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/ddcc.gds doc/ddcc_layout.png

# main job: the whole channel from power-up at one corner
channel:
	signoff sim signoff/channel.toml channel --corner $(CORNER)

# one bench while designing: make sim BENCH=gain CORNER=ss_cold
sim:
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER)

# the real-number model alone in Icarus, with the typical parameters of model/channel_params.svh
model:
	@mkdir -p build/model
	iverilog -g2012 -I model -o build/model/channel.vvp model/channel.sv model/channel_tb.sv
	vvp -n build/model/channel.vvp +test=sine +amplitude=0.12 +output=build/model/sine.txt
	vvp -n build/model/channel.vvp +test=step +amplitude=2e-3 +settle=20000 +record=10000 +every=1 \
	  +output=build/model/step.txt

test: layout bench-tests signoff pending

bench-tests:
	python3 tests/run_bench_tests.py
	python3 tests/test_model.py

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# the reviewed plan's summing conveyor, driven as the filter would at 50 kHz
case-summing:
	signoff sim tests/cases/summing_conveyor.toml summing --corner tt

# shortest bench of each block at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := gm_cm gain filter startup stability
crossings:
	@mkdir -p build/crossings
	@status=0; \
	for corner in ss_cold_rc_low ff_hot_low_supply; do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	    grep -E '^(row|[a-z_]+ [a-z_]+:)' build/crossings/$$bench.$$corner.log || { echo "$$bench $$corner: no figures"; status=1; }; \
	  done; \
	done; \
	signoff sim bench/crossings.toml thd --corner ss_hot_low_supply --samples 0 > build/crossings/thd.ss_hot_low_supply.log 2>&1 || status=1; \
	grep -E '^(row|thd )' build/crossings/thd.ss_hot_low_supply.log || { echo "thd ss_hot_low_supply: no figures"; status=1; }; \
	for corner in sf_cold sf_hot fs_cold fs_hot; do \
	  signoff sim bench/crossings.toml gm_cm --corner $$corner > build/crossings/gm_cm.$$corner.log 2>&1 || status=1; \
	  grep -E '^(row|gm_cm )' build/crossings/gm_cm.$$corner.log || { echo "gm_cm $$corner: no figures"; status=1; }; \
	done; \
	exit $$status

clean:
	rm -rf build
