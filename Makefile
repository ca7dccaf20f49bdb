CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all layout plot datasheet channel sim model test bench-tests signoff pending case-summing crossings clean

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

# the datasheet's curves and tables, outside CI, from the last sign-off run of the channel and
# three response runs of the extracted channel: make datasheet RUN="signoff run at commit ..."
CURVE_CORNERS := tt ss_cold ff_hot
datasheet: layout
	@test -n "$(RUN)" || { echo "name the sign-off run that build/signoff/channel holds: make datasheet RUN=..."; exit 1; }
	@test -s build/signoff/channel/spec/values.csv || { echo "no sign-off run of the channel in build/signoff/channel"; exit 1; }
	@rm -rf build/curves && mkdir -p build/curves
	@test -x build/venv/bin/python || { python3 -m venv build/venv && build/venv/bin/pip install -q matplotlib==3.10.0; }
	@set -e; for corner in $(CURVE_CORNERS); do \
	  signoff sim bench/curves.toml response --corner $$corner --samples 0 --out build/curves/response_$$corner > build/curves/response_$$corner.log; \
	done
	build/venv/bin/python bench/curves.py build/signoff/channel/spec build/curves doc "$(RUN)"
	python3 doc/datasheet.py build/signoff/channel/spec build/curves doc/datasheet.in.rst doc/datasheet.rst "$(RUN)"

# main job: the whole channel from power-up at one corner, ending in one line with its gain
channel: layout
	@signoff sim signoff/channel.toml channel --corner $(CORNER) --samples 0 | tee build/channel.log
	@sed -n 's/^row function[_a-z]*, \([a-z]*\)[a-z ]*: \([-0-9.e]*\) V\/V (\(.*\)) at \([a-z_]*\)$$/channel gain \2 V\/V at \4, \1 (\3)/p' build/channel.log | tail -n 1 | grep . || { echo "channel gain: no figure"; exit 1; }

# one bench while designing: make sim BENCH=gain CORNER=ss_cold; stability adds each loop's margin at each DC point
# (0 quiescent, 1 and 2 common mode 0.1 V and VDD - 0.1 V, 3 and 4 +60 mV and -60 mV differential)
BENCHES = $(shell python3 -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('signoff/channel.toml', 'rb'))['bench']))")
sim: layout
	@test -n "$(BENCH)" || { echo "benches: $(BENCHES); corners: tt ss_cold ff_hot"; exit 1; }
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER)
	@if [ "$(BENCH)" = stability ]; then grep 'point [0-9]: phase margin' build/signoff/channel.sim.stability/spec/stability/$(CORNER)/run.log; fi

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
	python3 tests/test_curves.py
	python3 tests/test_datasheet.py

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
	  for bench in gm_cm flatness; do \
	    signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	    grep -E "^(row|$$bench )" build/crossings/$$bench.$$corner.log || { echo "$$bench $$corner: no figures"; status=1; }; \
	  done; \
	done; \
	exit $$status

clean:
	rm -rf build
