CORNER ?= tt
MODE ?= hi
FULL ?= 0
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: loop fit tank model budget bank datasheet test check signoff clean

loop:
	CORNER=$(CORNER) $(PYTHON) -m sim.loop --mode $(MODE) $(if $(filter 1,$(FULL)),--full)

fit:
	CORNER=$(CORNER) $(PYTHON) -m sim.fit

tank:
	$(PYTHON) -m model.tank

# Not built yet: each is listed in signoff/pending.
model budget bank datasheet:
	@echo "make $@: not built yet (signoff/pending)" >&2; exit 1

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
