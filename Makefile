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
#   make drift  calibrate each mismatch die at -40 C and at 125 C, run it at the other end (outside CI),
#               recorded in doc/drift.md by benches/drift.py (DIES dies, 16 by default: about 25 min
#               at JOBS=2)
#   make noise  .noise estimate of the output noise in run mode at the four corners (outside CI),
#               recorded in doc/noise.md and doc/noise.png by benches/noise.py
# Every simulation runs one ngspice thread; signoff spreads runs over the cores (-j).

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/sar_trim_cosim.vvp
RTL := rtl/sar_trim_cosim.sv rtl/sar_trim.sv
WHOLE_TT := build/signoff/ldo.sim.whole/spec/whole/tt

.PHONY: all rtl whole-tt test pytest signoff sizing crossings drift noise gds clean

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
