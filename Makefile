CORNER ?= tt
MODE ?= hi
FULL ?= 0
PYTHON ?= python3
# the Python that holds the klayout module with the kit's PCells
LAYOUT_PYTHON ?= $(PYTHON_EXE)
# signoff queues its runs on as many slots as -j gives. With a slot for every bench, corner and
# sample, the long loop runs start at once instead of after the 60 detector and pump samples.
SIGNOFF_JOBS ?= 96
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: loop fit tank model logic modes flow crossings budget bank datasheet test check signoff clean

loop:
	CORNER=$(CORNER) $(PYTHON) -m sim.loop --mode $(MODE) $(if $(filter 1,$(FULL)),--full)

fit:
	CORNER=$(CORNER) $(PYTHON) -m sim.fit

tank:
	$(PYTHON) -m model.tank

model:
	CORNER=$(CORNER) MODE=$(MODE) $(PYTHON) -m sim.model

logic:
	$(PYTHON) -m sim.logic

# pll_ctrl through the stock OpenROAD flow, into build/flow
flow:
	./flow/run.sh

# each block's shortest bench at the crossings of sim/crossings.toml, into doc/crossings.md
crossings:
	nice -n 19 $(PYTHON) -m sim.crossings

# rtl/pll_modes_pkg.sv from the mode table
modes:
	$(PYTHON) -m sim.modes

# bank layout, then its sign-off, then its area and extracted wiring
build/bank/bank.gds: layout/bank.py
	$(LAYOUT_PYTHON) layout/bank.py $@

doc/plots/bank_layout.png: build/bank/bank.gds layout/plot_bank.py
	$(PYTHON) layout/plot_bank.py $< $@

bank: build/bank/bank.gds
	@signoff run signoff/bank.toml; status=$$?; \
	$(PYTHON) -c 'import json; f = json.load(open("build/signoff/bank/report.json"))["figures"]; \
	area, wiring = f.get("bank.area_um2"), f.get("bank.wiring_fF"); \
	print("bank area", area and round(area), "um2, extracted wiring", wiring and round(wiring, 1), "fF")'; \
	exit $$status

# jitter by source, high and low mode, then the high mode's phase noise plot from the same run
budget:
	CORNER=$(CORNER) $(PYTHON) -m sim.noise
	$(PYTHON) -m model.noise_plot build/runs/$(CORNER)/noise/budget_hi.json doc/plots/phase_noise_hi.png

# doc/datasheet.md from its template and the figures file
datasheet:
	$(PYTHON) -m sim.datasheet

test:
	$(PYTHON) -m pytest -q tests

# signoff/bank.toml reads the drawn GDS, so the signoff target draws it first.
signoff: build/bank/bank.gds
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

check: test signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
