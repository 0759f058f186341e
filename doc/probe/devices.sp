* sg13_hv device probe for the hand sizing of opamp_core
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* NMOS 4/1 and PMOS 3/1 in saturation, swept gate
vdn dn 0 1.65
vgn gn 0 0.8
xn dn gn 0 0 sg13_hv_nmos w=4u l=1u ng=1
vsp sp 0 3.3
vdp dp 0 1.65
vgp gp 0 2.5
xp dp gp sp sp sg13_hv_pmos w=3u l=1u ng=1

* Diode-connected devices at their currents, pair body at its source or 1.1 V above it
vsa sa 0 3.3
ia ga 0 5u
xa ga ga sa sa sg13_hv_pmos w=150u l=0.5u ng=4
vsb sb 0 2.2
vbb bb 0 3.3
ib gb 0 5u
xb gb gb sb bb sg13_hv_pmos w=150u l=0.5u ng=4
vsm sm 0 3.3
im gm 0 2.5u
xm gm gm sm sm sg13_hv_pmos w=3u l=1u ng=1
vsn sn 0 0
in 0 gnn 5u
xnn gnn gnn sn 0 sg13_hv_nmos w=4u l=1u ng=2
vs6 s6 0 0
i6 0 g6 70u
x6 g6 g6 s6 0 sg13_hv_nmos w=56u l=1u ng=28

* Rz segment and Cc at typical
vr rz 0 1
xr rz 0 0 rppd w=1u l=13u b=0
vc cc 0 dc 0 ac 1
xc cc 0 cap_cmim w=29.5u l=29.5u

* Amplifier as a follower at VDD/2, for the conductances at its operating point
.include ../cells/opamp_core.spice
vdd vdd 0 3.3
vin inp 0 1.65
iamp ibias 0 2.5u
xamp vdd 0 inp out out ibias opamp_core

.control
set num_threads=1
echo "square law fit at tt, 27 C, from the currents at VGS = 0.9 V and 1.1 V"
dc vgn 0.9 1.1 0.2
let i1 = -i(vdn)[0]
let i2 = -i(vdn)[1]
let r = sqrt(i2/i1)
let vt_n = (r*0.9 - 1.1)/(r - 1)
let kprime_n = 2*i1/(4*(0.9 - vt_n)^2)
print vt_n kprime_n
dc vgp 2.4 2.2 -0.2
let j1 = i(vdp)[0]
let j2 = i(vdp)[1]
let s = sqrt(j2/j1)
let vt_p = (s*0.9 - 1.1)/(s - 1)
let kprime_p = 2*j1/(3*(0.9 - vt_p)^2)
print vt_p kprime_p
op
let vsg_pair_body_source = v(sa) - v(ga)
let vsg_pair_body_vdd = v(sb) - v(gb)
let gm_pair = @n.xa.nsg13_hv_pmos[gm]
let gm_over_id_pair = gm_pair/5e-6
let vsg_mirror_unit = v(sm) - v(gm)
let vgs_m3 = v(gnn)
let gm_m3 = @n.xnn.nsg13_hv_nmos[gm]
let vgs_m6 = v(g6)
let gm_m6 = @n.x6.nsg13_hv_nmos[gm]
print vsg_pair_body_source vsg_pair_body_vdd gm_pair gm_over_id_pair
print vsg_mirror_unit vgs_m3 gm_m3 vgs_m6 gm_m6
let gm_1 = @n.xamp.xm1.nsg13_hv_pmos[gm]
let gds_2 = @n.xamp.xm2.nsg13_hv_pmos[gds]
let gds_4 = @n.xamp.xm4.nsg13_hv_nmos[gds]
let gm_6 = @n.xamp.xm6.nsg13_hv_nmos[gm]
let gds_6 = @n.xamp.xm6.nsg13_hv_nmos[gds]
let gds_7 = @n.xamp.xm7.nsg13_hv_pmos[gds]
print gm_1 gds_2 gds_4 gm_6 gds_6 gds_7
let rz_segment = -1/i(vr)
print rz_segment
ac lin 1 1meg 1meg
let cc = -imag(i(vc))/(2*pi*1e6)
print cc
.endc
.end
