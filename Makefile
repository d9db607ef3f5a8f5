PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := cells/array_16x16.spice $(patsubst %,benches/%.sp,pattern_1v2 pattern_0v9 read_access \
	standby_1v2 standby_0v9 active_0v9 startup_ramp startup_flip hazard_1v2 hazard_0v9)

.PHONY: all netlists test signoff tcrit clean

all: netlists

# generated netlists and benches, typed out by their scripts
netlists:
	$(PYTHON) cells/gen_array.py cells/array_16x16.spice
	$(PYTHON) benches/gen_benches.py

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@cat signoff/pending

clean:
	rm -rf build
