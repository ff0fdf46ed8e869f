PDK_ROOT ?= /opt/pdk
HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON   ?= python3
CORES    ?= $(shell nproc)
BUILD    := build
PULSE_MINUTES := 15 to 25
export TMPDIR := /tmp

.PHONY: all logic pulse test tools-test signoff resets crossed clean layout

all: logic

# LAYOUT OF THE CORE
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/stim_core.gds $(BUILD)/layout/stim_core.spice

$(BUILD)/layout/stim_core.gds: layout/stim_core.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	CORE_GDS=$@ $(MAGIC) $< < /dev/null > $(BUILD)/layout/magic.log 2>&1
	test -s $@

# The channel simulates this extraction, with parallel fingers merged: Magic's own flat netlist holds 3,076
# transistors and made each channel run six times slower.
$(BUILD)/layout/stim_core.spice: $(BUILD)/layout/stim_core.gds layout/extract.tcl tools/merged_fingers.py
	rm -rf $(BUILD)/layout/extract && mkdir -p $(BUILD)/layout/extract
	cd $(BUILD)/layout/extract && CORE_GDS=../stim_core.gds CORE_NETLIST=stim_core.spice \
	  $(MAGIC) ../../../layout/extract.tcl < /dev/null > extract.log 2>&1
	grep -q "exttospice finished" $(BUILD)/layout/extract/extract.log
	$(PYTHON) tools/merged_fingers.py $(BUILD)/layout/extract/stim_core.spice $@

# LOGIC
logic: $(BUILD)/logic/stim_ctrl.spice

$(BUILD)/logic/stim_ctrl.json: rtl/stim_ctrl.sv
	mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/synth.log -p "read_liberty -lib $(LIBERTY); read_verilog -sv $<; synth -top stim_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; \
	  abc -liberty $(LIBERTY) -dont_use *lpflow* -dont_use *clkinv*; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean; check -assert; tee -o $(BUILD)/logic/stat.txt stat; write_json $@"

$(BUILD)/logic/stim_ctrl.spice: $(BUILD)/logic/stim_ctrl.json tools/gate_netlist.py signoff/stim.toml
	@for cell in $$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' $(BUILD)/logic/stat.txt | sort -u); do \
	  grep -A1 "^name = \"$$cell\"" signoff/stim.toml | grep -q '^parasitics = "c"' || \
	    { echo "signoff/stim.toml has no extracted entry for $$cell"; exit 1; }; \
	done
	$(PYTHON) tools/gate_netlist.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@ --top stim_ctrl --liberty $(LIBERTY)

# CHECKS
tools-test:
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config -j $(CORES) || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

test: tools-test signoff

# ONE PULSE AT TYPICAL
# signoff sim exits non-zero when a row is missed, so the plot follows whenever the run wrote its waveform.
pulse: logic
	@echo "pulse_rc at tt: about $(PULSE_MINUTES) minutes of ngspice"
	rm -rf $(BUILD)/pulse
	-signoff sim signoff/stim.toml pulse_rc --corner tt --out $(BUILD)/pulse
	@raw=$$(ls -d $(BUILD)/pulse/spec/pulse_rc/tt*)/pulse_rc.raw; \
	grep -qi "error" $$(dirname $$raw)/run.log && { echo "pulse_rc: ngspice reported an error, see $$(dirname $$raw)/run.log"; exit 1; }; \
	test -s $$raw || { echo "pulse_rc: the simulation wrote no waveform"; exit 1; }; \
	$(PYTHON) tools/plot_pulse.py $$raw $(BUILD)/pulse/pulse_rc_tt.png && echo "plot: $(BUILD)/pulse/pulse_rc_tt.png"

# RESETS WITH THE CLOCK STOPPED: phase 1, interphase, phase 2 before and after the handover
resets: logic
	signoff sim signoff/stim.toml reset --corner tt --at treset=60.3e-6,115.3e-6,140.3e-6,185.3e-6 -j $(CORES) --out $(BUILD)/resets

# BLOCK BENCHES AT THE CROSSED CORNERS, from the schematic
crossed:
	signoff sim benches/crossed.toml cascode_block dac_block comp_block highside_block lowside_block -j 2 --out $(BUILD)/crossed

clean:
	rm -rf $(BUILD)
