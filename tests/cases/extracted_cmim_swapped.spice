* cmim_array with the top plates of CM1 and CM2 in swapped places on the .subckt line
.subckt cmim_array top_b top_a bottom vss
X0 top_a bottom cap_cmim l=8u w=8u
X1 top_b bottom__p1 cap_cmim l=8u w=8u
X2 vss vss__p1 cap_cmim l=8u w=8u
Rw0 bottom bottom__p1 0.02
Cw0 top_a bottom 1e-15
Cw1 top_b bottom__p1 1e-15
Cw2 bottom vss 3e-15
.ends cmim_array
