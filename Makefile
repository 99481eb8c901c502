# ilmfastrail build and tests

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/ctrl_cosim.vvp
RTL := rtl/ctrl_cosim.sv rtl/ctrl.sv rtl/sar_trim.sv
WHOLE_TT := build/signoff/ldo.sim.whole/spec/whole/tt

.PHONY: all rtl whole-tt test pytest signoff sizing crossings gds clean psrr residual drift noise

# main job: the whole bench at tt and its plot
all: doc/whole_tt.png

# co-simulation model of the logic
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

whole-tt: $(VVP) gds
	signoff sim signoff/ldo.toml whole --corner tt --samples 0 -j $(JOBS)

doc/whole_tt.png: whole-tt benches/plot_whole.py
	$(PYTHON) benches/plot_whole.py $(WHOLE_TT) $@

# pytest, then signoff run on each configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(VVP) gds
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config -j $(JOBS); done

# gm/ID and delay tables
sizing:
	$(PYTHON) sizing/gmid.py --out build/sizing
	$(PYTHON) sizing/lvlshift_delay.py --out build/sizing

# drawn error amplifier
gds:
	$(PYTHON) layout/ea.py build/gds/ea.gds

# range crossings, outside CI
# This target exits non-zero, because --corner also holds the rows stated at tt alone, such as
# ea_current, to the crossings (doc/crossings.md).
CROSSINGS := ff_hot_lowv,ss_cold_lowrc,ff_cold_highrc,sf_hot,fs_cold

crossings: $(VVP) gds
	mkdir -p build
	cat signoff/ldo.toml benches/crossing_corners.toml > build/crossings.toml
	@# the log first, then its text: a pipe into tee would hide a failed run's exit status
	signoff sim build/crossings.toml loadstep loop ripple line untrimmed ea lvlshift whole seq short \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) > build/crossings.log; \
		status=$$?; cat build/crossings.log; exit $$status

DATASHEET_RUNS := build/signoff/datasheet.sim
SIGNOFF_VALUES := build/signoff/ldo/spec/values.csv

.PHONY: datasheet startup-curve
# start-up curve: sequence case 16 at tt
# The leading '-' keeps going past signoff's exit status, because --at holds every seq row to case
# 16, and rows meant for other cases (PORB held low, a recalibration) read as misses there. The
# plot script fails on its own if the run left no waveforms.
startup-curve: $(VVP) gds
	-signoff sim signoff/ldo.toml seq --corner tt --at seqcase=16 -j 1
	$(PYTHON) doc/startup_curve.py build/signoff/ldo.sim.seq/spec/seq/tt_seqcase_16.0 doc/startup.png

datasheet: gds
	@test -f $(SIGNOFF_VALUES) || { echo "$(SIGNOFF_VALUES) is missing: run signoff run signoff/ldo.toml first"; exit 1; }
	mkdir -p build
	cat signoff/ldo.toml benches/datasheet_benches.toml > build/datasheet.toml
	signoff sim build/datasheet.toml curve_loadstep --corner ss_hot --samples 0 -j $(JOBS)
	signoff sim build/datasheet.toml curve_loop --corner tt,ss_hot --samples 0 -j $(JOBS) --at iload=0,4e-4,8e-4
	$(PYTHON) doc/datasheet_curves.py $(DATASHEET_RUNS).curve_loadstep/spec/curve_loadstep \
		$(DATASHEET_RUNS).curve_loop/spec/curve_loop doc
	$(PYTHON) doc/datasheet_table.py $(SIGNOFF_VALUES) doc/datasheet.md

# transistor records, outside CI
DIES ?= 16

drift: $(VVP) gds
	mkdir -p build
	cat signoff/ldo.toml benches/drift.toml > build/drift.toml
	$(PYTHON) benches/drift.py --config build/drift.toml --dies $(DIES) -j $(JOBS) --out build/drift --doc doc/drift.md

NOISE_CORNERS := tt,ss_hot,ss_cold,ff_cold

noise: gds
	mkdir -p build
	cat signoff/ldo.toml benches/noise.toml > build/noise.toml
	$(PYTHON) benches/noise.py record --config build/noise.toml --corners $(NOISE_CORNERS) -j $(JOBS) \
		--out build/noise/run --doc doc/noise.md --plot doc/noise.png

clean:
	rm -rf build

# model records, outside CI
RECORD_CORNERS := tt,ss_hot,ss_cold,ff_cold
RECORDS := build/signoff/records.sim

build/records.toml: signoff/ldo.toml benches/records_benches.toml
	mkdir -p build
	cat signoff/ldo.toml benches/records_benches.toml > $@

psrr: $(VVP) gds build/records.toml
	signoff sim build/records.toml psrr_sweep --corner $(RECORD_CORNERS) --samples 0 -j $(JOBS) \
		> build/psrr.log; status=$$?; cat build/psrr.log; \
	$(PYTHON) benches/plot_records.py psrr $(RECORDS).psrr_sweep/spec \
		"signoff sim build/records.toml psrr_sweep --corner $(RECORD_CORNERS) --samples 0"; exit $$status

residual: $(VVP) gds build/records.toml
	signoff sim build/records.toml die_spread --corner tt --samples 16 -j $(JOBS) > build/spread.log
	$(PYTHON) benches/plot_records.py spread $(RECORDS).die_spread/spec x
	signoff sim build/records.toml residual --corner tt --samples 0 -j 1 > build/residual.log; \
		status=$$?; cat build/residual.log; \
	$(PYTHON) benches/plot_records.py residual $(RECORDS).residual/spec \
		"make residual: signoff sim build/records.toml die_spread --corner tt --samples 16, then residual --corner tt" \
		$(RECORDS).die_spread/spec; exit $$status
