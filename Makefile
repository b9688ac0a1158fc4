SHELL := bash
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check signoff test lock tuning behavioural clean

all: check

# Everything here is SPICE and Python, so building is checking that each deck and circuit reads.
# Both parts always run, because a sign-off failure must not hide the tests, and either one failing fails the check.
check:
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory test || status=1; \
	exit $$status

signoff:
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run -j $(JOBS) $$config || status=1; \
	done; \
	cat signoff/pending; exit $$status

test:
	$(PYTHON) -m pytest -q tests

# The whole lock run, with the ripple and step runs and their twins that the CI run leaves out
CORNER ?= tt
lock:
	LOBRIN_LOCK_FULL=1 signoff sim signoff/lobrin.toml lock --corner $(CORNER)
	$(PYTHON) benches/plot_lock.py build/signoff/lobrin.sim.lock/spec/lock/$(CORNER) doc/plots/lock_transient.png

tuning:
	signoff sim signoff/lobrin.toml ring --corner tt
	$(PYTHON) benches/ring_post.py plot build/signoff/lobrin.sim.ring/spec/ring/tt/ring_curves.csv --out doc/plots/ring_tuning.png

behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp | tee run.log | grep -E '^[a-z_]+ = '

clean:
	rm -rf build
