* A wiring capacitance without its value
.subckt cell a b vss
X0 a b cap_cmim l=8u w=8u
Cw0 a vss 1e-16
Cw1 a b
.ends cell
