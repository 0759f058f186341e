* opamp_bias, written by todampsizer netlist from design/opamp_sizes.json
.subckt opamp_bias vdd vss en ibias bias_ok
XMB1 nb nb vss vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_1 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_2 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_3 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_4 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_5 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_6 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_7 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_8 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_9 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_10 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_11 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_12 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_13 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_14 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_15 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB2_16 pb nb nr vss sg13_hv_nmos w=10u l=2u ng=1
XMB3 pb pb vdd vdd sg13_hv_pmos w=4u l=8u ng=1
XMB4 nb pb vdd vdd sg13_hv_pmos w=4u l=8u ng=1
XMB6 y pb vdd vdd sg13_hv_pmos w=4u l=8u ng=1
XMV1 y x vss vss sg13_hv_nmos w=10u l=2u ng=1
XMV3 ibias y x vss sg13_hv_nmos w=4u l=1u ng=1
XMP1 pc nb vss vss sg13_hv_nmos w=22u l=2u ng=4
XMP2 ibias y pc vss sg13_hv_nmos w=20u l=1u ng=2
XMS1 pb s vss vss sg13_hv_nmos w=0.5u l=10u ng=1
XMS2_1 s enb ms2_1 vdd sg13_hv_pmos w=0.5u l=10u ng=1
XMS2_2 ms2_1 vss ms2_2 vdd sg13_hv_pmos w=0.5u l=10u ng=1
XMS2_3 ms2_2 vss ms2_3 vdd sg13_hv_pmos w=0.5u l=10u ng=1
XMS2_4 ms2_3 vss ms2_4 vdd sg13_hv_pmos w=0.5u l=10u ng=1
XMS2_5 ms2_4 vss ms2_5 vdd sg13_hv_pmos w=0.5u l=10u ng=1
XMS2_6 ms2_5 vss ms2_6 vdd sg13_hv_pmos w=0.5u l=10u ng=1
XMS2_7 ms2_6 vss ms2_7 vdd sg13_hv_pmos w=0.5u l=10u ng=1
XMS2_8 ms2_7 vss ms2_8 vdd sg13_hv_pmos w=0.5u l=10u ng=1
XMS2_9 ms2_8 vss ms2_9 vdd sg13_hv_pmos w=0.5u l=10u ng=1
XMS2_10 ms2_9 vss vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
XMS3 s nb vss vss sg13_hv_nmos w=20u l=1u ng=2
XMD1 d ibias vdd vdd sg13_hv_pmos w=7.27u l=2u ng=1
XMD2 e d vss vss sg13_hv_nmos w=2u l=1u ng=1
XMD3 e vss vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
XMO1 bias_ok e vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XMO2 bias_ok e vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMI1 enb en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XMI2 enb en vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMG1 pb en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XMG2 nb enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMG3 y enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMG4 s enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMG5 d enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMG6 e en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XMG7 ibias en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
XMG8 pc enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XRBD1 vss vss vss rppd w=1u l=40.32u b=0
XRB1 nr rb1 vss rppd w=1u l=40.32u b=0
XRB2 rb1 rb2 vss rppd w=1u l=40.32u b=0
XRB3 rb2 rb3 vss rppd w=1u l=40.32u b=0
XRB4 rb3 rb4 vss rppd w=1u l=40.32u b=0
XRB5 rb4 rb5 vss rppd w=1u l=40.32u b=0
XRB6 rb5 rb6 vss rppd w=1u l=40.32u b=0
XRB7 rb6 rb7 vss rppd w=1u l=40.32u b=0
XRB8 rb7 rb8 vss rppd w=1u l=40.32u b=0
XRB9 rb8 rb9 vss rppd w=1u l=40.32u b=0
XRB10 rb9 rb10 vss rppd w=1u l=40.32u b=0
XRB11 rb10 rb11 vss rppd w=1u l=40.32u b=0
XRB12 rb11 rb12 vss rppd w=1u l=40.32u b=0
XRB13 rb12 rb13 vss rppd w=1u l=40.32u b=0
XRB14 rb13 rb14 vss rppd w=1u l=40.32u b=0
XRB15 rb14 rb15 vss rppd w=1u l=40.32u b=0
XRB16 rb15 vss vss rppd w=1u l=40.32u b=0
XRBD2 vss vss vss rppd w=1u l=40.32u b=0
XRVD1 vss vss vss rppd w=1u l=39.46u b=0
XRV1 x rv1 vss rppd w=1u l=39.46u b=0
XRV2 rv1 rv2 vss rppd w=1u l=39.46u b=0
XRV3 rv2 rv3 vss rppd w=1u l=39.46u b=0
XRV4 rv3 rv4 vss rppd w=1u l=39.46u b=0
XRV5 rv4 rv5 vss rppd w=1u l=39.46u b=0
XRV6 rv5 rv6 vss rppd w=1u l=39.46u b=0
XRV7 rv6 rv7 vss rppd w=1u l=39.46u b=0
XRV8 rv7 rv8 vss rppd w=1u l=39.46u b=0
XRV9 rv8 rv9 vss rppd w=1u l=39.46u b=0
XRV10 rv9 rv10 vss rppd w=1u l=39.46u b=0
XRV11 rv10 rv11 vss rppd w=1u l=39.46u b=0
XRV12 rv11 rv12 vss rppd w=1u l=39.46u b=0
XRV13 rv12 rv13 vss rppd w=1u l=39.46u b=0
XRV14 rv13 rv14 vss rppd w=1u l=39.46u b=0
XRV15 rv14 rv15 vss rppd w=1u l=39.46u b=0
XRV16 rv15 rv16 vss rppd w=1u l=39.46u b=0
XRV17 rv16 rv17 vss rppd w=1u l=39.46u b=0
XRV18 rv17 rv18 vss rppd w=1u l=39.46u b=0
XRV19 rv18 rv19 vss rppd w=1u l=39.46u b=0
XRV20 rv19 rv20 vss rppd w=1u l=39.46u b=0
XRV21 rv20 rv21 vss rppd w=1u l=39.46u b=0
XRV22 rv21 rv22 vss rppd w=1u l=39.46u b=0
XRV23 rv22 rv23 vss rppd w=1u l=39.46u b=0
XRV24 rv23 rv24 vss rppd w=1u l=39.46u b=0
XRV25 rv24 rv25 vss rppd w=1u l=39.46u b=0
XRV26 rv25 rv26 vss rppd w=1u l=39.46u b=0
XRV27 rv26 rv27 vss rppd w=1u l=39.46u b=0
XRV28 rv27 vss vss rppd w=1u l=39.46u b=0
XRVD2 vss vss vss rppd w=1u l=39.46u b=0
XRDD1 vss vss vss rhigh w=0.5u l=24.75u b=0
XRD1 d rd1 vss rhigh w=0.5u l=24.75u b=0
XRD2 rd1 rd2 vss rhigh w=0.5u l=24.75u b=0
XRD3 rd2 rd3 vss rhigh w=0.5u l=24.75u b=0
XRD4 rd3 rd4 vss rhigh w=0.5u l=24.75u b=0
XRD5 rd4 rd5 vss rhigh w=0.5u l=24.75u b=0
XRD6 rd5 vss vss rhigh w=0.5u l=24.75u b=0
XRDD2 vss vss vss rhigh w=0.5u l=24.75u b=0
XCY y vss cap_cmim w=10u l=10u
XCE e vdd cap_cmim w=6u l=6u
.ends opamp_bias
