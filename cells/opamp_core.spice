* opamp_core, written by todampsizer netlist from design/opamp_sizes.json
.subckt opamp_core vdd vss inp inn out ibias
XM1 mir inn tail tail sg13_hv_pmos w=150u l=0.5u ng=4
XM2 st1 inp tail tail sg13_hv_pmos w=150u l=0.5u ng=4
XM3 mir mir vss vss sg13_hv_nmos w=4u l=1u ng=2
XM4 st1 mir vss vss sg13_hv_nmos w=4u l=1u ng=2
XM5 tail ibias vdd vdd sg13_hv_pmos w=12u l=1u ng=4
XM6 out st1 vss vss sg13_hv_nmos w=56u l=1u ng=28
XM7 out ibias vdd vdd sg13_hv_pmos w=84u l=1u ng=28
XM8 ibias ibias vdd vdd sg13_hv_pmos w=3u l=1u ng=1
XRZ1 st1 rz1 vss rppd w=1u l=13u b=0
XRZ2 rz1 rz2 vss rppd w=1u l=13u b=0
XRZ3 rz2 rz3 vss rppd w=1u l=13u b=0
XRZ4 rz3 cz vss rppd w=1u l=13u b=0
XCC cz out cap_cmim w=29.5u l=29.5u
.ends opamp_core
