* Three fingers of one trim switch, one drawn the other way round, and a lone device
.subckt slice tb trim vss vdd
X0 tb trim vss vss sg13_lv_nmos ad=0.1p pd=1.6u as=0.2p ps=2.0u w=0.15u l=0.13u pre_layout=0
X1 vss trim tb vss sg13_lv_nmos ad=0.2p pd=2.0u as=0.1p ps=1.6u w=0.15u l=0.13u pre_layout=0
X2 tb trim vss vss sg13_lv_nmos ad=0.1p pd=1.6u as=0.2p ps=2.0u w=0.15u l=0.13u pre_layout=0
X3 tb trim vss vss sg13_lv_nmos ad=0.1p pd=1.6u as=0.2p ps=2.0u w=0.15u l=0.5u pre_layout=0
X4 tb vdd vss vdd sg13_lv_pmos ad=0.1p pd=1.6u as=0.2p ps=2.0u w=0.15u l=0.13u pre_layout=0
.ends slice
