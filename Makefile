CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all channel sim test bench-tests signoff pending case-summing crossings clean

all: test

# main job: the whole channel from power-up at one corner
channel:
	signoff sim signoff/channel.toml channel --corner $(CORNER)

# one bench while designing: make sim BENCH=gain CORNER=ss_cold
sim:
	signoff sim signoff/channel.toml $(BENCH) --corner $(CORNER)

test: bench-tests signoff pending

bench-tests:
	python3 tests/run_bench_tests.py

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
	for corner in sf_cold sf_hot fs_cold fs_hot; do \
	  signoff sim bench/crossings.toml gm_cm --corner $$corner > build/crossings/gm_cm.$$corner.log 2>&1 || status=1; \
	  grep -E '^(row|gm_cm )' build/crossings/gm_cm.$$corner.log || { echo "gm_cm $$corner: no figures"; status=1; }; \
	done; \
	exit $$status

clean:
	rm -rf build
