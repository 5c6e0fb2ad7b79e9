# ----------------------------------------------------------------------------
# Makefile        set-up, tests, sign-off and the closed loop
# ----------------------------------------------------------------------------
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/gazquad.toml
PYTHON_EXE ?= python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup test signoff check loop plots noise spacing-cold layout layout-picture datasheet flow clean

# Environment
setup: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Tests and sign-off
test: setup
	$(PYTHON) -m pytest -q tests

# The divider's own configuration runs beside the main one and prints after it
signoff: setup layout
	@mkdir -p build
	signoff run signoff/quad_divider.toml > build/quad_divider.log 2>&1 & divider=$$!; \
	signoff run $(CONFIG); main=$$?; \
	wait $$divider; drawn=$$?; \
	cat build/quad_divider.log; \
	test $$main -eq 0 && test $$drawn -eq 0

# The spacing bench's ring duties are held against this run's osc bench
check: test signoff
	$(PYTHON) -m gazquad.ringduty build/signoff/gazquad
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Closed loop at the typical corner, with its plots
loop: setup layout
	signoff sim $(CONFIG) loop --corner tt -j 1 --out build/loop-tt
	$(PYTHON) -m gazquad.plots lock build/loop-tt/spec/loop/tt doc/lock_transient.png

plots: setup layout
	signoff sim $(CONFIG) osc --corner tt -j 1 --out build/plots-tt
	$(PYTHON) -m gazquad.plots tuning build/plots-tt/spec/osc/tt doc/tuning_curves.png

# Phase noise by source at the slow corner, from the blocks bench
noise: setup layout
	signoff sim $(CONFIG) blocks --corner ss -j 1 --out build/noise-ss
	$(PYTHON) -m gazquad.jitter build/noise-ss/spec/blocks/ss/jitter/phase_noise.json doc/phase_noise.png

# Spacing bench slow and cold (ss, -40 C, 1.71 V), six samples, outside CI
spacing-cold: setup layout
	signoff sim $(CONFIG) spacing --corner ss --at temp=-40 --at vdd=1.71 --samples 6 -j 6 --out build/spacing-cold
	@cat build/spacing-cold/spec/table.md

# Rows by corner in the datasheet and the README's results, from the last sign-off run
datasheet: setup
	$(PYTHON) -m gazquad.datasheet $(CONFIG) build/signoff/gazquad doc/datasheet.md README.md

# Drawn quadrature divider and its picture

layout:
	$(PYTHON_EXE) layout/quad_divider.py build/layout/quad_divider.gds

layout-picture: layout
	$(PYTHON_EXE) layout/quad_divider.py build/layout/quad_divider.gds doc/plots/quad_divider_layout.png

# Logic through the stock OpenROAD flow, results in build/flow
flow:
	flow/run.sh build/flow

clean:
	rm -rf build
