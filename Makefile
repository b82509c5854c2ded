# ---------------------------------------------------------------------------
# Makefile: reaslope build and checks
# ---------------------------------------------------------------------------
RTL = rtl/seq.sv rtl/gray_cnt.sv rtl/col_latch.sv rtl/clock_gate.sv rtl/readout.sv rtl/reaslope_logic.sv

.PHONY: all rtl test clean

all: rtl
	signoff sim signoff/reaslope.toml sink --corner tt

rtl: build/rtl/row_logic

build/rtl/row_logic: $(RTL) benches/logic/row_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test: rtl
	signoff run signoff/reaslope.toml

clean:
	rm -rf build
