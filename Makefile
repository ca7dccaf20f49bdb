CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all channel sim test signoff pending clean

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

clean:
	rm -rf build
