# wasiq build, simulation and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := conv s11 ifbw ifloop noise

.PHONY: all build test sim passives plots check pending clean

all: build

# generated save list for the HBT terminals, checked against its generator
build:
	$(PYTHON) -m measure.hbt_nodes --check

test:
	$(PYTHON) -m pytest -q tests

# the whole converter at typical
sim: build
	@for bench in $(TT_BENCHES); do \
	  $(SIGNOFF) sim signoff/wasiq.toml $$bench --corner tt || exit 1; \
	done

# AC checks of the passive models at typical
passives:
	@for bench in balun coupler lo_match; do \
	  $(SIGNOFF) sim signoff/wasiq.toml $$bench --corner tt || exit 1; \
	done

# datasheet plots from the run folders of the last make check
plots:
	$(PYTHON) doc/plots/make_plots.py

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

check: build test
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
