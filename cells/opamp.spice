* opamp, written by todampsizer netlist from design/opamp_sizes.json
.subckt opamp vdd vss inp inn out ibias
Xcore vdd vss inp inn out ibias opamp_core
.ends opamp
