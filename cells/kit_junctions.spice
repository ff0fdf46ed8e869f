* p-well to deep n-well junction, included in every simulation through signoff/stim.toml
* The kit's combined model of this junction carries a series resistor of 900e-12 Ohm um2, which ngspice turns into a
* node 1.5 pOhm from the well. It stalls the run (time step too small) once the well floats between its two
* switches. The kit's own model without the resistor is used instead, scaled by the combined library's corner
* parameters so that its capacitance is the same. The configurations include that model file from $PDK_ROOT before
* this one.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj/0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}

* The subcircuit takes the model's name, as the combined library's diodes do, so that the schematics read the same.
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor A C area=1 perim=1
DJUNCTION A C sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={perim}
.ends
