* rb with its four segments of RB between a1 and a2 and a dummy at each end
.subckt rb a1 a2 vss
X0 vss vss__p1 vss rppd l=18.87u w=0.5u b=0 postsim=1
X1 a1__p1 mid_1 vss rppd l=18.87u w=0.5u b=0 postsim=1
X2 mid_1 mid_2 vss rppd l=18.87u w=0.5u b=0 postsim=1
X3 mid_2 mid_3 vss rppd l=18.87u w=0.5u b=0 postsim=1
X4 mid_3 a2__p1 vss rppd l=18.87u w=0.5u b=0 postsim=1
X5 vss__p2 vss vss rppd l=18.87u w=0.5u b=0 postsim=1
Rw0 a1 a1__p1 24.6
Rw1 a2 a2__p1 24.6
Rw2 vss vss__p1 0.5
Rw3 vss vss__p2 0.5
Cw0 a1 vss 0.4e-15
Cw1 a2 vss 0.4e-15
Rsubstrate vss 0 1m
.ends rb
