* input_fold, hand-written with a transistor of no length
.subckt input_fold inp inn tail vbp f1 f2 vdd vss
X0 f1 inn tail vss sg13_lv_nmos w=4.58u
Cw0 f1 f2 3e-15
.ends input_fold
