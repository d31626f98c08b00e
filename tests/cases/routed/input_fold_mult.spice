* input_fold, hand-written with a parameter that the report does not read
.subckt input_fold inp inn tail vbp f1 f2 vdd vss
X0 f1 inn tail vss sg13_lv_nmos w=4.58u l=2u mult=2
Cw0 f1 f2 3e-15
.ends input_fold
