* opamp, written by todampsizer netlist from design/opamp_sizes.json
.subckt opamp vdd vss inp inn out en clamp bias_ok
XMC out clamp vss vss sg13_hv_nmos w=10u l=0.5u ng=2
Xcore vdd vss inp inn out ibias opamp_core
Xbias vdd vss en ibias bias_ok opamp_bias
.ends opamp
