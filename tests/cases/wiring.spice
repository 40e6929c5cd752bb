* Two wires to ground, a coupling between them and a device line that is not wiring
.subckt slice dp dn clk vss
X0 dp clk vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 dp vss 2e-15
Cw1 dp dn 5e-16
Cw2 dn vss 1.5e-15
Cw3 dp clk 3e-17
Cw4 dp vss 1e-15
.ends slice
