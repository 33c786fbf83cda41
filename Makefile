CORNER ?= tt
MODE ?= hi
FULL ?= 0
PYTHON ?= python3
# signoff queues its runs on as many slots as -j gives. With a slot for every bench, corner and
# sample, the long loop runs start at once instead of after the 60 detector and pump samples.
SIGNOFF_JOBS ?= 96
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: loop fit tank model logic modes budget bank datasheet test check signoff clean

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

# rtl/pll_modes_pkg.sv from the mode table
modes:
	$(PYTHON) -m sim.modes

# Not built yet: each is listed in signoff/pending.
budget bank datasheet:
	@echo "make $@: not built yet (signoff/pending)" >&2; exit 1

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

check: test signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
