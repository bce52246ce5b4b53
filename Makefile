# kolclapp

# Pinned Python environment, made on first use
VENV := .venv
PYTHON := $(VENV)/bin/python
ENV_STAMP := $(VENV)/.installed
# The post scripts and command benches that signoff starts run the first python3 on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
# klayout.db runs in the machine's EDA Python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BLOCKS := kolclapp_core kolclapp_bank
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_027C_1v80
CV_CORNERS := tt_027C_1v80,ss_125C_1v62,ff_n40C_1v98
SIMDIR := build/signoff/kolclapp.sim
# Ce of the design, all parts: MIM 0.52, M1's source junction about 0.1, sink 0.37, buffer 0.02, wiring 0.04
DESIGN_CE_PF := 1.05

.PHONY: all env sim test pytest signoff lock layout pex layout-plots datasheet-plots model-tables settle tones bandstep powerup crossings mismatch cv tuning-ratio sizing clean

all: test

# Create the pinned Python environment
env: $(ENV_STAMP)

$(ENV_STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	@mkdir -p build/matplotlib
	@touch $@

# Copy the locked limits beside the configuration
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Run the whole circuit at typical: frequency, swing, duty and current
sim: $(ENV_STAMP) pex
	$(SIGNOFF) sim signoff/kolclapp.toml osc --corner $(TYPICAL) --samples 0
	$(SIGNOFF) sim signoff/kolclapp.toml supply --corner $(TYPICAL) --samples 0

# Unit tests, then every configuration, then the open items
test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest: $(ENV_STAMP)
	$(PYTHON) -m pytest -q tests

# The bands, trim, model and model trim benches run two ngspice processes at times, so
# signoff starts half as many runs as the host has cores: every process then has a core, and a deck
# runs near its time alone. On two cores one run at a time would leave a core idle through every
# single-process deck, so it starts two. With two runs fewer than the cores, up to twelve
# processes shared eight cores, and the trim at ss and ff, started beside three bands runs, took
# 309 s where the trim at typical, started first, took 259 s (CI run of commit b779965).
SIGNOFF_JOBS ?= $(shell cores=$$(nproc); echo $$(( cores > 4 ? cores / 2 : 2 )))

signoff: $(ENV_STAMP) pex
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run -j $(SIGNOFF_JOBS) $$config"; \
	  $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

# Draw the core and the band bank into build/gds
layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/devices.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/$*.py $@

# Extract the drawn blocks and fold their fingers onto the schematic's slices, into build/pex
pex: $(ENV_STAMP) layout
	@mkdir -p build/pex
	for block in $(BLOCKS); do \
	  sed '/^extracted = /d' signoff/$$block.toml > build/pex/$$block.magic.toml || exit 1; \
	  $(SIGNOFF) extract build/pex/$$block.magic.toml $$block || exit 1; \
	  $(PYTHON) -m kolclapp.pex build/extracted/$$block.spice cells/$$block.spice $$block build/pex/$$block.spice || exit 1; \
	done

# Plots of the drawn blocks, into doc/img
layout-plots: layout
	for block in $(BLOCKS); do \
	  $(KLAYOUT_PYTHON) layout/plot.py build/gds/$$block.gds doc/img/$$block.png || exit 1; \
	done

# Datasheet curves from the last sign-off run and the model's sweep at typical, into doc/img
datasheet-plots: $(ENV_STAMP) pex
	@test -f build/signoff/kolclapp/spec/values.csv || { echo "run 'make test' first"; exit 1; }
	$(SIGNOFF) sim signoff/kolclapp.toml tuning --corner $(TYPICAL) --samples 0
	$(PYTHON) -m kolclapp.datasheet plots --run build/signoff/kolclapp \
	  --sweep $(SIMDIR).tuning/spec/tuning/$(TYPICAL)/tuning.csv --out doc/img

# Model tables and the datasheet's table of every row from the last sign-off run, into doc
model-tables: $(ENV_STAMP)
	$(PYTHON) -m kolclapp.model_report --run build/signoff/kolclapp --out doc/model_tables.rst \
	  --performance doc/performance_table.rst

# Settling of the tank's bias over ten time constants, outside CI
settle: $(ENV_STAMP) pex
	$(SIGNOFF) sim signoff/kolclapp.toml settle --corner $(CV_CORNERS)

# Pushing figures against a tone on each port's feed at typical, outside CI
tones: $(ENV_STAMP) pex
	$(SIGNOFF) sim signoff/kolclapp.toml tones --corner $(TYPICAL) --samples 0

# Frequency settling after a band change from 7 to 8 at typical, outside CI
bandstep: $(ENV_STAMP) pex
	$(SIGNOFF) sim signoff/kolclapp.toml bandstep --corner $(TYPICAL) --samples 0

# Power-up from zero supply, both cases at every corner, at most three runs at a time, outside CI
POWERUP_CORNERS := tt_027C_1v80,ss_n40C_1v62,ss_125C_1v62,ff_n40C_1v98,ff_125C_1v98
POWERUP_JOBS ?= 3
powerup: $(ENV_STAMP) pex
	$(SIGNOFF) sim -j $(POWERUP_JOBS) --out build/signoff/kolclapp.powerup signoff/kolclapp.toml powerup powerup_late \
	  --corner $(POWERUP_CORNERS) --samples 0

# Crossings of the corners, outside CI: the shortest benches at each, then one trim at each passive crossing
CROSS := build/crossings
CROSS_CORNERS := ss_n40C_1v62_lowrc,ff_125C_1v62_lowrc,ff_125C_1v62_highrc,ff_n40C_1v98_highrc
CROSS_TRIM := ss_027C_1v80_lowrc,ff_027C_1v80_highrc
crossings: $(ENV_STAMP) pex
	@mkdir -p $(CROSS)
	cat signoff/kolclapp.limits.toml benches/crossings.corners.toml > $(CROSS)/kolclapp.limits.toml
	sed 's|^include = .*|include = "$(CROSS)/kolclapp.limits.toml"|' signoff/kolclapp.toml > $(CROSS)/kolclapp_cross.toml
	for block in $(BLOCKS); do \
	  cat signoff/$$block.toml benches/crossings.corners.toml > $(CROSS)/$${block}_cross.toml || exit 1; \
	done
	@# every bench runs even when an earlier one misses a row; the target fails at the end and names them
	@missed=""; \
	for bench in osc startup bankstress wellbias; do \
	  echo "$(SIGNOFF) sim $(CROSS)/kolclapp_cross.toml $$bench --corner $(CROSS_CORNERS) --samples 0"; \
	  $(SIGNOFF) sim $(CROSS)/kolclapp_cross.toml $$bench --corner $(CROSS_CORNERS) --samples 0 || missed="$$missed $$bench"; \
	done; \
	echo "$(SIGNOFF) sim $(CROSS)/kolclapp_core_cross.toml core_cv --corner $(CROSS_CORNERS)"; \
	$(SIGNOFF) sim $(CROSS)/kolclapp_core_cross.toml core_cv --corner $(CROSS_CORNERS) || missed="$$missed core_cv"; \
	echo "$(SIGNOFF) sim $(CROSS)/kolclapp_bank_cross.toml bank_steps --corner $(CROSS_CORNERS)"; \
	$(SIGNOFF) sim $(CROSS)/kolclapp_bank_cross.toml bank_steps --corner $(CROSS_CORNERS) || missed="$$missed bank_steps"; \
	echo "$(SIGNOFF) sim $(CROSS)/kolclapp_cross.toml trim --corner $(CROSS_TRIM) --samples 0"; \
	$(SIGNOFF) sim $(CROSS)/kolclapp_cross.toml trim --corner $(CROSS_TRIM) --samples 0 || missed="$$missed trim"; \
	if [ -n "$$missed" ]; then echo "crossings: a row missed or a run failed in:$$missed"; exit 1; fi

# Mismatch of the trim, ten fixed seeds, outside CI: each sample's run read at its worst point, 125 C and 1.62 V
MISMATCH_POINT := 125c_1v62
mismatch: $(ENV_STAMP) pex
	$(SIGNOFF) sim signoff/kolclapp.toml trim --corner $(TYPICAL) --samples 10
	@for log in $(SIMDIR).trim/spec/trim/$(TYPICAL)*/command.log; do \
	  echo "== $$log"; \
	  grep -E '^(band_code|amp_code|trim_vctrl_v) = ' $$log || exit 1; \
	  grep -E '^(lock|drift|lock_shift)_$(MISMATCH_POINT)_[a-z]+ = ' $$log || exit 1; \
	  grep -E '^the lock at $(MISMATCH_POINT) ' $$log || true; \
	done

# Varactor C-V at -40, 27 and 125 C for tt, ss and ff
cv: $(ENV_STAMP) pex
	$(SIGNOFF) sim signoff/kolclapp.toml cv --corner $(CV_CORNERS)
	$(PYTHON) -m kolclapp.cv_report $(SIMDIR).cv/spec/cv --corners $(CV_CORNERS) \
	  --table doc/cv_table.rst --plot doc/img/varactor_cv.png

# Tuning ratio against Ce with the kit's varactor and M1's gate capacitance
tuning-ratio: $(ENV_STAMP) pex
	$(SIGNOFF) sim signoff/kolclapp.toml cv --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/kolclapp.toml m1caps --corner $(TYPICAL)
	$(PYTHON) -m kolclapp.tuning_ratio $(SIMDIR).cv/spec/cv/$(TYPICAL)/cv.csv \
	  $(SIMDIR).m1caps/spec/m1caps/$(TYPICAL)/run.log --design-ce-pf $(DESIGN_CE_PF) --plot doc/img/tuning_ratio.png

# Sizing tables from the last sign-off run and the sizing benches
sizing: $(ENV_STAMP) pex
	@test -f build/signoff/kolclapp/report.json || { echo "run 'make test' first"; exit 1; }
	$(SIGNOFF) sim signoff/kolclapp.toml m1caps --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/kolclapp.toml port --corner $(TYPICAL),ss_125C_1v62
	$(SIGNOFF) sim signoff/kolclapp.toml supply --corner ss_n40C_1v62
	$(PYTHON) -m kolclapp.sizing_report --run build/signoff/kolclapp --sims $(SIMDIR) --out doc/sizing_tables.rst

clean:
	rm -rf build $(VENV)
