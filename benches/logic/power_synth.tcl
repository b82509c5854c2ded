# ---------------------------------------------------------------------------
# power_synth.tcl: conversion logic onto sky130_fd_sc_hd for power
# ---------------------------------------------------------------------------
yosys -import

set liberty $::env(POWER_LIBERTY)
set netlist $::env(POWER_NETLIST)
set sources $::env(POWER_RTL)

# read
read_liberty -lib $liberty
read_slang -DSKY130_CELLS --top reaslope_logic -G N_COLS=256 {*}$sources
hierarchy -check -top reaslope_logic

# map
synth -top reaslope_logic -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# check and write
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
