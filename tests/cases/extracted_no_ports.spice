* A subcircuit without ports
.subckt cell
X0 a b cap_cmim l=8u w=8u
.ends cell
