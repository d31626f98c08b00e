* A resistor that runs from a port to a net that is not a port
.subckt cell a1 vss
X0 a1__p1 mid vss rppd l=10u w=0.5u b=0
X1 mid inner vss rppd l=10u w=0.5u b=0
Rw0 a1 a1__p1 10
.ends cell
