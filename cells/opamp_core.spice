* opamp_core, written by todampsizer netlist from design/opamp_sizes.json
.subckt opamp_core vdd vss inp inn out ibias
XM1 mir inn tail tail sg13_hv_pmos w=51.06u l=0.5u ng=6
XM2 st1 inp tail tail sg13_hv_pmos w=51.06u l=0.5u ng=6
XM3 mir mir vss vss sg13_hv_nmos w=1.94u l=1u ng=2
XM4 st1 mir vss vss sg13_hv_nmos w=1.94u l=1u ng=2
XM5 tail ibias vdd vdd sg13_hv_pmos w=7.7u l=1u ng=2
XM6 out st1 vss vss sg13_hv_nmos w=42.68u l=1u ng=44
XM7 out ibias vdd vdd sg13_hv_pmos w=84.7u l=1u ng=22
XM8 ibias ibias vdd vdd sg13_hv_pmos w=3.85u l=1u ng=1
XRZ1 st1 rz1 vss rppd w=1u l=10.7u b=0
XRZ2 rz1 rz2 vss rppd w=1u l=10.7u b=0
XRZ3 rz2 rz3 vss rppd w=1u l=10.7u b=0
XRZ4 rz3 rz4 vss rppd w=1u l=10.7u b=0
XRZ5 rz4 rz5 vss rppd w=1u l=10.7u b=0
XRZ6 rz5 rz6 vss rppd w=1u l=10.7u b=0
XRZ7 rz6 rz7 vss rppd w=1u l=10.7u b=0
XRZ8 rz7 cz vss rppd w=1u l=10.7u b=0
XCC cz out cap_cmim w=22.21u l=22.21u
.ends opamp_core
