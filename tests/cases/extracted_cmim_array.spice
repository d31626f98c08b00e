* cmim_array with one unit of CM1 and one of CM2 on a shared bottom plate and a dummy on the ring
.subckt cmim_array top_a top_b bottom vss
X0 top_a bottom cap_cmim l=8u w=8u
X1 top_b bottom__p1 cap_cmim l=8u w=8u
X2 vss vss__p1 cap_cmim l=8u w=8u
Rw0 bottom bottom__p1 0.02
Cw0 top_a bottom 1e-15
Cw1 top_b bottom__p1 1e-15
Cw2 bottom vss 3e-15
.ends cmim_array
