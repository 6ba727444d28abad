SHELL := /bin/bash
JOBS ?= $(shell nproc)
PYTHON ?= python3

.PHONY: all design check-design test pytest signoff main plots clean

all: test

# DESIGN
# synth.py writes the design file and the capacitor arrays; check-design rebuilds them
# and fails if they differ from what is committed.
design:
	cd design && $(PYTHON) synth.py

check-design: design
	git diff --exit-code -- design/lecsa_design.json spice/lecsa_caps.sp

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

signoff:
	mkdir -p build
	set -o pipefail; signoff run signoff/lecsa.toml -j $(JOBS) | tee build/signoff.log
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

test: check-design pytest signoff

# MAIN JOB
# whole filter at the typical corner, its rows and the response plot
main:
	signoff sim signoff/lecsa.toml response --corner tt
	$(PYTHON) doc/plots.py build/signoff/lecsa.sim.response/spec/response/tt

clean:
	rm -rf build
