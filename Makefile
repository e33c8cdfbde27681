# wasiq build, simulation and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/wasiq.toml $(filter-out signoff/wasiq.toml %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := conv s11 ifbw ifloop noise wake

.PHONY: all build test sim passives plots layout extracted model crossings records lo-sweep ism-band linearity blockers fault-model reference-range start-lo rf-abs-max en-pulse-lo wake-timestep model-timestep extraction-merge check pending clean

all: build

# drawn iq_core and bias. The kit's PCell library writes a fixed file under /tmp,
# so KLayout runs one at a time, also across the fault copies that signoff builds
# side by side.
layout:
	rm -f build/gds/iq_core.gds build/gds/bias.gds
	mkdir -p build/gds
	flock /tmp/wasiq-klayout.lock env KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/iq_core.py
	flock /tmp/wasiq-klayout.lock env KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bias.py

# Magic's netlist of each drawn cell, and the same with its parallel MOS fingers merged and a
# starting guess at each HBT's thermal node, which every configuration signs off on. The merged
# netlist is left out (merged set empty) while signoff extract writes Magic's. Each merged MOS takes
# the name of its device in the cell's schematic, so that benches can probe it by that name.
DRAWN := iq_core bias
SCHEMATIC_iq_core := ip/iq_core.sp ip/mixer_core.sp
SCHEMATIC_bias := ip/bias.sp
extracted: layout
	rm -f $(foreach cell,$(DRAWN),build/extracted/$(cell).spice build/extracted/$(cell).merged.spice)
	$(SIGNOFF) extract -D merged= signoff/wasiq.toml $(DRAWN)
	$(foreach cell,$(DRAWN),$(PYTHON) layout/merge_fingers.py build/extracted/$(cell).spice \
	  build/extracted/$(cell).merged.spice --schematic $(SCHEMATIC_$(cell)) &&) true

# behavioural mixer core
model:
	mkdir -p build/model
	openvaf model/wasiq_core.va -o build/model/wasiq_core.osdi

# the drawn cells with their netlists, the model, and the generated save list for the HBT
# terminals checked against its generator
build: extracted model
	$(PYTHON) -m measure.hbt_nodes --check

test:
	$(PYTHON) -m pytest -q tests

# the whole converter at typical
sim: build
	@for bench in $(TT_BENCHES); do \
	  $(SIGNOFF) sim signoff/wasiq.toml $$bench --corner tt || exit 1; \
	done
	$(SIGNOFF) sim signoff/bias.toml bias_start --corner tt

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

# every row with the reference at 90 and 110 uA, without mismatch samples (about 40 minutes)
reference-range: build
	$(PYTHON) runs/reference_range.py > runs/reference_range.md.new && mv runs/reference_range.md.new runs/reference_range.md

# the hold states (both skews, a 600 ns window) and the supply sags with the LO at +1 dBm, at the five
# corners, all runs side by side (about 80 minutes on 8 cores)
start-lo: build
	$(PYTHON) runs/start_lo.py > runs/start_lo.md.new && mv runs/start_lo.md.new runs/start_lo.md

# the largest HBT voltage against RF input level at +1 dBm LO, at the five corners (about 15 minutes on 8 cores)
rf-abs-max: build
	$(PYTHON) runs/rf_abs_max.py > runs/rf_abs_max.md.new && mv runs/rf_abs_max.md.new runs/rf_abs_max.md

# en low pulses of every width with the LO at +1 dBm, at tt and ff_hot (about 15 minutes on 8 cores)
en-pulse-lo: build
	$(PYTHON) runs/en_pulse_lo.py > runs/en_pulse_lo.md.new && mv runs/en_pulse_lo.md.new runs/en_pulse_lo.md

# time steps of the wake and model benches, each chosen by a convergence run (each about 20 minutes)
wake-timestep: build
	$(SIGNOFF) sim signoff/wasiq.toml wake --corner tt,ss_hot,ff_cold --samples 0
	$(PYTHON) -m runs.wake_timestep > runs/wake_timestep.md.new && mv runs/wake_timestep.md.new runs/wake_timestep.md

model-timestep: build
	$(SIGNOFF) sim signoff/wasiq.toml model --corner tt,ss_hot --samples 0
	$(PYTHON) -m runs.model_timestep > runs/model_timestep.md.new && mv runs/model_timestep.md.new runs/model_timestep.md

# split against merged MOS fingers (about 30 minutes)
extraction-merge: build
	rm -rf build/extraction_merge
	$(SIGNOFF) sim signoff/wasiq.toml conv --corner tt,ss_hot --samples 0 --at plo=-4 --at lo_skew_db=3 --out build/extraction_merge/conv
	$(SIGNOFF) sim signoff/wasiq.toml wake --corner ss_hot --samples 0 --out build/extraction_merge/wake
	$(SIGNOFF) sim signoff/bias.toml bias_start --corner ff_hot --samples 0 --out build/extraction_merge/bias_start
	$(PYTHON) -m runs.extraction_merge > runs/extraction_merge.md.new && mv runs/extraction_merge.md.new runs/extraction_merge.md

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

# The configurations run one after another, each on every core. Side by side they put three
# times as many runs as cores on the machine, and each run then took about a sixth more CPU time
# (27 conv runs on 8 cores against 9). Each log is printed as its configuration ends.
check: build test
	@mkdir -p build/check; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/check/$$name.log 2>&1 || status=1; \
	  cat build/check/$$name.log; \
	done; \
	echo "signoff/pending:"; sed 's/^/  /' signoff/pending; \
	exit $$status

clean:
	rm -rf build
