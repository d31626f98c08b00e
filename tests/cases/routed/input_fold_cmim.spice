* input_fold, hand-written with a cap_cmim
.subckt input_fold inp inn tail vbp f1 f2 vdd vss
X0 f1 f2 cap_cmim w=8u l=8u
Cw0 f1 f2 3e-15
.ends input_fold
