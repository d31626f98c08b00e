* Side A larger in both, with a wire of 1e-11 ohm at a1, which a solve of the nodal matrix turns negative
.subckt pair top_a top_b bottom a1 a2 b1 b2 vss
X0 top_a__p1 bottom cap_cmim l=8u w=8u
X1 top_a bottom__p2 cap_cmim l=8u w=8u
X2 top_a bottom cap_cmim l=8u w=8u
X3 top_b bottom cap_cmim l=8u w=8u
X4 top_b__p1 bottom__p2 cap_cmim l=8u w=8u
X5 vss vss__p1 cap_cmim l=8u w=8u
X6 a1__p1 mid_a vss rppd l=10u w=0.5u b=0 postsim=1
X7 mid_a mid_a2__p1 vss rppd l=10u w=0.5u b=0 postsim=1
X8 mid_a2 a2 vss rppd l=10u w=0.5u b=0 postsim=1
X9 b1 mid_b vss rppd l=10u w=0.5u b=0 postsim=1
X10 mid_b__p1 b2 vss rppd l=10u w=0.5u b=0 postsim=1
X11 vss vss__p1 vss rppd l=10u w=0.5u b=0 postsim=1
Rw0 top_a top_a__p1 0.01
Rw1 top_b top_b__p1 0.01
Rw2 bottom bottom__p2 0.02
Rw3 vss vss__p1 0.5
Rw4 a1 a1__p1 1e-11
Rw5 mid_a2 mid_a2__p1 20
Rw6 mid_b mid_b__p1 5
Cw0 top_a__p1 bottom 1e-15
Cw1 top_a bottom__p2 0.5e-15
Cw2 top_b bottom 0.25e-15
Cw3 top_a top_a__p1 9e-15
Cw4 top_a vss 2e-15
Cw5 top_a__p1 vss__p1 1e-15
Cw6 top_b__p1 untied_substrate 0.7e-15
Cw7 top_a top_b__p1 0.1e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pair
