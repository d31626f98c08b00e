* tie: both drains on one net
.subckt tie a b vss
XM1 n1 a vss vss sg13_lv_nmos w=1u l=1u
XM2 n1 b vss vss sg13_lv_nmos w=1u l=1u
.ends tie
