* opamp_core, written by todampsizer netlist from design/opamp_sizes.json
.subckt opamp_core vdd vss inp inn out ibias
XM1 mir inn tail tail sg13_hv_pmos w=187.8u l=0.5u ng=20
XM2 st1 inp tail tail sg13_hv_pmos w=187.8u l=0.5u ng=20
XM3 mir mir vss vss sg13_hv_nmos w=11.78u l=1u ng=2
XM4 st1 mir vss vss sg13_hv_nmos w=11.78u l=1u ng=2
XM5 tail ibias vdd vdd sg13_hv_pmos w=28.32u l=1u ng=8
XM6 out st1 vss vss sg13_hv_nmos w=85.35u l=1u ng=15
XM7 out ibias vdd vdd sg13_hv_pmos w=102.66u l=1u ng=29
XM8 ibias ibias vdd vdd sg13_hv_pmos w=3.54u l=1u ng=1
XRZ1 st1 rz1 vss rppd w=1u l=10.21u b=0
XRZ2 rz1 cz vss rppd w=1u l=10.21u b=0
XCC cz out cap_cmim w=40.58u l=40.58u
.ends opamp_core
