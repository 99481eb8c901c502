# ilmfastrail: build, main job and tests.
#   make        the main job: the whole bench at tt (extracted ea) and its plot, doc/whole_tt.png
#   make test   pytest, then `signoff run` on each configuration in signoff/
#   make rtl    the logic's co-simulation model for ngspice (build/rtl/sar_trim_cosim.vvp)
#   make sizing the gm/ID and delay tables (build/sizing/)
#   make gds    the drawn error amplifier, build/gds/ea.gds (layout/ea.py)
#   make crossings  the short benches and the whole bench at the range crossings (outside CI),
#               results recorded by hand in doc/crossings.md. It exits non-zero as things stand:
#               --corner also holds the rows stated at tt alone to the crossings, and ea_current
#               (a 32 uA tt budget) reads 34.1 uA at ff_hot_lowv; see doc/crossings.md.
#   make psrr, make residual  model records (outside CI): doc/psrr.md, doc/residual.md
#   make datasheet  the datasheet's curves (extracted ea) and its table, typed from the last sign-off run
# Every simulation runs one ngspice thread; signoff spreads runs over the cores (-j).

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/sar_trim_cosim.vvp
RTL := rtl/sar_trim_cosim.sv rtl/sar_trim.sv
WHOLE_TT := build/signoff/ldo.sim.whole/spec/whole/tt

.PHONY: all rtl whole-tt test pytest signoff sizing crossings gds clean psrr residual

all: doc/whole_tt.png

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

whole-tt: $(VVP) gds
	signoff sim signoff/ldo.toml whole --corner tt --samples 0 -j $(JOBS)

doc/whole_tt.png: whole-tt benches/plot_whole.py
	$(PYTHON) benches/plot_whole.py $(WHOLE_TT) $@

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(VVP) gds
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config -j $(JOBS); done

sizing:
	$(PYTHON) sizing/gmid.py --out build/sizing
	$(PYTHON) sizing/lvlshift_delay.py --out build/sizing

gds:
	$(PYTHON) layout/ea.py build/gds/ea.gds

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

.PHONY: datasheet
datasheet: gds
	@test -f $(SIGNOFF_VALUES) || { echo "$(SIGNOFF_VALUES) is missing: run signoff run signoff/ldo.toml first"; exit 1; }
	mkdir -p build
	cat signoff/ldo.toml benches/datasheet_benches.toml > build/datasheet.toml
	signoff sim build/datasheet.toml curve_loadstep --corner ss_hot --samples 0 -j $(JOBS)
	signoff sim build/datasheet.toml curve_loop --corner tt,ss_hot --samples 0 -j $(JOBS) --at iload=0,4e-4,8e-4
	$(PYTHON) doc/datasheet_curves.py $(DATASHEET_RUNS).curve_loadstep/spec/curve_loadstep \
		$(DATASHEET_RUNS).curve_loop/spec/curve_loop doc
	$(PYTHON) doc/datasheet_table.py $(SIGNOFF_VALUES) doc/datasheet.md

clean:
	rm -rf build

# model records (outside CI): make psrr, make residual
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
