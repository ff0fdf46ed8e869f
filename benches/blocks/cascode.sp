Cascode block: DX against DT at full scale
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/stim_cascode.spice
.param vdd=1.8

VLVDD lvdd 0 {vdd}
VDT dt 0 1
IDAC dx 0 1.125m
XCAS dt dx lvdd 0 stim_cascode

.control
dc VDT 0.1 9.5 0.05
meas dc dx_at_9v5 find v(dx) at=9.5
meas dc dx_at_0v3 find v(dx) at=0.3
.endc
.end
