# kolclapp

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_027C_1v80
CV_CORNERS := tt_027C_1v80,ss_125C_1v62,ff_n40C_1v98
SIMDIR := build/signoff/kolclapp.sim
# Ce of the design, all parts: MIM 0.52, M1's source junction about 0.1, sink 0.36, buffer 0.02
DESIGN_CE_PF := 1.0

.PHONY: all sim test pytest signoff lock cv tuning-ratio sizing clean

all: test

# Copy the locked limits beside the configuration
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Run the whole circuit at typical: frequency, swing, duty and current
sim:
	$(SIGNOFF) sim signoff/kolclapp.toml osc --corner $(TYPICAL) --samples 0
	$(SIGNOFF) sim signoff/kolclapp.toml supply --corner $(TYPICAL) --samples 0

# Unit tests, then every configuration, then the open items
test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# Varactor C-V at -40, 27 and 125 C for tt, ss and ff
cv:
	$(SIGNOFF) sim signoff/kolclapp.toml cv --corner $(CV_CORNERS)
	$(PYTHON) -m kolclapp.cv_report $(SIMDIR).cv/spec/cv --corners $(CV_CORNERS) \
	  --table doc/cv_table.rst --plot doc/img/varactor_cv.png

# Tuning ratio against Ce with the kit's varactor and M1's gate capacitance
tuning-ratio:
	$(SIGNOFF) sim signoff/kolclapp.toml cv --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/kolclapp.toml m1caps --corner $(TYPICAL)
	$(PYTHON) -m kolclapp.tuning_ratio $(SIMDIR).cv/spec/cv/$(TYPICAL)/cv.csv \
	  $(SIMDIR).m1caps/spec/m1caps/$(TYPICAL)/run.log --design-ce-pf $(DESIGN_CE_PF) --plot doc/img/tuning_ratio.png

# Sizing tables from the last sign-off run and the sizing benches
sizing:
	@test -f build/signoff/kolclapp/report.json || { echo "run 'make test' first"; exit 1; }
	$(SIGNOFF) sim signoff/kolclapp.toml m1caps --corner $(TYPICAL)
	$(SIGNOFF) sim signoff/kolclapp.toml port --corner $(TYPICAL),ss_125C_1v62
	$(SIGNOFF) sim signoff/kolclapp.toml supply --corner ss_n40C_1v62
	$(PYTHON) -m kolclapp.sizing_report --run build/signoff/kolclapp --sims $(SIMDIR) --out doc/sizing_tables.rst

clean:
	rm -rf build
