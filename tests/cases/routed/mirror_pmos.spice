* mirror_pmos, hand-written: da 6 fF, db 7.5 fF, 2 fF between them
.subckt mirror_pmos g s da db vdd
X0 s g da vdd sg13_lv_pmos w=6.83u l=4u
X1 db g s vdd sg13_lv_pmos w=6.83u l=4u
Cw0 da db 2e-15
Cw1 da g 4e-15
Cw2 db s 5e-15
Cw3 db untied_substrate 0.5e-15
Cw4 g vdd 20e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mirror_pmos
