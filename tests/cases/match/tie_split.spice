* tie: each drain on its own net
.subckt tie a b vss
XM1 p a vss vss sg13_lv_nmos w=1u l=1u
XM2 q b vss vss sg13_lv_nmos w=1u l=1u
.ends tie
