PDK_ROOT ?= /opt/pdk
HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON   ?= python3
CORES    ?= $(shell nproc)
BUILD    := build
export TMPDIR := /tmp

.PHONY: all logic pulse test tools-test signoff resets clean

all: logic

# LOGIC
logic: $(BUILD)/logic/stim_ctrl.spice

$(BUILD)/logic/stim_ctrl.json: rtl/stim_ctrl.sv
	mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/synth.log -p "read_liberty -lib $(LIBERTY); read_verilog -sv $<; synth -top stim_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; \
	  abc -liberty $(LIBERTY) -dont_use *lpflow* -dont_use *clkinv*; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean; check -assert; tee -o $(BUILD)/logic/stat.txt stat; write_json $@"

$(BUILD)/logic/stim_ctrl.spice: $(BUILD)/logic/stim_ctrl.json tools/gate_netlist.py
	$(PYTHON) tools/gate_netlist.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@ --top stim_ctrl --liberty $(LIBERTY)

# CHECKS
tools-test:
	$(PYTHON) -m pytest -q tests

signoff: logic
	status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config -j $(CORES) || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: tools-test signoff

# ONE PULSE AT TYPICAL
pulse: logic
	signoff sim signoff/stim.toml pulse_rc --corner tt --out $(BUILD)/pulse
	$(PYTHON) tools/plot_pulse.py $$(ls -d $(BUILD)/pulse/spec/pulse_rc/tt*)/pulse_rc.raw $(BUILD)/pulse/pulse_rc_tt.png

# RESETS WITH THE CLOCK STOPPED: phase 1, interphase, phase 2 before and after the handover
resets: logic
	signoff sim signoff/stim.toml reset --corner tt --at treset=60.3e-6,115.3e-6,140.3e-6,185.3e-6 -j $(CORES) --out $(BUILD)/resets

clean:
	rm -rf $(BUILD)
