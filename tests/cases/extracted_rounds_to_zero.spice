* Two equal capacitors, and two resistors whose wires differ by 0.0004 ohm, under the printed resolution
.subckt pair top_a top_b bottom a1 a2 b1 b2 vss
X0 top_a bottom cap_cmim l=8u w=8u
X1 top_b bottom cap_cmim l=8u w=8u
X2 a1__p1 mid_a vss rppd l=10u w=0.5u b=0 postsim=1
X3 mid_a a2 vss rppd l=10u w=0.5u b=0 postsim=1
X4 b1__p1 mid_b vss rppd l=10u w=0.5u b=0 postsim=1
X5 mid_b b2 vss rppd l=10u w=0.5u b=0 postsim=1
Rw0 a1 a1__p1 5
Rw1 b1 b1__p1 5.0004
Cw0 top_a bottom 1e-15
Cw1 top_b bottom 1e-15
.ends pair
