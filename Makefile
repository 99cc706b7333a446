# bulwark-shift: sizes, draws and signs off the floating high-side and low-side gate pre-driver.
#   make          makes .venv, installs the tool and builds every configuration in configs/
#   make test     unit tests, then signoff run on every configuration, printing signoff/pending
# Per configuration NAME: make NAME, make layout-NAME, make check-guard-NAME, make extract-NAME,
# make predict-NAME, make signoff-NAME.

SHELL := /bin/bash
VENV := .venv
# A fault's copy of the project may come without the venv: the tool then runs on python3 from the root.
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
CONFIGS := $(sort $(basename $(notdir $(wildcard configs/*.toml))))
SIGNOFF_CONFIGS := $(sort $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))))

.PHONY: all test unit check-guard signoff predict venv
.PHONY: $(CONFIGS) $(addprefix layout-,$(CONFIGS)) $(addprefix check-guard-,$(CONFIGS))
.PHONY: $(addprefix extract-,$(CONFIGS)) $(addprefix predict-,$(CONFIGS)) $(addprefix signoff-,$(SIGNOFF_CONFIGS))

all: $(CONFIGS)

venv: $(VENV)/installed
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# configuration -> device facts -> sizing -> netlist -> layout
$(CONFIGS): %: $(VENV)/installed
	$(VENV)/bin/python -m predriver all $*

# Redraws the layout from the sizing already in build/NAME/ (the planted layout faults rebuild with this).
$(addprefix layout-,$(CONFIGS)): layout-%:
	$(PYTHON) -m predriver layout $*

# The own check of the deep n-well guard rings on every layout of the configuration.
$(addprefix check-guard-,$(CONFIGS)): check-guard-%:
	$(PYTHON) -m predriver.checks.guard_ring build/$*/*.gds

check-guard: $(addprefix check-guard-,$(CONFIGS))

# The extracted netlist of the HO buffer (signoff's extraction), then predictions beside simulations.
$(addprefix extract-,$(CONFIGS)): extract-%:
	signoff extract signoff/$*.toml ho_buffer

$(addprefix predict-,$(CONFIGS)): predict-%: extract-%
	$(PYTHON) -m predriver predict $*

predict: $(addprefix predict-,$(CONFIGS))

unit: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q tests

# signoff run whole; the verdict is its last line. SIGNOFF OPEN exits 0, SIGNOFF FAIL and ERROR do not.
$(addprefix signoff-,$(SIGNOFF_CONFIGS)): signoff-%:
	signoff run signoff/$*.toml

signoff: $(addprefix signoff-,$(SIGNOFF_CONFIGS))

test: unit all check-guard
	@status=0; for name in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run signoff/$$name.toml"; \
	  signoff run signoff/$$name.toml || status=1; \
	done; \
	echo "== signoff/pending: the open list"; cat signoff/pending; \
	exit $$status
