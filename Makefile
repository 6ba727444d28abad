SHELL := /bin/bash
JOBS ?= $(shell nproc)
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: all venv design check-design cap-mismatch pytest layout layout-png signoff test main crossings thd-transistors clean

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

CONFIGS := $(filter-out %.limits.toml signoff/dev_%.toml,$(wildcard signoff/*.toml))

# every configuration runs whole, and the target fails at the end if any of them failed
signoff: venv layout
	set -o pipefail; failed=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(JOBS) | tee build/signoff.$$name.log || failed="$$failed $$name"; \
	done; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "signoff failed for:$$failed"; exit 1; fi

test: check-design pytest signoff

# MAIN JOB
# the whole filter at the typical corner: its rows and the response plot
main: venv
	signoff sim signoff/lecsa.toml response --corner tt
	$(PYTHON) doc/plots.py build/signoff/lecsa.sim.response/spec/response/tt build/response_tt.png
	@echo "plot written to build/response_tt.png"

# TRANSISTOR THD
# The whole filter on a 5 kHz sine beside its solver floor, outside CI, to set beside the
# model's THD. THD_AT takes signoff's parameters with commas between them, each one value
# (make thd-transistors THD_AT=temp=125,vdd=1.62,vcm=0.81,amp=0.46,reltol=1e-4); amp defaults
# to 0.25 V and reltol to 1e-5.
THD_CORNER := tt
THD_AT :=
thd_comma := ,
thd-transistors: venv layout
	signoff sim benches/lecsa_thd.toml thd_transistors --corner $(THD_CORNER) $(foreach item,$(subst $(thd_comma), ,$(THD_AT)),--at $(item))

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's ranges, outside CI.
# Corners of one bench run in turn, because they share the bench's run folder. A missed row
# is recorded and the run goes on; a run that leaves no figures stops it.
CROSSING_CONFIG := crossings/lecsa_crossings.toml
CROSSING_CORNERS := ss_hot_low ff_hot_low ff_cold_high ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := ota booster bias switch clock startup settling stability

crossings: $(foreach bench,$(CROSSING_BENCHES) powerup,build/crossings/$(bench).log)

# A whole-filter transient, so only where a booster or the bias could start wrong
build/crossings/powerup.log: CROSSING_CORNERS := ss_hot_low ff_cold_high

build/crossings/%.log: venv
	@mkdir -p build/crossings; rm -f $@.part
	set -o pipefail; for corner in $(CROSSING_CORNERS); do \
	  rm -f build/signoff/lecsa_crossings.sim.$*/spec/values.csv; \
	  signoff sim $(CROSSING_CONFIG) $* --corner $$corner 2>&1 | tee -a $@.part; \
	  echo "signoff sim exit $$? at $$corner" | tee -a $@.part; \
	  cp build/signoff/lecsa_crossings.sim.$*/spec/values.csv build/crossings/$*.$$corner.csv || exit 1; \
	done
	mv $@.part $@

# LAYOUT
# integrator 3, drawn from the netlists in spice/ at every run
GDS := build/gds/lecsa_int3.gds

layout: venv
	$(PYTHON) layout/lecsa_int3.py $(GDS)

layout-png: layout
	$(PYTHON) doc/plots.py layout $(GDS) doc/layout_int3.png

clean:
	rm -rf build
