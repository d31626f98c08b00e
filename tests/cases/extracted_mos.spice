* rb, hand-written with a transistor, which the passives report does not read
.subckt rb a1 a2 vss
X0 a1 a2 vss rppd w=0.5u l=10u
X1 a1 vss a2 vss sg13_lv_nmos w=1u l=1u
Cw0 a1 vss 1e-15
.ends rb
