# wasiq build, simulation and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := conv s11 ifbw ifloop noise

.PHONY: all build test sim passives plots layout model crossings records check pending clean

all: build

# drawn iq_core
layout:
	rm -f build/gds/iq_core.gds
	mkdir -p build/gds
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/iq_core.py

# behavioural mixer core
model:
	mkdir -p build/model
	openvaf model/wasiq_core.va -o build/model/wasiq_core.osdi

# the drawn core, the model, and the generated save list for the HBT terminals checked against its generator
build: layout model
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

# crossing runs of the ranges, judged by signoff on a generated configuration (about 10 minutes)
crossings: build
	$(PYTHON) runs/crossings.py > runs/crossings.md.new && mv runs/crossings.md.new runs/crossings.md

# records too long for CI, written to runs/ (each takes several minutes)
records: build
	$(PYTHON) runs/mismatch.py tt -7 3 > runs/mismatch_30_tt.md.new && mv runs/mismatch_30_tt.md.new runs/mismatch_30_tt.md
	$(PYTHON) runs/mismatch.py ss_hot -7 3 > runs/mismatch_30_ss_hot.md.new && mv runs/mismatch_30_ss_hot.md.new runs/mismatch_30_ss_hot.md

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
