PYTHON := build/venv/bin/python
CORNER ?= tt

.PHONY: setup venv kit test unit signoff lock lock-full osc tuning-cases pending clean

setup: venv kit cosim

venv: build/venv/.installed

build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

kit: build/kit/asap7sc7p5t_28_R.sp

build/kit/asap7sc7p5t_28_R.sp: benches/kit.py
	python3 benches/kit.py $@

include rtl/rtl.mk

# unit tests, then the whole sign-off
test: setup unit rtl-test rtl-lint rtl-synth signoff

unit: venv
	$(PYTHON) -m pytest -q tests

# The loop and model benches run two ngspice processes each, so sign-off starts half as many bench runs
# as the machine has cores, and the processes never outnumber the cores.
CORES := $(shell nproc)
SIGNOFF_JOBS := $(shell n=$$(( $(CORES) / 2 )); [ $$n -ge 1 ] || n=1; echo $$n)

signoff: setup
	signoff run -j $(SIGNOFF_JOBS) signoff/pll.toml

pending:
	@cat signoff/pending

# the loop bench at one corner; the settling run is plotted even when a later part fails
lock: setup
	signoff sim signoff/pll.toml loop --corner $(CORNER); status=$$?; \
		$(PYTHON) benches/plot_lock.py build/signoff/pll.sim.loop/spec/loop/$(CORNER) doc/lock_$(CORNER).png \
		|| exit 1; exit $$status

# the whole transistor lock run, outside CI: two to five CPU hours a corner
lock-full: setup
	$(PYTHON) benches/lock_full.py --corner $(CORNER) --out build/lock_full/$(CORNER)

osc: setup
	signoff sim signoff/pll.toml osc --corner $(CORNER)

# the logic bench's tuning curves: the oscillator bench at each corner, one after another, because
# signoff sim empties its folder on every run
tuning-cases: setup
	set -e; for corner in tt ss_hot ff_cold; do \
		signoff sim signoff/pll.toml osc --corner $$corner; \
		$(PYTHON) benches/tuning_cases.py build/signoff/pll.sim.osc/spec/osc/$$corner/tuning.csv $$corner \
			--run "make tuning-cases at commit $$(git rev-parse --short HEAD) (transistors)"; \
	done

# trim range at N = 14 and largest trim step at N = 18, nominal buffers on the ring's own edges, every corner
.PHONY: duty-range
duty-range: setup
	set -e; for corner in tt ss_hot ff_cold; do \
		$(PYTHON) benches/duty.py --range $$corner; \
	done

# the quadrature bench over 200 seeds at one corner, outside CI: over an hour of CPU
.PHONY: quad-seeds
quad-seeds: setup
	$(PYTHON) benches/quad.py --corner $(CORNER) --seeds 200 --no-sweep

.PHONY: crossings drift margins
JOBS ?= 4

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: setup
	$(PYTHON) benches/crossings.py --jobs $(JOBS)

# band held from a lock at tt while temperature and supply move; fails while the varactor cannot follow
drift: setup
	$(PYTHON) benches/drift.py --jobs $(JOBS)

# osc, model, loop, duty and quad at the sign-off corners with every wire load doubled; the figures land
# in build/margins/spec/values.csv
margins: setup
	signoff sim signoff/pll.toml osc model loop duty quad --corner tt,ss_hot,ff_cold --at wire_scale=2 \
		--out build/margins -j $(JOBS)

clean:
	rm -rf build
