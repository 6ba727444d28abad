SHELL := /bin/bash
JOBS ?= $(shell nproc)
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: all venv design check-design cap-mismatch pytest signoff test main clean

all: test

# PYTHON PACKAGES
# ngspice, signoff and the PDK come with the machine; the Python packages that the
# synthesis, the tests and the benches' post scripts import are installed here.
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

# DESIGN
# synth.py writes the design file and the capacitor arrays; check-design rebuilds them
# and fails if they differ from what is committed.
design: venv
	cd design && ../$(PYTHON) synth.py

check-design: design
	git diff --exit-code -- design/lecsa_design.json spice/lecsa_caps.sp

# spread of the response over the kit's MIM mismatch, from the charge model
cap-mismatch: venv
	cd design && ../$(PYTHON) cap_mismatch.py

# TESTS
pytest: venv
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; exit 1; fi; exit $$status

signoff: venv
	set -o pipefail; signoff run signoff/lecsa.toml -j $(JOBS) | tee build/signoff.log
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

test: check-design pytest signoff

# MAIN JOB
# the whole filter at the typical corner: its rows and the response plot
main: venv
	signoff sim signoff/lecsa.toml response --corner tt
	$(PYTHON) doc/plots.py build/signoff/lecsa.sim.response/spec/response/tt build/response_tt.png
	@echo "plot written to build/response_tt.png"

clean:
	rm -rf build
