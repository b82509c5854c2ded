# ---------------------------------------------------------------------------
# Makefile: reaslope build, benches and checks
# ---------------------------------------------------------------------------
RTL = rtl/seq.sv rtl/gray_cnt.sv rtl/col_latch.sv rtl/clock_gate.sv rtl/readout.sv rtl/reaslope_logic.sv
CONFIG = signoff/reaslope.toml

.PHONY: all rtl layout unit test clean fpn-corners crossings crossing-runs FORCE

# row bench at typical: each column's input and code
all: rtl
	signoff sim $(CONFIG) row --corner tt

rtl: build/rtl/row_logic

build/rtl/row_logic: $(RTL) benches/logic/row_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# GDS of the column's four cells and the picture's column cell, and the extracted cells
layout:
	python3 layout/column.py build/gds
	python3 layout/extracted.py

# tests of the project's own measurement scripts
unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

test: rtl layout unit
	signoff run signoff/column.toml
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# FPN at the extreme corners
# ---------------------------------------------------------------------------
fpn-corners:
	mkdir -p build
	signoff sim -j 2 $(CONFIG) fpn --corner slow_cold,fast_hot --samples 30 --out build/fpn-corners > build/fpn-corners.log 2>&1; \
	status=$$?; cat build/fpn-corners.log; test $$status -eq 0
	grep '^fpn_offset,' build/fpn-corners/spec/values.csv

# ---------------------------------------------------------------------------
# Crossings of the specification's ranges, outside CI
# ---------------------------------------------------------------------------
CROSSING_CONFIG  = crossings/reaslope.toml
CROSSINGS        = ss_lv_cold ss_lv_hot ss_hv_cold ss_hv_hot ff_lv_cold ff_lv_hot ff_hv_cold ff_hv_hot ss_rc_low ff_rc_high
CROSSING_BENCHES = sink bias iref trim_dac droop cmp_tran cmp_stb ramp_stb ramp_tran servo_stb row
CROSSING_JOBS    = 3
CROSSING_RUNS    = $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),$(c)/$(b)))

# Each run is redone on every call. A failed run leaves its log but no
# stamp, and the collector reports it.
crossings: rtl
	-$(MAKE) -k -j $(CROSSING_JOBS) crossing-runs
	python3 crossings/collect.py --config $(CROSSING_CONFIG) build/crossings $(CROSSING_RUNS)

crossing-runs: $(addprefix build/crossings/,$(addsuffix /done,$(CROSSING_RUNS)))

build/crossings/%/done: FORCE
	rm -rf $(@D)
	mkdir -p $(@D)
	signoff sim -j 1 $(CROSSING_CONFIG) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --out $(@D)/run > $(@D)/sim.log 2>&1; \
	status=$$?; echo "signoff sim exit $$status" >> $(@D)/sim.log; test $$status -eq 0
	touch $@

FORCE:

clean:
	rm -rf build
