# ---------------------------------------------------------------------------
# Makefile: reaslope build, benches and checks
# ---------------------------------------------------------------------------
RTL = rtl/seq.sv rtl/gray_cnt.sv rtl/col_latch.sv rtl/clock_gate.sv rtl/readout.sv rtl/reaslope_logic.sv
CONFIG = signoff/reaslope.toml

.PHONY: all rtl layout unit test clean fpn-corners

# row bench at typical: each column's input and code
all: rtl
	signoff sim $(CONFIG) row --corner tt

rtl: build/rtl/row_logic

build/rtl/row_logic: $(RTL) benches/logic/row_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# column core GDS
layout:
	python3 layout/column.py build/gds

# tests of the project's own measurement scripts
unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

test: rtl layout unit
	signoff run $(CONFIG)

# ---------------------------------------------------------------------------
# FPN at the extreme corners
# ---------------------------------------------------------------------------
fpn-corners:
	mkdir -p build
	signoff sim -j 2 $(CONFIG) fpn --corner slow_cold,fast_hot --samples 30 --out build/fpn-corners > build/fpn-corners.log 2>&1; \
	status=$$?; cat build/fpn-corners.log; test $$status -eq 0
	grep '^fpn_offset,' build/fpn-corners/spec/values.csv

clean:
	rm -rf build
