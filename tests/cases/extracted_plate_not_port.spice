* A capacitor whose bottom plate is on a net that is not a port
.subckt cell top vss
X0 top inner cap_cmim l=8u w=8u
Cw0 top inner 1e-16
.ends cell
