* input_fold, hand-written with no wiring capacitance on f2
.subckt input_fold inp inn tail vbp f1 f2 vdd vss
X0 f1 inn tail vss sg13_lv_nmos w=4.58u l=2u
X1 f2 inp tail vss sg13_lv_nmos w=4.58u l=2u
Cw0 f1 vdd 10e-15
Cw1 f2 f2__1 1e-15
.ends input_fold
