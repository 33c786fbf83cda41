CORNER ?= tt
MODE ?= hi
FULL ?= 0
# The project's own Python environment, made from requirements.txt where none exists
VENV ?= .venv
PYTHON := $(VENV)/bin/python
ENV := $(VENV)/installed
# the Python that holds the klayout module with the kit's PCells
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_PYTHON ?= $(PYTHON_EXE)
# signoff queues its runs on as many slots as -j gives. With a slot for every bench, corner and
# sample, the long loop runs start at once instead of after the 60 detector and pump samples.
SIGNOFF_JOBS ?= 96
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# The benches that signoff starts call python3, which must be the environment's.
WITH_ENV := PATH="$(abspath $(VENV))/bin:$$PATH"
# tt, ss and ff as the specification writes them, or tt, slow and fast as the limits do
CORNER_NAME := $(patsubst ss,slow,$(patsubst ff,fast,$(CORNER)))
CHECK_CORNER = @$(PYTHON) -m sim.spice $(CORNER)
FIT_SOURCES := $(wildcard analog/*.spice) benches/osc.sp sim/fit.py sim/osc.py sim/modes.py \
	sim/spice.py signoff/pll.toml signoff/pll.limits.toml

.PHONY: env loop fit tank model logic logic-cases modes flow crossings budget bank datasheet test check signoff clean

env: $(ENV)

$(ENV): requirements.txt
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

loop: $(ENV)
	$(CHECK_CORNER)
	CORNER=$(CORNER) $(PYTHON) -m sim.loop --mode $(MODE) $(if $(filter 1,$(FULL)),--full)

# The whole fit is made again whenever a circuit, bench or the fit's own code is newer.
build/fit/%.json: $(FIT_SOURCES) | $(ENV)
	CORNER=$* $(PYTHON) -m sim.fit

fit: $(ENV)
	$(CHECK_CORNER)
	$(MAKE) --no-print-directory build/fit/$(CORNER_NAME).json

tank: $(ENV)
	$(PYTHON) -m model.tank

model: $(ENV)
	$(CHECK_CORNER)
	$(MAKE) --no-print-directory build/fit/$(CORNER_NAME).json
	CORNER=$(CORNER) MODE=$(MODE) $(PYTHON) -m sim.model

logic: $(ENV)
	$(PYTHON) -m sim.logic

# The logic bench's parameter files come from the model's parameters at slow, made from the
# circuits on two workers at a lowered priority.
LOGIC_MODEL := build/logic/slow.params
$(LOGIC_MODEL): $(FIT_SOURCES) $(wildcard benches/*.sp) sim/model.py sim/pump.py | $(ENV)
	CORNER=slow nice -n 5 $(PYTHON) -m sim.logic --parameters $@

logic-cases: $(LOGIC_MODEL) | $(ENV)
	$(PYTHON) -m sim.logic --cases $<

# pll_logic through the stock OpenROAD flow, into build/flow
flow:
	./flow/run.sh

# each block's shortest bench at the crossings of sim/crossings.toml, into doc/crossings.md
crossings: $(ENV)
	nice -n 19 $(PYTHON) -m sim.crossings

# rtl/pll_modes_pkg.sv from the mode table
modes: $(ENV)
	$(PYTHON) -m sim.modes

# bank layout, then its sign-off, then its area and extracted wiring
build/bank/bank.gds: layout/bank.py
	$(LAYOUT_PYTHON) layout/bank.py $@

# The loop simulates the bank's extraction with each drawn transistor's parallel fingers as one
# instance, which halves the CPU time of an oscillator run against Magic's one device a finger.
build/bank/bank.spice: build/bank/bank.gds analog/bank.spice layout/merge_parallel.py signoff/bank.toml | $(ENV)
	$(WITH_ENV) signoff extract signoff/bank.toml bank
	$(PYTHON) layout/merge_parallel.py build/extracted/bank.spice $@

doc/plots/bank_layout.png: build/bank/bank.gds layout/plot_bank.py | $(ENV)
	$(PYTHON) layout/plot_bank.py $< $@

bank: build/bank/bank.gds | $(ENV)
	@$(WITH_ENV) signoff run signoff/bank.toml; status=$$?; \
	$(PYTHON) -c 'import json; f = json.load(open("build/signoff/bank/report.json"))["figures"]; \
	area, wiring = f.get("bank.area_um2"), f.get("bank.wiring_fF"); \
	print("bank area", area and round(area), "um2, extracted wiring", wiring and round(wiring, 1), "fF")'; \
	exit $$status

# jitter by source, high and low mode, then the high mode's phase noise plot from the same run
budget: $(ENV)
	$(CHECK_CORNER)
	CORNER=$(CORNER) $(PYTHON) -m sim.noise
	$(PYTHON) -m model.noise_plot build/runs/$(CORNER_NAME)/noise/budget_hi.json doc/plots/phase_noise_hi.png

# doc/datasheet.md from its template and the figures file
datasheet: $(ENV)
	$(PYTHON) -m sim.datasheet

test: $(ENV)
	$(WITH_ENV) $(PYTHON) -m pytest -q tests

# signoff/bank.toml reads the drawn GDS, so the signoff target draws it first.
signoff: build/bank/bank.gds build/bank/bank.spice | $(ENV)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do $(WITH_ENV) signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

# The tests run beside the sign-off, which takes some twenty times longer; their log is printed
# when both have ended, and either one failing fails the target.
check: build/bank/bank.gds build/bank/bank.spice | $(ENV)
	@$(MAKE) --no-print-directory test > build/tests.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; signed=$$?; \
	wait $$tests; tested=$$?; \
	echo "tests (make test):"; cat build/tests.log; \
	echo "pending items (signoff/pending):"; cat signoff/pending; \
	test $$tested -eq 0 && test $$signed -eq 0

clean:
	rm -rf build
