# gopshare build and test

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include rtl/rtl.mk

.PHONY: all tables sim wakeup startup test check clean

all: cosim

# sizing tables, committed with their generator
tables:
	$(PYTHON) scripts/gmid_tables.py

# whole modulator at one corner, without mismatch
sim: cosim
	signoff sim signoff/gopshare.toml loop --corner $(CORNER) --samples 0

# benches too long for CI, at one corner
wakeup startup: cosim
	signoff sim benches/slow_benches.toml $@ --corner $(CORNER) --samples 0

test: cosim
	$(PYTHON) -m pytest -v tests

check: test
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

clean:
	rm -rf build
