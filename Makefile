PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

DRAWN := bitcell array_16x16 replica_column wl_driver row_decoder precharge_write sense_amp column_periphery
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all layout extracted netlists test rules signoff tcrit crossings model-params bist flow clean

all: netlists

# the drawn core, and its extraction for the generated slice decks
layout:
	klayout -zz -rd out=build/gds -r layout/draw.py

extracted: layout
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

# generated netlists and benches, typed out by their scripts
netlists: extracted
	$(PYTHON) cells/gen_array.py cells/array_16x16.spice
	$(PYTHON) cells/gen_column_periphery.py cells/column_periphery.spice
	$(PYTHON) benches/gen_benches.py
	$(PYTHON) benches/read_margin.py 1v2 benches/read_margin_1v2.sp
	$(PYTHON) benches/read_margin.py 0v9 benches/read_margin_0v9.sp
	$(PYTHON) benches/back_to_back.py
	$(PYTHON) benches/decoder.py
	$(PYTHON) benches/startup_states.py

test: rules
	$(PYTHON) -m pytest -q tests

# the project's own LU.b and wide-metal checks on every drawn block
rules: layout
	@for cell in $(DRAWN); do \
		$(PYTHON) layout/lub.py build/gds/$$cell.gds --cell $$cell || exit 1; \
		$(PYTHON) layout/wide_metal.py build/gds/$$cell.gds --cell $$cell || exit 1; \
	done

# the main job; each run's time-out is wall time, so JOBS must not exceed the real cores
signoff: netlists
	@for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done
	@cat signoff/pending

# T_CRIT at the nominal sample of tt, ss and sf in both modes, into doc/tcrit.rst
tcrit:
	$(PYTHON) -m margin table --config signoff/welltimed_sram.toml --output doc/tcrit.rst

# each block's shortest bench once at the crossings of the ranges, into doc/crossings.rst
crossings: netlists
	$(PYTHON) benches/crossings.py doc/crossings.rst

# the model's parameters at typical, from its bench, for the self-test's benches
model-params: netlists
	rm -rf build/model-params
	signoff sim signoff/welltimed_sram.toml model --corner tt --samples 0 --out build/model-params
	cp build/model-params/spec/model/tt/model.params model/typical.params

# the march self-test against the model, its reset test, and its stock flow
bist:
	sh tb/bist.sh
	sh tb/bist_reset.sh

flow:
	sh flow/run.sh

clean:
	rm -rf build
