SIGNOFF ?= signoff
CONFIG := signoff/bilt.toml
PYTHON ?= python3

.PHONY: all check pytest signoff capture ports crossings clean

all: check

# CI
check: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# DESIGN RUNS
capture:
	$(SIGNOFF) sim $(CONFIG) capture --corner tt --samples 0

ports:
	for corner in ss_cold tt ff_cold; do \
		$(SIGNOFF) sim $(CONFIG) ports --corner $$corner --samples 0 || exit 1; \
	done

clean:
	rm -rf build .pytest_cache
