# gopshare build and test

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CROSSED := ss_cold_hv ff_cold ff_hot_lv ss_cold_bcs ff_hot_wcs
PROGRESS := build/loop_progress.txt

include rtl/rtl.mk

.PHONY: all deps layout extract layout-png tables sim overload headroom wakeup-sweep crossed test check clean

all: deps cosim extract

# shared core: layout from the kit's PCells, Magic's extraction with parallel fingers merged
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py layout/pcell.py cells/core.spice cells/ota.spice cells/cmfb.spice | deps
	$(PYTHON) layout/core.py --out $@

extract: build/extracted/core_merged.spice

# layout picture for the documents, committed with its generator
layout-png: build/layout/core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PLOT_GDS=$< PLOT_PNG=doc/core_layout.png \
	  PLOT_LYP=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp klayout -zz -r layout/plot.py

build/extracted/core_merged.spice: build/layout/core.gds gopshare/fingers.py
	signoff extract layout/extract.toml core
	$(PYTHON) -m gopshare.fingers build/extracted/core.spice $@

# Python packages of the measurements and tests
deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# sizing tables, committed with their generator
tables: deps
	$(PYTHON) scripts/gmid_tables.py

# whole modulator at one corner, without mismatch, with its progress as it runs
sim: all
	@mkdir -p build && : > $(PROGRESS)
	@tail -f $(PROGRESS) & tailer=$$!; \
	LOOP_PROGRESS=$(CURDIR)/$(PROGRESS) signoff sim signoff/gopshare.toml loop --corner $(CORNER) --samples 0; \
	status=$$?; kill $$tailer; exit $$status

# transistor overload case: 1.5 times full scale for 20 periods, then -3 dBFS
overload: all
	@for corner in tt ss_cold; do \
	  echo "overload at $$corner"; \
	  LOOP_CASE=overload signoff sim signoff/gopshare.toml loop --corner $$corner --samples 0 || exit 1; \
	done

# operating-point table of both OTAs at every corner
# The deck probes devices by their schematic names, which the merged extraction of the core
# does not keep, so it runs on a copy of the configuration without the core's layout. The
# extraction adds capacitors only, so the operating point is the same.
headroom: all
	@mkdir -p build
	sed -e '/^layout = "build\/layout\/core.gds"$$/d' -e '/^extracted = "build\/extracted\/core_merged.spice"$$/d' \
	  signoff/gopshare.toml > build/headroom.toml
	@for corner in tt ss_cold ss_hot ff_hot; do \
	  signoff sim build/headroom.toml headroom --corner $$corner --samples 0 || exit 1; \
	done

# wake-up over release offsets (slot of PD release, fraction of the slot) at CORNER
wakeup-sweep: all
	mkdir -p build
	signoff sim signoff/gopshare.toml wakeup --corner $(CORNER) --samples 0 \
	  --at spd=0,4,8,12 --at frel=0.1,0.5,0.9 -j 2 --out build/signoff/wakeup-sweep-$(CORNER) \
	  | tee build/wakeup-sweep-$(CORNER).log

# one bench at the crossed corners, outside CI: make crossed BENCH=settle
crossed: all
	@test -n "$(BENCH)" || { echo "give BENCH=name"; exit 1; }
	@for corner in $(CROSSED); do \
	  echo "$(BENCH) at $$corner"; \
	  signoff sim crossed/gopshare_crossed.toml $(BENCH) --corner $$corner --samples 0 || exit 1; \
	done

test: all
	$(PYTHON) -m pytest -v tests

# every configuration at once, each with its own log and time
check: test
	@mkdir -p build/check; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config (log in build/check/$$name.log)"; \
	  ( start=$$(date +%s); signoff run $$config > build/check/$$name.log 2>&1; code=$$?; \
	    echo "$$code $$(( $$(date +%s) - start ))" > build/check/$$name.status ) & \
	done; wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/check/$$name.log; \
	  read code seconds < build/check/$$name.status; \
	  echo "signoff run $$config: exit $$code after $$seconds s"; \
	  [ "$$code" = 0 ] || status=1; \
	done; exit $$status

clean:
	rm -rf build
