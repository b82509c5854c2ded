# ---------------------------------------------------------------------------
# power_sta.tcl: power of the logic at one row's activity
# ---------------------------------------------------------------------------
read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_NETLIST)
link_design reaslope_logic
create_clock -name clk -period 6.25 [get_ports clk]

# ---------------------------------------------------------------------------
# Gray bus
# ---------------------------------------------------------------------------
# The Gray bits are the nets on the latch data pins. Each bit runs across the
# bank in four segments, each driven by a buf_16 from the counter flop and
# carrying a quarter of the columns and of the wire load. A dfrtp_1 is rated
# for 0.17 pF, and one driver for the whole 3.75 pF would leave 3.8 ns edges
# at the latches, outside the Liberty's 1.5 ns range.
set segments 4
set latches [get_cells -filter "ref_name == sky130_fd_sc_hd__dlxtn_1"]
set data_pins [get_pins -of_objects $latches -filter "lib_pin_name == D"]
puts "gray_latch_pins [llength $data_pins]"

set bits 0
set drivers 0
foreach pin $data_pins {
    set net [get_nets -of_objects $pin]
    set name [get_full_name $net]
    if {![info exists bit_of($name)]} {
        set bit_of($name) $bits
        for {set segment 0} {$segment < $segments} {incr segment} {
            set bus($bits,$segment) [make_net gray_bus_${bits}_$segment]
            set driver gray_driver_${bits}_$segment
            make_instance $driver sky130_fd_sc_hd__buf_16
            connect_pin $net [get_pins $driver/A]
            connect_pin $bus($bits,$segment) [get_pins $driver/X]
            set_load [expr {$::env(POWER_GRAY_LOAD_PF) / $segments}] $bus($bits,$segment)
            incr drivers
        }
        set loads($bits) 0
        incr bits
    }
    set bit $bit_of($name)
    disconnect_pin $net $pin
    connect_pin $bus($bit,[expr {$loads($bit) % $segments}]) $pin
    incr loads($bit)
}
puts "gray_bits $bits"
puts "gray_drivers $drivers"
for {set bit 0} {$bit < $bits} {incr bit} {
    puts "gray_bus $bit loads $loads($bit)"
}

# ---------------------------------------------------------------------------
# Activity and power
# ---------------------------------------------------------------------------
read_vcd -scope power_tb/u_dut $::env(POWER_VCD)
report_activity_annotation -report_unannotated
report_power -digits 6
