* opamp_core, written by todampsizer netlist from design/opamp_sizes.json
.subckt opamp_core vdd vss inp inn out ibias
XM1 mir inn tail tail sg13_hv_pmos w=68.64u l=0.5u ng=8
XM2 st1 inp tail tail sg13_hv_pmos w=68.64u l=0.5u ng=8
XM3 mir mir vss vss sg13_hv_nmos w=2.76u l=1.07u ng=2
XM4 st1 mir vss vss sg13_hv_nmos w=2.76u l=1.07u ng=2
XM5 tail ibias vdd vdd sg13_hv_pmos w=21.81u l=2u ng=3
XM6 out st1 vss vss sg13_hv_nmos w=47.95u l=1.07u ng=35
XM7 out ibias vdd vdd sg13_hv_pmos w=189.02u l=2u ng=26
XM8 ibias ibias vdd vdd sg13_hv_pmos w=7.27u l=2u ng=1
XRZ1 st1 rz1 vss rppd w=1u l=10.44u b=0
XRZ2 rz1 rz2 vss rppd w=1u l=10.44u b=0
XRZ3 rz2 rz3 vss rppd w=1u l=10.44u b=0
XRZ4 rz3 rz4 vss rppd w=1u l=10.44u b=0
XRZ5 rz4 rz5 vss rppd w=1u l=10.44u b=0
XRZ6 rz5 cz vss rppd w=1u l=10.44u b=0
XCC cz out cap_cmim w=25.53u l=25.53u
.ends opamp_core
