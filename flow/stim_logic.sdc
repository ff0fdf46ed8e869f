# CLOCKS
create_clock -name CLK -period 1000 [get_ports CLK]
create_clock -name TCLK -period 50 [get_ports TCLK]

# Create the handover clock on the gate output fire_set = CMP && armed: the comparator's event clocks the
# handover register, at most once a pulse.
set fire_gate [get_pins -of_objects [get_nets pulse.fire_set] -filter "direction == output"]
if { [llength $fire_gate] != 1 } {
    error "no single driver of pulse.fire_set"
}
create_clock -name FIRE -period 1000 $fire_gate

# CLK and TCLK never run together, and the comparator's event comes at any time, so no path between the
# three is timed. Each crossing is a synchroniser or an asynchronous set or clear.
set_clock_groups -asynchronous -group CLK -group TCLK -group FIRE

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.015 [all_outputs]

# STATE, POL and CODE change just after a rising edge of CLK, TEST and SCAN_EN with TCLK
set_input_delay -clock CLK -max 20 [get_ports {STATE[*] POL CODE[*]}]
set_input_delay -clock CLK -min 0 [get_ports {STATE[*] POL CODE[*]}]
set_input_delay -clock TCLK -max 10 [get_ports {TEST SCAN_EN}]
set_input_delay -clock TCLK -min 0 [get_ports {TEST SCAN_EN}]

# Time no path from the comparator and the gate senses: they have no clock. The test sequencer synchronises
# them, and their other paths are asynchronous by design (the handover clock, its clear, the polarity
# register's clear, the drives).
set_false_path -from [get_ports {CMP ON0 ON1 GON0 GON1}]

# Time no path from RST_N: it releases the pulse registers while CLK is stopped at rest, and the test
# sequencer's registers through their own synchroniser.
set_false_path -from [get_ports RST_N]

# Outputs drive level shifters, not registers: each must settle before the next edge of the clock that
# launched it.
foreach clock {CLK TCLK FIRE} {
    set_output_delay -clock $clock 0 -add_delay [all_outputs]
}
