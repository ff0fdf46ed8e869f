# The kit's Magic start-up file and the decks' model lines read PDK_ROOT from the environment.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON   ?= python3
CORES    ?= $(shell nproc)
BUILD    := build
RTL      := rtl/stim_ctrl.sv rtl/stim_test.sv rtl/stim_logic.sv
PULSE_MINUTES := 15 to 25
export TMPDIR := /tmp

.PHONY: all logic cosim pulse test tools-test signoff resets crossed clean layout flow sweep order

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
logic: $(BUILD)/logic/stim_logic.spice $(BUILD)/logic/stim_logic_pulse.spice cosim

$(BUILD)/logic/stim_logic.json: $(RTL)
	mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/synth.log -p "read_liberty -lib $(LIBERTY); read_verilog -sv $(RTL); synth -top stim_logic -flatten; \
	  dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; \
	  abc -liberty $(LIBERTY) -dont_use *lpflow* -dont_use *clkinv*; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  delete t:\$$scopeinfo; opt_clean; check -assert; tee -o $(BUILD)/logic/stat.txt stat; write_json $@"

$(BUILD)/logic/stim_logic.spice: $(BUILD)/logic/stim_logic.json tools/gate_netlist.py signoff/stim.toml
	@for cell in $$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' $(BUILD)/logic/stat.txt | sort -u); do \
	  grep -A1 "^name = \"$$cell\"" signoff/stim.toml | grep -q '^parasitics = "c"' || \
	    { echo "signoff/stim.toml has no extracted entry for $$cell (tools/kit_cells.py)"; exit 1; }; \
	  test $$(grep -o "\"$$cell\"" signoff/stim.toml | wc -l) -eq 3 || \
	    { echo "the model and testmode benches of signoff/stim.toml do not both list $$cell"; exit 1; }; \
	done
	$(PYTHON) tools/gate_netlist.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@ --top stim_logic --liberty $(LIBERTY)

# The pulse benches drive TEST, TCLK and SCAN_EN low, which holds the test sequencer in reset. They simulate the
# logic synthesised with those pins tied low (68 cells against about 195), proven equal to the whole netlist
# under the same ties: the whole netlist made every channel run two and a half times slower. Outputs that
# would share one net (T_D and SCAN_OUT, both low) are split onto tie cells of their own: the gate-netlist writer
# names a net once, and the other port would be left unconnected.
$(BUILD)/logic/stim_logic_pulse.json: $(RTL) benches/stim_logic_pulse.sv
	mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/synth_pulse.log -p "read_liberty -lib $(LIBERTY); read_verilog -sv $(RTL) benches/stim_logic_pulse.sv; \
	  synth -top stim_logic_pulse -flatten; \
	  dfflibmap -liberty $(LIBERTY) -dont_use *lpflow*; \
	  abc -liberty $(LIBERTY) -dont_use *lpflow* -dont_use *clkinv*; \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  delete t:\$$scopeinfo; opt_clean; splitnets -ports; opt_clean; \
	  check -assert; rename stim_logic_pulse stim_logic; \
	  tee -o $(BUILD)/logic/stat_pulse.txt stat; write_json $@; write_verilog -noattr $(BUILD)/logic/stim_logic_pulse.v"

$(BUILD)/logic/stim_logic_pulse.spice: $(BUILD)/logic/stim_logic_pulse.json $(BUILD)/logic/stim_logic.json tools/gate_netlist.py \
  flow/pulse_equivalence.tcl benches/stim_logic_pulse.sv signoff/stim.toml
	yosys -q -p "read_json $(BUILD)/logic/stim_logic.json; write_verilog -noattr $(BUILD)/logic/stim_logic.v"
	GOLD=$(BUILD)/logic/stim_logic.v GATE=$(BUILD)/logic/stim_logic_pulse.v TIES=benches/stim_logic_pulse.sv \
	  TYPICAL_LIB=$(LIBERTY) STATUS=$(BUILD)/logic/pulse_equivalence.txt \
	  yosys -q -l $(BUILD)/logic/pulse_equivalence.log -c flow/pulse_equivalence.tcl > /dev/null
	grep -q "Found [1-9][0-9]* \$$equiv cells" $(BUILD)/logic/pulse_equivalence.txt
	grep -q "are proven and 0 are unproven" $(BUILD)/logic/pulse_equivalence.txt || \
	  { echo "the pulse netlist is not proven equal to the whole one"; exit 1; }
	@for cell in $$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' $(BUILD)/logic/stat_pulse.txt | sort -u); do \
	  grep -A1 "^name = \"$$cell\"" signoff/stim.toml | grep -q '^parasitics = "c"' || \
	    { echo "signoff/stim.toml has no extracted entry for $$cell (tools/kit_cells.py)"; exit 1; }; \
	done
	$(PYTHON) tools/gate_netlist.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@ --top stim_logic --liberty $(LIBERTY)

# LOGIC EVENT-DRIVEN IN THE CHANNEL BENCHES
# exits, pulse_r and the model and testmode benches run each gate netlist in Icarus inside ngspice (d_cosim), between
# kit cells that receive every input and drive every output. The kit's functional models run with UNIT_DELAY empty:
# tools/cosim_netlist.py gives each cell's output the typical Liberty delay at its load instead.
# ngspice's operating point sees the logic's outputs before Icarus has run, so the subcircuit returns each output
# that is high at rest inverted. The rest state is read with each gate sense following its switch's gate.
COSIM_SENSES := --follow ON0=H0 --follow ON1=H1 --follow GON0=G0 --follow GON1=G1
KIT_VERILOG := $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v

cosim: $(BUILD)/logic/stim_logic_pulse_cosim.spice $(BUILD)/logic/stim_logic_cosim.spice \
  $(BUILD)/logic/stim_logic_pulse_zero_cosim.spice

# $(call cosim_netlist,GATE NETLIST,OUTPUT NAME,DELAY SCALE)
define cosim_netlist
	$(PYTHON) tools/cosim_netlist.py $(BUILD)/logic/$(1).json $(HD)/spice/sky130_fd_sc_hd.spice $(LIBERTY) --top stim_logic \
	  --gate-spice $(BUILD)/logic/$(1).spice --kit-verilog $(KIT_VERILOG) \
	  --define FUNCTIONAL --define UNIT_DELAY= $(COSIM_SENSES) --delay-scale $(3) \
	  --program $(BUILD)/logic/$(2).vvp --program-in-deck '$$ROOT/$(BUILD)/logic/$(2).vvp' \
	  --verilog $(BUILD)/logic/$(2).v --spice $(BUILD)/logic/$(2).spice
	@for cell in $$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' $(BUILD)/logic/$(2).spice | sort -u); do \
	  grep -A1 "^name = \"$$cell\"" signoff/stim.toml | grep -q '^parasitics = "c"' && \
	    test $$(grep -o "\"$$cell\"" signoff/stim.toml | wc -l) -eq 3 || \
	    { echo "signoff/stim.toml does not list $$cell extracted and in the model and testmode benches"; \
	      rm -f $(BUILD)/logic/$(2).spice; exit 1; }; \
	done
endef

COSIM_DEPENDS := tools/cosim_netlist.py tools/gate_netlist.py signoff/stim.toml

$(BUILD)/logic/stim_logic_pulse_cosim.spice: $(BUILD)/logic/stim_logic_pulse.spice $(COSIM_DEPENDS)
	$(call cosim_netlist,stim_logic_pulse,stim_logic_pulse_cosim,1)

$(BUILD)/logic/stim_logic_cosim.spice: $(BUILD)/logic/stim_logic.spice $(COSIM_DEPENDS)
	$(call cosim_netlist,stim_logic,stim_logic_cosim,1)

# exits and the model's pulse run the pulse netlist in zero time: with the cells' delays, the exit on RST_N in phase 1
# stopped at 3.30 us with "timestep too small", and the model's pulse on a time reversal in Icarus (doc/cosim.md)
$(BUILD)/logic/stim_logic_pulse_zero_cosim.spice: $(BUILD)/logic/stim_logic_pulse.spice $(COSIM_DEPENDS)
	$(call cosim_netlist,stim_logic_pulse,stim_logic_pulse_zero_cosim,0)

# LOGIC IN THE KIT'S STOCK OPENROAD FLOW: routed in build/flow, timed at the slow and fast corners, proven
# equivalent to the netlist above
flow: logic
	bash flow/run.sh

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
pulse: logic layout
	@$(PYTHON) -c "import matplotlib, numpy" 2>/dev/null || \
	  { echo "pulse: the plot needs the Python packages of requirements.txt (pip install -r requirements.txt)"; exit 1; }
	@echo "pulse_rc at tt: about $(PULSE_MINUTES) minutes of ngspice"
	rm -rf $(BUILD)/pulse
	-signoff sim signoff/stim.toml pulse_rc --corner tt --out $(BUILD)/pulse
	@raw=$$(ls -d $(BUILD)/pulse/spec/pulse_rc/tt*)/pulse_rc.raw; \
	grep -qi "error" $$(dirname $$raw)/run.log && { echo "pulse_rc: ngspice reported an error, see $$(dirname $$raw)/run.log"; exit 1; }; \
	test -s $$raw || { echo "pulse_rc: the simulation wrote no waveform"; exit 1; }; \
	$(PYTHON) tools/plot_pulse.py $$raw $(BUILD)/pulse/pulse_rc_tt.png && echo "plot: $(BUILD)/pulse/pulse_rc_tt.png"

# RESETS WITH THE CLOCK STOPPED: phase 1, interphase, phase 2 before and after the handover
resets: logic layout
	signoff sim signoff/stim.toml reset --corner tt --at treset=60.3e-6,115.3e-6,140.3e-6,185.3e-6 -j $(CORES) --out $(BUILD)/resets

# ELECTRODE SWEEP ON THE MODEL, from the block runs of the model bench at tt; two cases also on transistors
# The table, failures included, is kept in doc/electrode_sweep.md. About 40 minutes.
sweep: logic layout
	rm -rf $(BUILD)/sweep
	-signoff sim signoff/stim.toml model --corner tt --out $(BUILD)/sweep/bench
	test -s $(BUILD)/sweep/bench/spec/model/tt/model_parameters.txt
	$(PYTHON) model/sweep.py $(BUILD)/sweep/bench/spec/model/tt --corner tt --out doc/electrode_sweep.md \
	  --work $(BUILD)/sweep/runs --jobs $(CORES)

# PULSE_RC UNDER THE OTHER LINEAR SOLVER AND WITH THE ELEMENT ORDER REVERSED, at typical
# Three copies of the tracked tree run at once: as committed, without KLU, and with the element lines of the logic's
# and the core's netlists reversed. Each copy's rows must lie within benches/order_tolerances.txt of the first.
# About 20 minutes on 3 cores; doc/order.md keeps the result.
ORDER := $(BUILD)/order

order: logic layout
	rm -rf $(ORDER)
	for variant in committed sparse reversed; do \
	  mkdir -p $(ORDER)/$$variant/build && git ls-files | tar -cf - -T - | tar -xf - -C $(ORDER)/$$variant && \
	  cp -r $(BUILD)/logic $(BUILD)/layout $(ORDER)/$$variant/build/ || exit 1; \
	done
	sed -i 's/^\(\.option .*\) klu$$/\1/' $(ORDER)/sparse/benches/pulse_rc.sp
	! grep -q '^\.option .*klu' $(ORDER)/sparse/benches/pulse_rc.sp
	grep -q '^\.option .*klu' $(ORDER)/committed/benches/pulse_rc.sp
	$(PYTHON) tools/reversed_netlist.py $(BUILD)/logic/stim_logic_pulse.spice $(ORDER)/reversed/build/logic/stim_logic_pulse.spice
	$(PYTHON) tools/reversed_netlist.py $(BUILD)/layout/stim_core.spice $(ORDER)/reversed/build/layout/stim_core.spice
	for variant in committed sparse reversed; do \
	  (cd $(ORDER)/$$variant && signoff sim signoff/stim.toml pulse_rc --corner tt --out run > ../$$variant.log 2>&1) & \
	done; wait
	for variant in committed sparse reversed; do test -s $(ORDER)/$$variant/run/spec/values.csv || exit 1; done
	status=0; for variant in sparse reversed; do \
	  echo "$$variant against committed:"; \
	  $(PYTHON) tools/compare_rows.py $(ORDER)/committed/run/spec/values.csv $(ORDER)/$$variant/run/spec/values.csv \
	    benches/order_tolerances.txt || status=1; \
	done; exit $$status

# BLOCK BENCHES AT THE CROSSED CORNERS, from the schematic
crossed:
	signoff sim benches/crossed.toml cascode_block dac_block comp_block highside_block lowside_block -j 2 --out $(BUILD)/crossed

clean:
	rm -rf $(BUILD)
