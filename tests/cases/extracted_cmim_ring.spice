* cmim_array with its ring on a port named ring, not vss
.subckt cmim_array top_a top_b bottom ring
X0 top_a bottom cap_cmim l=8u w=8u
X1 top_b bottom__p1 cap_cmim l=8u w=8u
X2 ring ring__p1 cap_cmim l=8u w=8u
Rw0 bottom bottom__p1 0.02
Cw0 top_a bottom 1e-15
Cw1 top_b bottom__p1 1e-15
Cw2 bottom ring 3e-15
.ends cmim_array
