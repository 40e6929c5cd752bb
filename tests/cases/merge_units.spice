* Three units on one divider node, a unit on the pair's node, two shorted dummies
.subckt slice dp tb vss
X0 tb vss cap_cmim l=1.15u w=1.15u
X1 vss vss cap_cmim l=1.15u w=1.15u
X2 dp tb cap_cmim l=1.15u w=1.15u
X3 tb vss cap_cmim l=1.15u w=1.15u
X4 dp vss sg13_lv_nmos w=1u l=0.13u
X5 tb vss cap_cmim w=1.15u l=1.15u
X6 vss vss cap_cmim l=1.15u w=1.15u
X7 tb vss cap_cmim l=4.5u w=4.5u
C0 dp tb 1.5e-16
.ends slice
