# Functional models of the kit cells
yosys read_liberty -ignore_miss_func $::env(TYPICAL_LIB)
yosys setattr -set cell_pin 1 sky130_fd_sc_hd__*/x:*

yosys read_verilog $::env(GOLD)
yosys rename stim_logic gold
yosys read_verilog $::env(GATE)
yosys rename stim_logic gate
yosys hierarchy -check

# Cells without function
yosys delete gate/t:*__tapvpwrvgnd_* gate/t:*__fill_* gate/t:*__decap_* gate/t:*__diode_*

# Hide the cells' pin names after flattening, so that nets match by net name and registers by instance
# name (INSTANCE.IQ): a pin swap of the resizer would otherwise pair unequal pins.
yosys flatten gold gate
yosys select -assert-none gold/t:sky130_fd_sc_hd__* gate/t:sky130_fd_sc_hd__*
yosys rename -hide gold/a:cell_pin gate/a:cell_pin

# Model each clock and asynchronous reset on one global clock, so that a register moved to another
# clock or reset is caught.
yosys clk2fflogic
yosys opt_clean

yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple -seq 5
yosys equiv_induct -seq 5
yosys tee -o $::env(STATUS) equiv_status
