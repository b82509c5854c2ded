# ---------------------------------------------------------------------------
# power_repair.tcl: fanout repair of the synthesised logic
# ---------------------------------------------------------------------------
read_lef $::env(POWER_TECH_LEF)
read_lef $::env(POWER_CELL_LEF)
read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_NETLIST)
link_design reaslope_logic
create_clock -name clk -period 6.25 [get_ports clk]
initialize_floorplan -utilization 30 -aspect_ratio 1 -core_space 5 -site unithd

# The Gray bus is left alone here: power_sta.tcl gives it its own drivers
# and wire load.
set latches [get_cells -filter "ref_name == sky130_fd_sc_hd__dlxtn_1"]
set_dont_touch [get_nets -of_objects [get_pins -of_objects $latches -filter "lib_pin_name == D"]]

# Unplaced, so only fanout, slew and the Liberty's capacitance limits drive
# the repair. Without it the column select and latch control nets reach
# fanouts of several hundred and slews of 10 to 17 ns, and OpenSTA reads
# the power tables far outside their 1.5 ns range.
set_dont_use {*lpflow* *probe* *dly*}
set_max_fanout 16 [current_design]
repair_design
write_verilog $::env(POWER_REPAIRED)
