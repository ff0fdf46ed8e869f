# Functional models of the kit cells
yosys read_liberty -ignore_miss_func $::env(TYPICAL_LIB)
yosys setattr -set cell_pin 1 sky130_fd_sc_hd__*/x:*

# Gate: the pulse benches' netlist
yosys read_verilog $::env(GATE)
yosys rename stim_logic gate

# Gold: the whole netlist inside the wrapper that ties TEST, TCLK and SCAN_EN low
yosys read_verilog $::env(GOLD)
yosys read_verilog -sv $::env(TIES)
yosys flatten stim_logic_pulse gate
yosys rename stim_logic_pulse gold
yosys delete stim_logic
yosys select -assert-none gold/t:sky130_fd_sc_hd__* gate/t:sky130_fd_sc_hd__* gold/t:stim_logic
yosys rename -hide gold/a:cell_pin gate/a:cell_pin

# The gate's buses are split into single-bit ports; split the gold's the same way.
yosys splitnets -ports gold

# The sequencer's registers sit in reset for good, so constant propagation removes them from the gold side.
yosys clk2fflogic
yosys opt -fast
yosys opt_clean

yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple -seq 5
yosys equiv_induct -seq 5
yosys tee -o $::env(STATUS) equiv_status
