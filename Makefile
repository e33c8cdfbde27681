# wasiq build, simulation and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := conv s11 ifbw ifloop noise bias_start wake

.PHONY: all build test sim passives plots layout model crossings records lo-sweep ism-band linearity blockers fault-model reference-range start-lo check pending clean

all: build

# drawn iq_core and bias
layout:
	rm -f build/gds/iq_core.gds build/gds/bias.gds
	mkdir -p build/gds
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/iq_core.py
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bias.py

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

# model sweeps over LO power and the ISM band at every corner, with transistor points (each takes 10 to 20 minutes)
lo-sweep: build
	$(PYTHON) runs/lo_sweep.py > runs/lo_sweep.md.new && mv runs/lo_sweep.md.new runs/lo_sweep.md

ism-band: build
	$(PYTHON) runs/ism_band.py > runs/ism_band.md.new && mv runs/ism_band.md.new runs/ism_band.md

# IIP3 and compression against LO power, and IIP2 from two blockers on the transistors
linearity: build
	$(PYTHON) runs/linearity.py > runs/linearity.md.new && mv runs/linearity.md.new runs/linearity.md

blockers: build
	$(PYTHON) runs/blockers.py > runs/blockers.md.new && mv runs/blockers.md.new runs/blockers.md

# the model bench on a copy with the CB reference fault applied
fault-model: build
	$(PYTHON) runs/fault_model.py cb_reference tt ss_hot > runs/cb_reference_model.md.new && mv runs/cb_reference_model.md.new runs/cb_reference_model.md

# every row with the reference at 90 and 110 uA, without mismatch samples (about 40 minutes), and the start-up with the LO on (about an hour)
reference-range: build
	$(PYTHON) runs/reference_range.py > runs/reference_range.md.new && mv runs/reference_range.md.new runs/reference_range.md

start-lo: build
	$(PYTHON) runs/start_lo.py > runs/start_lo.md.new && mv runs/start_lo.md.new runs/start_lo.md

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
