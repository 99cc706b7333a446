SHELL := /bin/bash
VENV := .venv
# a fault's copy of the project may come without the venv; the tool then runs on python3
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
CONFIGS := $(sort $(basename $(notdir $(wildcard configs/*.toml))))
SIGNOFF_CONFIGS := $(sort $(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))))

.PHONY: all test unit check-guard check-voltages signoff predict venv crossings matching mc
.PHONY: $(CONFIGS) $(addprefix layout-,$(CONFIGS)) $(addprefix check-guard-,$(CONFIGS))
.PHONY: $(addprefix check-voltages-,$(CONFIGS))
.PHONY: $(addprefix netlist-,$(CONFIGS))
.PHONY: $(addprefix extract-,$(CONFIGS)) $(addprefix predict-,$(CONFIGS)) $(addprefix predict-bench-,$(CONFIGS)) $(addprefix signoff-,$(SIGNOFF_CONFIGS))

all: $(CONFIGS)

venv: $(VENV)/installed
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

$(CONFIGS): %: $(VENV)/installed
	$(VENV)/bin/python -m predriver all $*

# size and netlist again from the device facts in build/NAME (the planted sizing faults rebuild with this)
$(addprefix netlist-,$(CONFIGS)): netlist-%:
	$(PYTHON) -m predriver size $*
	$(PYTHON) -m predriver netlist $*

# redraw from the sizing in build/NAME
$(addprefix layout-,$(CONFIGS)): layout-%:
	$(PYTHON) -m predriver layout $*

$(addprefix check-guard-,$(CONFIGS)): check-guard-%:
	$(PYTHON) -m predriver.checks.guard_ring build/$*/*.gds

check-guard: $(addprefix check-guard-,$(CONFIGS))

# device voltages on the schematic benches against their ratings; --report, outside CI, writes doc/NAME/
$(addprefix check-voltages-,$(CONFIGS)): check-voltages-%:
	$(PYTHON) -m predriver.checks.device_voltages $*

check-voltages: $(addprefix check-voltages-,$(CONFIGS))

# own --out, so that a signoff run of the same configuration keeps its folder
$(addprefix extract-,$(CONFIGS)): extract-%:
	signoff extract signoff/$*.toml ho_buffer_$* --to build/$*/extracted --out build/$*/extract

$(addprefix predict-,$(CONFIGS)): predict-%: extract-%
	$(PYTHON) -m predriver predict $*

predict: $(addprefix predict-,$(CONFIGS))

# the predict bench, which signoff runs at each corner in $SIGNOFF_DIR
$(addprefix predict-bench-,$(CONFIGS)): predict-bench-%:
	@$(PYTHON) -m predriver.predict_bench $*

# the high side's bench and the block's switching bench at the crossings of process, temperature, passives and
# supply, outside CI
crossings:
	$(if $(CONFIG),,$(error name a configuration: make crossings CONFIG=lidar_pulse))
	$(PYTHON) -m predriver.crossings $(CONFIG)
	$(PYTHON) -m predriver.block_crossings $(CONFIG)

# the matching study of HO's and LO's delays, outside CI
matching:
	$(if $(CONFIG),,$(error name a configuration: make matching CONFIG=lidar_pulse))
	$(PYTHON) -m predriver.matching_study $(CONFIG)

# the mismatch rows over 300 samples at tt_27, outside CI; the report goes to doc/NAME/monte_carlo.md
mc:
	$(if $(CONFIG),,$(error name a configuration: make mc CONFIG=lidar_pulse))
	@mkdir -p build/$(CONFIG)
	@start=$$(date +%s); \
	signoff sim signoff/$(CONFIG).toml switching --schematic --samples 300 --corner tt_27 > build/$(CONFIG)/mc.txt || exit 1; \
	$(PYTHON) -m predriver.monte_carlo $(CONFIG) build/signoff/$(CONFIG).sim.switching/spec/switching $$(( $$(date +%s) - start ))

unit: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q -rx tests

# SIGNOFF OPEN exits 0; SIGNOFF FAIL and ERROR do not
$(addprefix signoff-,$(SIGNOFF_CONFIGS)): signoff-%:
	signoff run signoff/$*.toml

signoff: $(addprefix signoff-,$(SIGNOFF_CONFIGS))

test: unit all check-guard check-voltages
	@status=0; for name in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run signoff/$$name.toml"; \
	  signoff run signoff/$$name.toml || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status
