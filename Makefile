CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all channel sim test bench-tests signoff pending case-summing clean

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

clean:
	rm -rf build
