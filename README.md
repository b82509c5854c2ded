# reaslope

reaslope is a hard macro for the readout IC of a large-area CMOS X-ray flat panel: 256 columns of
10-bit single-slope ADCs on SKY130 with a trimmed ramp. Each column converts the delta-reset sample of
a 3T pixel within a 10.8 us row for under 30 uW.

## 1. Status

The first cut of the blocks is under way. No row of the specification is measured yet, so the
sign-off ends at SIGNOFF OPEN and every open item is listed in signoff/pending. Only SIGNOFF PASS is
signed off.

## 2. Commands

The project needs the `signoff` command (the sign-off tool), ngspice 45 with d_cosim, Icarus Verilog
and Python 3.

| command | what it does |
|---|---|
| `make` | builds the logic and runs a block bench at typical |
| `make test` | what CI runs: `signoff run signoff/reaslope.toml` |
