# ilmfastrail build and tests

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/sar_trim_cosim.vvp
RTL := rtl/sar_trim_cosim.sv rtl/sar_trim.sv
WHOLE_TT := build/signoff/ldo.sim.whole/spec/whole/tt

.PHONY: all rtl whole-tt test pytest signoff sizing crossings gds clean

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

clean:
	rm -rf build
