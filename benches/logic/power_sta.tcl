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
# The Gray bits are the nets on the latch data pins. A dfrtp_1 is rated for
# 0.17 pF, so each bit gets a buf_16 (rated for 5 pF) in front of its wire
# load; left on the flop, the tables would be read far outside their range.
set latches [get_cells -filter "ref_name == sky130_fd_sc_hd__dlxtn_1"]
set data_pins [get_pins -of_objects $latches -filter "lib_pin_name == D"]
puts "gray_latch_pins [llength $data_pins]"

# Only the latch pins move to the bus; any other load stays on the flop.
set bits 0
foreach pin $data_pins {
    set net [get_nets -of_objects $pin]
    set name [get_full_name $net]
    if {![info exists bus_bit($name)]} {
        set bus_bit($name) $bits
        set bus($bits) [make_net gray_bus_$bits]
        make_instance gray_driver_$bits sky130_fd_sc_hd__buf_16
        connect_pin $net [get_pins gray_driver_$bits/A]
        connect_pin $bus($bits) [get_pins gray_driver_$bits/X]
        set_load $::env(POWER_GRAY_LOAD_PF) $bus($bits)
        set loads($bits) 0
        incr bits
    }
    set bit $bus_bit($name)
    disconnect_pin $net $pin
    connect_pin $bus($bit) $pin
    incr loads($bit)
}
puts "gray_bits $bits"
for {set bit 0} {$bit < $bits} {incr bit} {
    puts "gray_bus $bit loads $loads($bit)"
}

# ---------------------------------------------------------------------------
# Activity and power
# ---------------------------------------------------------------------------
read_vcd -scope power_tb/u_dut $::env(POWER_VCD)
report_activity_annotation -report_unannotated
report_power -digits 6
